* powerup.sp  Rotsa first wake-up after the supply ramp

* ============================================================================
* Stimulus
* ============================================================================
* vdd ramps from 0 V to its value in 0.2 us with pd following it, as the
* power-up rule asks, and pd falls 37% of a period after clock 64, 0.30 us
* after vdd is in range. Every node starts from zero, so the reference's
* filter capacitors start at the rails instead of at the keepers' points.
* The input is +0.5 FS and ramps with the supply; the clock runs from time
* zero. The window is the 512 clocks after the measured rise of ready.

.include rig.inc
.include seq.inc

.param tramp = 0.2u
.param tpd   = {(64 + 0.37)*tper}
.param vdiff = {vrefv}
.param tstop = {tpd + (114 + 512.5 + 16)*tper + 10n}

.csparam powerup_vdd_v = {vdd}
.csparam powerup_ramp_s = {tramp}
.csparam powerup_period_s = {tper}
.csparam powerup_pd_s = {tpd}
.csparam powerup_stop_s = {tstop}
.csparam powerup_level = {vdiff/(2*vrefv)}

VINP vinp0 soc pwl(0 0 {tramp} {vcmi + vdiff/2})
VINN vinn0 soc pwl(0 0 {tramp} {vcmi - vdiff/2})
VPD  pd0 soc pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd + 100p} 0)

* ============================================================================
* Figures
* ============================================================================
* The same post as the wake bench's reads wake.txt and wake_dac.txt: the
* tracking error over the 512 clocks after ready and the DAC current at
* int_rst release against its value late in that window.

.control
set num_threads=1

* supply ramp from 0 V, so that the operating point is the all-zero state
alter @v1[pwl] = [ 0 0 $&powerup_ramp_s $&powerup_vdd_v ]

save v(bs) v(ready) i(v1) v(vdd) v(pd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(int_rst)
save @m.xdut.xloop.xdac.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8[id]
* a .tran line would run a second time in batch mode, so the stop time
* comes through .csparam
tran 250p $&powerup_stop_s

set wr_singlescale
wrdata wake.txt v(pd) v(ready) v(bs) v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) i(v1)
wrdata wake_dac.txt v(int_rst) @m.xdut.xloop.xdac.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8[id]

let vh = 0.5*powerup_vdd_v
meas tran t_ready when v(ready)=$&vh rise=1
let ready_us = 1e6*(t_ready - powerup_pd_s)

let wake_period_s = powerup_period_s
let wake_vdd_v = powerup_vdd_v
let wake_level = powerup_level
print ready_us wake_period_s wake_vdd_v wake_level

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
