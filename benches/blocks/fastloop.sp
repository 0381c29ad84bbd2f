* fastloop.sp  Fast loop, comparator and DAC through the core

* ============================================================================
* Timing
* ============================================================================
* The clock rises at t0 + k tclk (edge k) with 45% duty. v takes the level
* of edge k 0.2 ns after the falling edge before it, so the master of the
* track-and-hold tracks it for the whole low phase.
*
*   edges 0 to 5    +-1 mV alternating, for the loop and DAC delays
*   edges 6 to 10   -0.4 V twice, then +0.4 V three times: hold memory and delay
*   edge 11         -0.9 V, to settle before the staircase
*   edges 12 to 54  -0.9 V to +0.9 V in 32 steps of 56.25 mV, with 0 V replaced
*                   by eleven levels from -1 mV to +1 mV in 0.2 mV steps

.include ../../netlist/coeffs.spice

.param tclk = 7.8125n
.param t0   = 1n

* common mode of the summer's virtual grounds in the loop; blocks.py sets it
* from the summer deck's operating point
.param vg3cm = {vdd/2 + 0.08}

* common mode of the first integrator's virtual grounds, as in the dac deck
.param vg1cm = {vdd/2 - 0.05}

* ----------------------------------------------------------------------------
* Supply, bias cell, clock and controls
* ----------------------------------------------------------------------------
V1     vdd      0       {vdd}
XBIAS  pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd 0 bias
XD0    ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD1    ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD2    ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08

Vclk   clk_src  0 PULSE(0 {vdd} {t0} 100p 100p {0.45*tclk-100p} {tclk})
Rclk   clk_src  clk 50
Vpd    pd_src   0 0
Rpd    pd_src   pd 50
Vrstb  rstb_src 0 {vdd}
Rrstb  rstb_src rstb 50

* ----------------------------------------------------------------------------
* Summer output v through 200 Ohm about vcm, copied without loading it
* ----------------------------------------------------------------------------
Ecm    vcmx     0       vcm 0 1
Vv vdiff 0 PWL(0 -1m
+ {t0+1*tclk-4.1n} -1m {t0+1*tclk-4.1n+50p} 1m
+ {t0+2*tclk-4.1n} 1m {t0+2*tclk-4.1n+50p} -1m
+ {t0+3*tclk-4.1n} -1m {t0+3*tclk-4.1n+50p} 1m
+ {t0+4*tclk-4.1n} 1m {t0+4*tclk-4.1n+50p} -1m
+ {t0+5*tclk-4.1n} -1m {t0+5*tclk-4.1n+50p} 1m
+ {t0+6*tclk-4.1n} 1m {t0+6*tclk-4.1n+50p} -0.4
+ {t0+7*tclk-4.1n} -0.4 {t0+7*tclk-4.1n+50p} -0.4
+ {t0+8*tclk-4.1n} -0.4 {t0+8*tclk-4.1n+50p} 0.4
+ {t0+9*tclk-4.1n} 0.4 {t0+9*tclk-4.1n+50p} 0.4
+ {t0+10*tclk-4.1n} 0.4 {t0+10*tclk-4.1n+50p} 0.4
+ {t0+11*tclk-4.1n} 0.4 {t0+11*tclk-4.1n+50p} -0.9
+ {t0+12*tclk-4.1n} -0.9 {t0+12*tclk-4.1n+50p} -0.9
+ {t0+13*tclk-4.1n} -0.9 {t0+13*tclk-4.1n+50p} -0.84375
+ {t0+14*tclk-4.1n} -0.84375 {t0+14*tclk-4.1n+50p} -0.7875
+ {t0+15*tclk-4.1n} -0.7875 {t0+15*tclk-4.1n+50p} -0.73125
+ {t0+16*tclk-4.1n} -0.73125 {t0+16*tclk-4.1n+50p} -0.675
+ {t0+17*tclk-4.1n} -0.675 {t0+17*tclk-4.1n+50p} -0.61875
+ {t0+18*tclk-4.1n} -0.61875 {t0+18*tclk-4.1n+50p} -0.5625
+ {t0+19*tclk-4.1n} -0.5625 {t0+19*tclk-4.1n+50p} -0.50625
+ {t0+20*tclk-4.1n} -0.50625 {t0+20*tclk-4.1n+50p} -0.45
+ {t0+21*tclk-4.1n} -0.45 {t0+21*tclk-4.1n+50p} -0.39375
+ {t0+22*tclk-4.1n} -0.39375 {t0+22*tclk-4.1n+50p} -0.3375
+ {t0+23*tclk-4.1n} -0.3375 {t0+23*tclk-4.1n+50p} -0.28125
+ {t0+24*tclk-4.1n} -0.28125 {t0+24*tclk-4.1n+50p} -0.225
+ {t0+25*tclk-4.1n} -0.225 {t0+25*tclk-4.1n+50p} -0.16875
+ {t0+26*tclk-4.1n} -0.16875 {t0+26*tclk-4.1n+50p} -0.1125
+ {t0+27*tclk-4.1n} -0.1125 {t0+27*tclk-4.1n+50p} -0.05625
+ {t0+28*tclk-4.1n} -0.05625 {t0+28*tclk-4.1n+50p} -1.0m
+ {t0+29*tclk-4.1n} -1.0m {t0+29*tclk-4.1n+50p} -0.8m
+ {t0+30*tclk-4.1n} -0.8m {t0+30*tclk-4.1n+50p} -0.6m
+ {t0+31*tclk-4.1n} -0.6m {t0+31*tclk-4.1n+50p} -0.4m
+ {t0+32*tclk-4.1n} -0.4m {t0+32*tclk-4.1n+50p} -0.2m
+ {t0+33*tclk-4.1n} -0.2m {t0+33*tclk-4.1n+50p} 0
+ {t0+34*tclk-4.1n} 0 {t0+34*tclk-4.1n+50p} 0.2m
+ {t0+35*tclk-4.1n} 0.2m {t0+35*tclk-4.1n+50p} 0.4m
+ {t0+36*tclk-4.1n} 0.4m {t0+36*tclk-4.1n+50p} 0.6m
+ {t0+37*tclk-4.1n} 0.6m {t0+37*tclk-4.1n+50p} 0.8m
+ {t0+38*tclk-4.1n} 0.8m {t0+38*tclk-4.1n+50p} 1.0m
+ {t0+39*tclk-4.1n} 1.0m {t0+39*tclk-4.1n+50p} 0.05625
+ {t0+40*tclk-4.1n} 0.05625 {t0+40*tclk-4.1n+50p} 0.1125
+ {t0+41*tclk-4.1n} 0.1125 {t0+41*tclk-4.1n+50p} 0.16875
+ {t0+42*tclk-4.1n} 0.16875 {t0+42*tclk-4.1n+50p} 0.225
+ {t0+43*tclk-4.1n} 0.225 {t0+43*tclk-4.1n+50p} 0.28125
+ {t0+44*tclk-4.1n} 0.28125 {t0+44*tclk-4.1n+50p} 0.3375
+ {t0+45*tclk-4.1n} 0.3375 {t0+45*tclk-4.1n+50p} 0.39375
+ {t0+46*tclk-4.1n} 0.39375 {t0+46*tclk-4.1n+50p} 0.45
+ {t0+47*tclk-4.1n} 0.45 {t0+47*tclk-4.1n+50p} 0.50625
+ {t0+48*tclk-4.1n} 0.50625 {t0+48*tclk-4.1n+50p} 0.5625
+ {t0+49*tclk-4.1n} 0.5625 {t0+49*tclk-4.1n+50p} 0.61875
+ {t0+50*tclk-4.1n} 0.61875 {t0+50*tclk-4.1n+50p} 0.675
+ {t0+51*tclk-4.1n} 0.675 {t0+51*tclk-4.1n+50p} 0.73125
+ {t0+52*tclk-4.1n} 0.73125 {t0+52*tclk-4.1n+50p} 0.7875
+ {t0+53*tclk-4.1n} 0.7875 {t0+53*tclk-4.1n+50p} 0.84375
+ {t0+54*tclk-4.1n} 0.84375 {t0+54*tclk-4.1n+50p} 0.9)
Evp    vp_src   vcmx    vdiff 0  0.5
Evn    vn_src   vcmx    vdiff 0 -0.5
Rvp    vp_src   vinp    200
Rvn    vn_src   vinn    200

