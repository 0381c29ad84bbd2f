* pd.sp  Rotsa power-down supply current entered from conversion

* ============================================================================
* Stimulus
* ============================================================================
* The modulator converts a +0.25 FS input from clock 16, pd rises at 37.3% of
* the period after clock 120, and the supply current is averaged from 1 us to
* 5 us after that with the clock still running. int_rst rises with pd, as
* the sequencer drives it.

.include rig.inc

.param t0  = {16*tper}
.param tpd = {(120 + 0.373)*tper}

VINP vinp0 0 {vcmi + 0.125}
VINN vinn0 0 {vcmi - 0.125}
VPD  pd0 0 pwl(0 0 {tpd} 0 {tpd + 100p} {vdd})
VRST rst0 0 pwl(0 {vdd} {t0} {vdd} {t0 + 100p} 0 {tpd} 0 {tpd + 100p} {vdd})

.tran 250p {tpd + 5.01u}

* ============================================================================
* Supply current
* ============================================================================

.meas tran idd_conv avg i(v1) from={t0 + 64*tper} to={tpd}
.meas tran idd_pd avg i(v1) from={tpd + 1u} to={tpd + 5u}
.meas tran idd_ua param='-1e6*idd_pd'
.meas tran idd_conv_ma param='-1e3*idd_conv'

.control
set num_threads=1
save v(bs) i(v1)
.endc

.end
