* core.sp  Loop delay of the drawn fast-loop core
* ============================================================================

.param tclk = 7.8125n
.param t0   = 1n
.param vamp = 1m
.param iunit = 25u

* ----------------------------------------------------------------------------
* Supply, bias currents and vcm
* ----------------------------------------------------------------------------
V1     vdd     0       {vdd}
Iibth  vdd     ibth    10u
Iibgm  vdd     ibgm    10u
Vcm    vcm     0       {vdd/2}

* ----------------------------------------------------------------------------
* Clock (45% duty), pd and rstb through 50 Ohm, 100 ps edges
* ----------------------------------------------------------------------------
Vclk   clk_src  0 PULSE(0 {vdd} {t0} 100p 100p {0.45*tclk-100p} {tclk})
Rclk   clk_src  clk 50
Vpd    pd_src   0 0
Rpd    pd_src   pd 50
Vrstb  rstb_src 0 {vdd}
Rrstb  rstb_src rstb 50

* ----------------------------------------------------------------------------
* Summer output v through 200 Ohm: +-1 mV, its sign changed 3 ns before
* every rising edge, so the comparator's decision alternates; then -0.4 V
* and +0.4 V for two clocks each, for the fast loop's gain
* ----------------------------------------------------------------------------
Vv vdiff 0 PWL(0 {vamp}
+ {t0+1*tclk-3n} {vamp}  {t0+1*tclk-3n+50p} {-vamp}
+ {t0+2*tclk-3n} {-vamp} {t0+2*tclk-3n+50p} {vamp}
+ {t0+3*tclk-3n} {vamp}  {t0+3*tclk-3n+50p} {-vamp}
+ {t0+4*tclk-3n} {-vamp} {t0+4*tclk-3n+50p} {vamp}
+ {t0+5*tclk-3n} {vamp}  {t0+5*tclk-3n+50p} {-vamp}
+ {t0+6*tclk-3n} {-vamp} {t0+6*tclk-3n+50p} {vamp}
+ {t0+7*tclk-3n} {vamp}  {t0+7*tclk-3n+50p} {-vamp}
+ {t0+8*tclk-3n} {-vamp} {t0+8*tclk-3n+50p} {vamp}
+ {t0+9*tclk-3n} {vamp}  {t0+9*tclk-3n+50p} {-vamp}
+ {t0+10*tclk-3n} {-vamp} {t0+10*tclk-3n+50p} {vamp}
+ {t0+11*tclk-3n} {vamp}  {t0+11*tclk-3n+50p} -0.4
+ {t0+13*tclk-3n} -0.4    {t0+13*tclk-3n+50p} 0.4)
Evp vp_src vcm vdiff 0  0.5
Evn vn_src vcm vdiff 0 -0.5
Rvp vp_src vinp 200
Rvn vn_src vinn 200

* summer virtual grounds
Vvgp iop 0 {vdd/2}
Vvgn ion 0 {vdd/2}

* ----------------------------------------------------------------------------
* Core under test
* ----------------------------------------------------------------------------
Xcore vinp vinn iop ion d db clk clk_seq pd ibth ibgm vcm rstb vdd 0 core

* sequencer clock pins, bitstream output and the wires to the DAC, as
* estimated in rig.inc and netlist/wires.spice
Cseq clk_seq 0 20f
Cbs  d       0 10f
Cwd  d       0 10f
Cwdb db      0 10f

* the summer's feedback resistor, for kf
.include ../netlist/coeffs.spice
.include ../netlist/summer.spice
Vrf    rf_a 0    1
XRF    rf_a 0    0 summer_rf

* ----------------------------------------------------------------------------
* DAC switches as the load of d and db, copied from xschem/dac.sch with
* their cascodes; the unit currents are bench sources of the DAC's 25 uA
* and the outputs sit at int1's virtual-ground common mode
* ----------------------------------------------------------------------------
Ip     vdd  p1  {iunit}
Vbpc   vbpc 0   {vdd-1.0}
XMPC   p2   vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
XMSP1  outp db   p2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMSP2  outn d    p2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
In     n1   0   {iunit}
Vbnc   vbnc 0   1.0
XMNC   n2   vbnc n1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMSN1  outn d    n2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSN2  outp db   n2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Voutp  outp 0   {vdd/2-0.05}
Voutn  outn 0   {vdd/2-0.05}

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(db) v(xcore.q) v(xcore.clk_comp) v(xcore.clk_th) i(voutp) i(voutn) i(vvgp) i(vvgn) i(vrf) v(vinp) v(vinn)
tran 5p 126n

let tclk = 7.8125e-9
let t0 = 1e-9
let vh = 0.5*v(vdd)[0]

* edges 4 to 9: the comparator samples v on edge k, q follows within the
* clock-high phase, and d and db change on edge k+1. The loop delay runs
* from the clock port; the decision time, as in core_blocks.sp, from the
* comparator's own clock.
let loop_delay_clk = 0
let comp_decision_ns = 0
let dac_switch_ns = 0
let skew_ps = 0
let k = 4
while k < 10
  let te = t0 + k*tclk - 1n
  let tn = t0 + (k + 1)*tclk - 1n
  meas tran tck when v(clk)=$&vh rise=1 from=$&te
  meas tran tcn when v(clk)=$&vh rise=1 from=$&tn
  meas tran tcc when v(xcore.clk_comp)=$&vh rise=1 from=$&te
  meas tran tct when v(xcore.clk_th)=$&vh rise=1 from=$&te
  meas tran tq  when v(xcore.q)=$&vh cross=1 from=$&tcc
  meas tran td  when v(d)=$&vh cross=1 from=$&tcn
  meas tran tdb when v(db)=$&vh cross=1 from=$&tcn
  let comp_decision_ns = max(comp_decision_ns, 1e9*(tq - tcc))
  let loop_delay_clk = max(loop_delay_clk, max(td - tck, tdb - tck)/tclk)
  let skew_ps = max(skew_ps, 1e12*abs(tct - tcc))

  * switch current: outp follows db, outn follows d; each is timed to
  * the middle of its step
  let ta = tcn - 0.5n
  let tb = tcn + 3n
  meas tran ipa find i(voutp) at=$&ta
  meas tran ipb find i(voutp) at=$&tb
  meas tran ina find i(voutn) at=$&ta
  meas tran inb find i(voutn) at=$&tb
  let ipm = 0.5*(ipa + ipb)
  let inm = 0.5*(ina + inb)
  meas tran tip when i(voutp)=$&ipm cross=1 from=$&tdb
  meas tran tin when i(voutn)=$&inm cross=1 from=$&td
  let dac_switch_ns = max(dac_switch_ns, 1e9*max(tip - tdb, tin - td))
  let k = k + 1
end

* fast loop: the held sample of v into the virtual grounds, read late in
* the second clock of each level before v moves, and kf = Rf times that
* transconductance
let vin = v(vinp) - v(vinn)
let iout = i(vvgp) - i(vvgn)
let ta = t0 + 12.55*tclk
let tb = t0 + 14.55*tclk
meas tran vlo find vin at=$&ta
meas tran vhi find vin at=$&tb
meas tran ilo find iout at=$&ta
meas tran ihi find iout at=$&tb
meas tran irf find i(vrf) at=$&ta
let fast_gm_us = 1e6*abs((ihi - ilo)/(vhi - vlo))
let rf_kohm = 1e-3/abs(irf)
let kf = 1e-6*fast_gm_us*1e3*rf_kohm

print loop_delay_clk comp_decision_ns dac_switch_ns skew_ps fast_gm_us rf_kohm kf

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc
.end
