* replay.sp  Recorded bitstream into the DAC with the loop open

* ============================================================================
* Macro with the loop opened
* ============================================================================
* rotsa_analog with the core's outputs (q, qb) apart from the DAC's inputs
* (d, db). Everything around it is as in benches/rig.inc and closed.sp.

.include ../netlist/loop.spice
.include ../benches/sources.inc

.subckt rotsa_replay inp inn vref clk clk_seq pd int_rst q qb d db vdd vss
XLOOP inp inn vref clk clk_seq pd int_rst
+ g1p g1n x1p x1n g2p g2n x2p x2n g3p g3n vp vn
+ vcm ib0 ib1 ib2 vr vr vr q qb d db vdd vss loop_net
XAMP1 g1p g1n x1p x1n vcm ib0 pd vdd vss ota_int1
XAMP2 g2p g2n x2p x2n vcm ib1 pd vdd vss ota_int2
XAMP3 g3p g3n vp vn vcm ib2 pd vdd vss ota_sum
.ends rotsa_replay

XDUT inp inn vref clk clk_seq pd int_rst bs qb d db vdd 0 rotsa_replay
CBS bs 0 10f
CSEQ clk_seq 0 20f

* ============================================================================
* Stimulus, as closed.sp
* ============================================================================

.param t0    = {16*tper}
.param vdiff = {vrefv}
.param iunit = 25u

VINP vinp0 soc {vcmi + vdiff/2}
VINN vinn0 soc {vcmi - vdiff/2}
VPD  pd0 soc 0
VRST rst0 0 pwl(0 {vdd} {t0} {vdd} {t0 + 100p} 0)

* ============================================================================
* Loads that the closed loop puts on the core's outputs
* ============================================================================
* In the closed loop bs and db also carry the wires of netlist/wires.spice
* and the DAC's switches; here those stay on d and db, so q and qb get
* copies. The switches are copied from xschem/dac.sch with their cascodes,
* the unit currents are bench sources, and the outputs sit at int1's
* virtual-ground common mode, as in benches/core.sp. d gets the next-stage
* load that bs carries.

CWQ  bs 0 10f
CWQB qb 0 10f
CND  d  0 10f

Ip     vdd  p1  {iunit}
Vbpc   vbpc 0   {vdd-1.0}
XMPC   p2   vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
XMSP1  outp qb   p2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMSP2  outn bs   p2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
In     n1   0   {iunit}
Vbnc   vbnc 0   1.0
XMNC   n2   vbnc n1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMSN1  outn bs   n2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSN2  outp qb   n2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Voutp  outp 0   {vdd/2-0.05}
Voutn  outn 0   {vdd/2-0.05}

* ============================================================================
* DAC drive
* ============================================================================
* The recorded bitstream arrives as two smooth levels, datp and its
* complement datn, from behavioural sources that python/rotsa/settings.py
* appends to this deck. A behavioural source sets no breakpoints, so the
* DAC's edges come from two inverters of kit devices, the second sized as
* the retiming flip-flop's output stage, as in the closed loop.

XMN1P dpb datp 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMP1P dpb datp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMN2P d   dpb  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMP2P d   dpb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMN1N dnb datn 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMP1N dnb datn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMN2N db  dnb  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XMP2N db  dnb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1

* ============================================================================
* Record, as closed.sp
* ============================================================================

.control
set num_threads=1
set wr_singlescale
save v(clk) v(bs) v(qb) v(xdut.xloop.xcore.q) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vp) v(xdut.vn) v(d) v(db)
* 272 clocks; a .tran line would run a second time in batch mode
tran 250p 2.125u
wrdata replay.txt v(clk) v(bs) v(qb) v(xdut.xloop.xcore.q) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vp) v(xdut.vn) v(d) v(db)
.endc

.end
