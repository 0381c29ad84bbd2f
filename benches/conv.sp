* conv.sp  Rotsa conversion of a -6 dBFS 500 kHz sine: swing and power

* ============================================================================
* Timing
* ============================================================================
* The macro wakes from a settled power-down: pd falls 37% of a period after
* clock 8, the sequencer drives int_rst and ready, and the window is the 512
* clocks after the measured rise of ready. The sine runs from time zero.

.include rig.inc
.include seq.inc

.param tpd   = {(8 + 0.37)*tper}
.param tstop = {tpd + (114 + 512 + 2)*tper}
.param famp  = {0.5*vrefv}
.param fsig  = 500k

.csparam conv_period_s = {tper}
.csparam conv_pd_s = {tpd}
.csparam conv_stop_s = {tstop}

* ============================================================================
* Stimulus: -6 dBFS is 0.5 V differential peak
* ============================================================================

VINP vinp0 soc sin({vcmi} {famp} {fsig} 0)
VINN vinn0 soc sin({vcmi} {-famp} {fsig} 0)
VPD  pd0 soc pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)

* ============================================================================
* Linear swing of each OTA, from a slow open-loop sweep
* ============================================================================
* Each OTA runs as an inverting amplifier of gain 10 with its own bias, on a
* separate supply so that its current stays out of power_mw. The sweep takes
* the whole transient, so it is quasi-static; the incremental open-loop gain
* d(vod)/d(vid) falls to half its value at zero output at the linear swing.

V2    vdds  0  {vdd}
VPDS  pds   0  0
VCMB  vcmb  0  {vdd/2}
VDRV  vdrv  0  {vdd/2 - 0.05}
VSW   vsw   0  pwl(0 -0.3 {tstop} 0.3)
XSWB  pds ibs0 ibs1 ibs2 ibs3 ibs4 ibs5 vcms vdds 0 bias
XSD3  ibs3 ibs3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5
XSD4  ibs4 ibs4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5
XSD5  ibs5 ibs5 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5

E1P   s1p vdrv vsw 0 0.5
E1N   s1n vdrv vsw 0 -0.5
XSW1  a1p a1n o1p o1n vcms ibs0 pds vdds 0 ota_int1
RI1P  s1p a1p 20k
RI1N  s1n a1n 20k
RF1P  a1p o1n 200k
RF1N  a1n o1p 200k
RL1P  o1p vcmb 20k
RL1N  o1n vcmb 20k

E2P   s2p vcmb vsw 0 0.5
E2N   s2n vcmb vsw 0 -0.5
XSW2  a2p a2n o2p o2n vcms ibs1 pds vdds 0 ota_int2
RI2P  s2p a2p 40k
RI2N  s2n a2n 40k
RF2P  a2p o2n 400k
RF2N  a2n o2p 400k
RL2P  o2p vcmb 40k
RL2N  o2n vcmb 40k


* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vp) v(xdut.vn) i(v1) v(bs) v(vdd) v(ready)
save v(o1p) v(o1n) v(a1p) v(a1n) v(o2p) v(o2n) v(a2p) v(a2n)
* a .tran line would run a second time in batch mode, so the stop time
* comes through .csparam; a ready more than 116 clocks after pd falls
* leaves the window unmeasured and the run fails
tran 250p $&conv_stop_s
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let vs = v(xdut.vp) - v(xdut.vn)
let idd = -i(v1)
let vh = 0.5*v(vdd)[0]
meas tran t_ready when v(ready)=$&vh rise=1
let tw0 = t_ready
let tw1 = t_ready + 512*conv_period_s
if tw1 > conv_stop_s
  echo "conv: the window after ready ends past the run"
  quit 1
end
meas tran x1_max max x1 from=$&tw0 to=$&tw1
meas tran x1_min min x1 from=$&tw0 to=$&tw1
meas tran x2_max max x2 from=$&tw0 to=$&tw1
meas tran x2_min min x2 from=$&tw0 to=$&tw1
meas tran v_max max vs from=$&tw0 to=$&tw1
meas tran v_min min vs from=$&tw0 to=$&tw1
meas tran idd_avg avg idd from=$&tw0 to=$&tw1
let ready_us = 1e6*(t_ready - conv_pd_s)
let power_mw = 1e3*idd_avg*v(vdd)[0]

* linear swing of each integrator OTA, on the transient's own uniform grid:
* the loop's clock breakpoints can leave two time points so close together
* that deriv's polynomial fit fails and no gain is computed
set loopplot = $curplot
linearize v(o1p) v(o1n) v(a1p) v(a1n) v(o2p) v(o2n) v(a2p) v(a2n)
set sweepplot = $curplot
let vod = v(o1p) - v(o1n)
let vid = v(a1p) - v(a1n)
let gain = deriv(vod)/deriv(vid)
meas tran tzero_int1 when vod=0
meas tran gain0_int1 find gain at=$&tzero_int1
let half = gain0_int1/2
meas tran vneg_int1 find vod when gain=$&half rise=last to=$&tzero_int1
meas tran vpos_int1 find vod when gain=$&half fall=1 from=$&tzero_int1
let swing_int1_v = abs(vneg_int1)
if abs(vpos_int1) < swing_int1_v
  let swing_int1_v = abs(vpos_int1)
end

let vod = v(o2p) - v(o2n)
let vid = v(a2p) - v(a2n)
let gain = deriv(vod)/deriv(vid)
meas tran tzero_int2 when vod=0
meas tran gain0_int2 find gain at=$&tzero_int2
let half = gain0_int2/2
meas tran vneg_int2 find vod when gain=$&half rise=last to=$&tzero_int2
meas tran vpos_int2 find vod when gain=$&half fall=1 from=$&tzero_int2
let swing_int2_v = abs(vneg_int2)
if abs(vpos_int2) < swing_int2_v
  let swing_int2_v = abs(vpos_int2)
end
setplot $loopplot
let swing_int1_v = {$sweepplot}.swing_int1_v
let swing_int2_v = {$sweepplot}.swing_int2_v

let x1_peak_v = abs(x1_max)
if abs(x1_min) > x1_peak_v
  let x1_peak_v = abs(x1_min)
end
let x2_peak_v = abs(x2_max)
if abs(x2_min) > x2_peak_v
  let x2_peak_v = abs(x2_min)
end
let v_peak_v = abs(v_max)
if abs(v_min) > v_peak_v
  let v_peak_v = abs(v_min)
end
let int1_swing_pct = 100*x1_peak_v/swing_int1_v
let int2_swing_pct = 100*x2_peak_v/swing_int2_v
print ready_us swing_int1_v swing_int2_v x1_peak_v x2_peak_v v_peak_v int1_swing_pct int2_swing_pct power_mw

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
