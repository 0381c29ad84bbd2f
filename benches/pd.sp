* pd.sp  Rotsa power-down supply current entered from conversion

* ============================================================================
* Stimulus
* ============================================================================
* pd starts high, as the power-up rule asks, and falls 37% of a period after
* clock 8. The sequencer releases int_rst about 49 clocks later, the
* modulator converts a +0.25 FS input, pd rises 37.3% of a period after
* clock 164, and the supply current is averaged from 1 us to 5 us after that
* with the clock still running.

.include rig.inc

.param trel = {(8 + 0.37)*tper}
.param tpd  = {(164 + 0.373)*tper}

VINP vinp0 0 {vcmi + 0.125}
VINN vinn0 0 {vcmi - 0.125}
VPD  pd0 0 pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0 {tpd} 0 {tpd + 100p} {vdd})

* ============================================================================
* Sequencer, routed, as the kit's standard cells
* ============================================================================
* Generated from the flow's netlist by make. Its int_rst reaches the macro's
* through the 50 Ohm of rig.inc, and it draws from the same supply.

.include ../build/seq/rotsa_seq.spice

XSEQ clk_seq pd rst0 ready vdd 0 rotsa_seq
CRDY ready 0 10f

.tran 250p {tpd + 5.01u}

* ============================================================================
* Supply current
* ============================================================================
* Conversion current is averaged over the 42 clocks before pd rises, from
* about 65 clocks after int_rst is released. rst_clocks and ready_clocks
* count from pd falling, and a failed measure of either voids the run.

.meas tran t_rst when v(int_rst)='vdd/2' fall=1
.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran rst_clocks param='(t_rst - trel)/tper'
.meas tran ready_clocks param='(t_ready - trel)/tper'

.meas tran idd_conv avg i(v1) from={trel + 114*tper} to={tpd}
.meas tran idd_pd avg i(v1) from={tpd + 1u} to={tpd + 5u}
.meas tran idd_ua param='-1e6*idd_pd'
.meas tran idd_conv_ma param='-1e3*idd_conv'

.control
set num_threads=1
save v(bs) v(int_rst) v(ready) i(v1)
.endc

.end
