* wake.sp  Rotsa wake-up from power-down with the sequencer

* ============================================================================
* Stimulus
* ============================================================================
* pd falls 37% of a period after clock 40. The sequencer counts 2 clocks of
* synchronization, 80 of integrator reset and 32 of settling, so ready is
* expected at clock 154.

.include rig.inc
.include seq.inc

.param tpd   = {(40 + 0.37)*tper}
.param vdiff = {vrefv}

VINP vinp0 soc {vcmi + vdiff/2}
VINN vinn0 soc {vcmi - vdiff/2}
VPD  pd0 soc pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)

* ============================================================================
* Figures
* ============================================================================
* Tracking is judged over the 512 clocks after the measured rise of ready,
* on the bits read at mid-period from wake.txt by python/rotsa/tracking.py,
* the bench's post script, which takes t_ready, the period, the supply and
* the level from the lines printed here. The run goes 16 clocks past the
* expected window, so a ready later than that leaves the window unmeasured
* and the post fails. The post also reads wake_dac.txt for the DAC's current
* at int_rst release against its value at the end of the window.

.control
set num_threads=1
save v(bs) v(ready) i(v1) v(vdd) v(pd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(int_rst)
save @m.xdut.xloop.xdac.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8[id]
* a .tran line would run a second time in batch mode, so the stop time
* (154 + 512.5 + 16 clocks, plus 10 ns) is written out here
tran 250p 5342.03n

* waveforms for the tracking post and the datasheet's wake-up plot
set wr_singlescale
wrdata wake.txt v(pd) v(ready) v(bs) v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) i(v1)

* the DAC's source and sink currents, for their error at int_rst release
wrdata wake_dac.txt v(int_rst) @m.xdut.xloop.xdac.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8[id]

let tper = 7.8125e-9
let tpd = 40.37*tper
let trel = 90*tper
let vh = 0.5*v(vdd)[0]
let vdiff = 0.5
meas tran t_ready when v(ready)=$&vh rise=1
let ready_us = 1e6*(t_ready - tpd)

let wake_period_s = tper
let wake_vdd_v = v(vdd)[0]
let wake_level = vdiff/(2*0.5)

* diagnostics: supply current at integrator release and at the end
let ta = trel - tper
meas tran idd_release avg i(v1) from=$&ta to=$&trel
let ta = t_ready + 384*tper
let tb = t_ready + 512*tper
meas tran idd_end avg i(v1) from=$&ta to=$&tb
let idd_release_ma = -1e3*idd_release
let idd_end_ma = -1e3*idd_end
print ready_us wake_period_s wake_vdd_v wake_level idd_release_ma idd_end_ma

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
