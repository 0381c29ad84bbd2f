* race.sp  Comparator against the retiming flip-flop, and its kickback
* ============================================================================

.param tclk  = 7.8125n
.param t0    = 1n
.param vbig  = 0.4
.param vsmall = 1m
.param iunit = 25u

* ----------------------------------------------------------------------------
* Supply, bias currents and vcm
* ----------------------------------------------------------------------------
V1     vdd     0       {vdd}
Iibth  vdd     ibth    10u
Iibgm  vdd     ibgm    10u
Vcm    vcm     0       {vdd/2}

* ----------------------------------------------------------------------------
* Clock (50% duty), pd and rstb through 50 Ohm, 100 ps edges
* ----------------------------------------------------------------------------
Vclk   clk_src  0 PULSE(0 {vdd} {t0} 100p 100p {0.5*tclk-100p} {tclk})
Rclk   clk_src  clk 50
Vpd    pd_src   0 0
Rpd    pd_src   pd 50
Vrstb  rstb_src 0 {vdd}
Rrstb  rstb_src rstb 50

* ----------------------------------------------------------------------------
* Summer output v through 200 Ohm, one level for each rising edge, changed
* 3 ns before it
* ----------------------------------------------------------------------------
* Edges 0 to 8 alternate a large level with +1 mV, so the small level is
* decided twice after a high decision and twice after a low one (kickback).
* From edge 8 the level alternates +-0.4 V, so every decision reverses the
* one before it while the flip-flop takes that one (race).
Vv vdiff 0 PWL(0 {vbig}
+ {t0+1*tclk-3n}  {vbig}    {t0+1*tclk-3n+50p}  {vsmall}
+ {t0+2*tclk-3n}  {vsmall}  {t0+2*tclk-3n+50p}  {-vbig}
+ {t0+3*tclk-3n}  {-vbig}   {t0+3*tclk-3n+50p}  {vsmall}
+ {t0+4*tclk-3n}  {vsmall}  {t0+4*tclk-3n+50p}  {vbig}
+ {t0+5*tclk-3n}  {vbig}    {t0+5*tclk-3n+50p}  {vsmall}
+ {t0+6*tclk-3n}  {vsmall}  {t0+6*tclk-3n+50p}  {-vbig}
+ {t0+7*tclk-3n}  {-vbig}   {t0+7*tclk-3n+50p}  {vsmall}
+ {t0+8*tclk-3n}  {vsmall}  {t0+8*tclk-3n+50p}  {vbig}
+ {t0+9*tclk-3n}  {vbig}    {t0+9*tclk-3n+50p}  {-vbig}
+ {t0+10*tclk-3n} {-vbig}   {t0+10*tclk-3n+50p} {vbig}
+ {t0+11*tclk-3n} {vbig}    {t0+11*tclk-3n+50p} {-vbig}
+ {t0+12*tclk-3n} {-vbig}   {t0+12*tclk-3n+50p} {vbig}
+ {t0+13*tclk-3n} {vbig}    {t0+13*tclk-3n+50p} {-vbig}
+ {t0+14*tclk-3n} {-vbig}   {t0+14*tclk-3n+50p} {vbig}
+ {t0+15*tclk-3n} {vbig}    {t0+15*tclk-3n+50p} {-vbig})
Evp vp_src vcm vdiff 0  0.5
Evn vn_src vcm vdiff 0 -0.5
Rvp vp_src vinp 200
Rvn vn_src vinn 200

* summer virtual grounds
Vvgp iop 0 {vdd/2}
Vvgn ion 0 {vdd/2}

* ----------------------------------------------------------------------------
* Core under test, loaded as in core.sp
* ----------------------------------------------------------------------------
Xcore vinp vinn iop ion d db clk clk_seq pd ibth ibgm vcm rstb vdd 0 core
Cseq clk_seq 0 20f
Cbs  d       0 10f
Cwd  d       0 10f
Cwdb db      0 10f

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
save v(vdd) v(clk) v(d) v(xcore.q) v(xcore.clk_comp) v(xcore.clk_dff) v(vinp) v(vinn) v(vdiff)
tran 5p 134n

let tclk = 7.8125e-9
let t0 = 1e-9
let vh = 0.5*v(vdd)[0]
let kick = v(vinp) - v(vinn) - v(vdiff)

* ----------------------------------------------------------------------------
* Kickback: v's error while the comparator samples +1 mV, after each decision
* ----------------------------------------------------------------------------
* The error is averaged over the 200 ps after the comparator's clock edge,
* where its decision forms. Edges 1 and 5 follow a high decision, edges 3
* and 7 a low one.
let kick_high = 0
let kick_low = 0
let kick_peak = 0
let k = 1
while k < 8
  let te = t0 + k*tclk - 1n
  meas tran tcc when v(xcore.clk_comp)=$&vh rise=1 from=$&te
  let tk = tcc + 200p
  meas tran kavg avg kick from=$&tcc to=$&tk
  meas tran kmax max kick from=$&tcc to=$&tk
  meas tran kmin min kick from=$&tcc to=$&tk
  let kick_peak = max(kick_peak, max(abs(kmax), abs(kmin)))
  if k = 1 or k = 5
    let kick_high = kick_high + kavg/2
  else
    let kick_low = kick_low + kavg/2
  end
  let k = k + 2
end
let kick_memory_uv = 1e6*(kick_high - kick_low)
let kick_peak_mv = 1e3*kick_peak
echo "kick_memory_uv = $&kick_memory_uv"
echo "kick_peak_mv = $&kick_peak_mv"

* ----------------------------------------------------------------------------
* Race: each decision reverses the last while the flip-flop takes the last
* ----------------------------------------------------------------------------
* On edges 9 to 15 the comparator's q must move after the flip-flop's
* clock, and d must then show the decision of the edge before, which q
* held through the low phase. race_margin is the shortest time from the
* flip-flop's clock to q's move; wrong_bits counts edges on which d took
* the new decision instead.
let race_margin = 1
let wrong_bits = 0
let k = 9
while k < 16
  let te = t0 + k*tclk - 1n
  meas tran tcd when v(xcore.clk_dff)=$&vh rise=1 from=$&te
  meas tran tcc when v(xcore.clk_comp)=$&vh rise=1 from=$&te
  meas tran tq  when v(xcore.q)=$&vh cross=1 from=$&tcc
  let race_margin = min(race_margin, tq - tcd)
  let tb = tcd - 0.5n
  let ts = tcd + 1.5n
  meas tran qbefore find v(xcore.q) at=$&tb
  meas tran dnow find v(d) at=$&ts
  if (dnow - vh)*(qbefore - vh) < 0
    let wrong_bits = wrong_bits + 1
  end
  let k = k + 1
end
let race_margin_ps = 1e12*race_margin
echo "race_margin_ps = $&race_margin_ps"
echo "wrong_bits = $&wrong_bits"

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc
.end
