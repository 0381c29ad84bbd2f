* wake.sp  Rotsa wake-up from power-down with the sequencer

* ============================================================================
* Stimulus
* ============================================================================
* pd falls 37% of a period after clock 40. The sequencer counts 2 clocks of
* synchronization, 48 of integrator reset and 64 of settling, so ready is
* expected at clock 154; the tracking window is the 512 clocks after it.

.include rig.inc

.param tpd   = {(40 + 0.37)*tper}
.param trdy  = {154*tper}
.param trel  = {90*tper}
.param vdiff = {vrefv}

VINP vinp0 0 {vcmi + vdiff/2}
VINN vinn0 0 {vcmi - vdiff/2}
VPD  pd0 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)

* ============================================================================
* Sequencer, in Icarus through d_cosim
* ============================================================================

ATOD [pd clk_seq] [pd_d clk_d] seq_in
.model seq_in adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1p fall_delay=1p
ASEQ [pd_d clk_d] [ready_d rst_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rotsa_seq.vvp"] delay=1p
ATOA [ready_d rst_d] [ready rst0] seq_out
.model seq_out dac_bridge out_low=0 out_high='vdd' t_rise=100p t_fall=100p
CRDY ready 0 10f

.tran 250p {trdy + 512.5*tper + 10n}

* ============================================================================
* Figures
* ============================================================================

.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran ready_us param='1e6*(t_ready - tpd)'
.meas tran bs_track avg v(bs) from={trdy + 0.5*tper} to={trdy + 512.5*tper}
.meas tran track_err_pct_fs param='100*abs(2*bs_track/vdd - 1 - vdiff/(2*vrefv))'

* diagnostics: supply current at integrator release and at the end, and the
* error over the first 128 clocks after ready
.meas tran idd_release avg i(v1) from={trel - tper} to={trel}
.meas tran idd_end avg i(v1) from={trdy + 384*tper} to={trdy + 512*tper}
.meas tran idd_release_ma param='-1e3*idd_release'
.meas tran idd_end_ma param='-1e3*idd_end'
.meas tran bs_first avg v(bs) from={trdy + 0.5*tper} to={trdy + 128.5*tper}
.meas tran first_err_pct_fs param='100*abs(2*bs_first/vdd - 1 - vdiff/(2*vrefv))'

.control
set num_threads=1
save v(bs) v(ready) i(v1)
.endc

.end