* summer virtual grounds
Vvgp   iop      0       {vg3cm}
Vvgn   ion      0       {vg3cm}

* ----------------------------------------------------------------------------
* Core, and the DAC with its reference as in loop_net
* ----------------------------------------------------------------------------
Xcore  vinp vinn iop ion d db clk clk_seq pd ib4 ib5 vcm rstb vdd 0 core

Vref   vref0    0       0.5
Rvref  vref0    vref    1k
XREF   vref ib3 pd 0 vbp vbpc vbn vbnc vr vr vdd 0 dac_ref
XRREF1 vr rref_1 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF2 rref_1 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF3 vr rref_2 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF4 rref_2 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF5 vr rref_3 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF6 rref_3 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF7 vr rref_4 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF8 rref_4 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XDAC   d db g1n g1p vbp vbpc vbn vbnc vdd 0 dac
Vg1p   g1p      0       {vg1cm}
Vg1n   g1n      0       {vg1cm}

* bitstream load and wires, sequencer clock pins
Cbs    d        0       10f
Cwd    d        0       10f
Cwdb   db       0       10f
Cseq   clk_seq  0       20f

.control
set num_threads=1

* Gear with a 100 ps step limit reads every figure within 0.3% (delays
* within 10 ps) of trapezoidal with 10 ps, on edges 0 to 13 at tt, in a
* quarter of the time; trapezoidal rings on the held currents.
option method=gear
save v(clk) v(d) v(db) v(vinp) v(vinn) v(xcore.thp) v(xcore.thn)
save i(vvgp) i(vvgn) i(vg1p) i(vg1n)

* edge 55 at 430.69 ns ends the last level's clock
tran 100p 431.2n

let vin = v(vinp) - v(vinn)
let vth = v(xcore.thp) - v(xcore.thn)
let igm = i(vvgp) - i(vvgn)
let igm_cm = (i(vvgp) + i(vvgn))/2
let idac = i(vg1p) - i(vg1n)
set wr_singlescale
set wr_vecnames
wrdata fastloop.wrdata v(clk) v(d) v(db) vin vth igm igm_cm idac
.endc
.end
