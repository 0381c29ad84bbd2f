* pd.sp  Rotsa power-down supply current entered from conversion

* ============================================================================
* Stimulus
* ============================================================================
* pd starts high, as the power-up rule asks, and falls 37% of a period after
* clock 8. The sequencer releases int_rst about 81 clocks later, the
* modulator converts a +0.25 FS input, pd rises 37.3% of a period after
* clock 164, and the supply current is averaged from 1 us to 5 us after that
* with the clock still running.

.include rig.inc

.param trel  = {(8 + 0.37)*tper}
.param tpd   = {(164 + 0.373)*tper}
.param tstop = {tpd + 5.01u}

.csparam pd_period_s = {tper}
.csparam pd_release_s = {trel}
.csparam pd_rise_s = {tpd}
.csparam pd_stop_s = {tstop}

VINP vinp0 soc {vcmi + 0.125}
VINN vinn0 soc {vcmi - 0.125}
VPD  pd0 soc pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0 {tpd} 0 {tpd + 100p} {vdd})

* ============================================================================
* Sequencer, in Icarus through d_cosim
* ============================================================================
* The macro sees the RTL's int_rst. The routed cells run in benches/pd_seq.sp
* on the clk_seq and pd recorded here, and python/rotsa/powerdown.py adds
* their supply current and checks that their outputs follow the RTL's.

.include seq.inc

* ============================================================================
* Records
* ============================================================================
* pd_loop.txt holds the delivered clk_seq and pd, the RTL's outputs and the
* supply current.

.control
set num_threads=1
save v(clk_seq) v(pd) v(int_rst) v(ready) i(v1)
tran 250p $&pd_stop_s

set wr_singlescale
set wr_vecnames
wrdata pd_loop.txt v(clk_seq) v(pd) v(int_rst) v(ready) i(v1)

let pd_period_s = const.pd_period_s
let pd_release_s = const.pd_release_s
let pd_rise_s = const.pd_rise_s
let pd_stop_s = const.pd_stop_s
print pd_period_s pd_release_s pd_rise_s pd_stop_s
.endc

.end
