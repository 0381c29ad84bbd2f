* dc.sp  Rotsa DC tracking at +0.5 FS then -0.5 FS

* ============================================================================
* Timing
* ============================================================================
* int_rst is released at clock 16; each sign gets 64 clocks to settle and
* 512 clocks of measurement, from mid-period to mid-period.

.include rig.inc

.param t0    = {16*tper}
.param tp    = {(16 + 64 + 0.5)*tper}
.param tm    = {(16 + 64 + 512 + 0.5)*tper}
.param tn    = {(16 + 64 + 512 + 64 + 0.5)*tper}
.param te    = {(16 + 64 + 512 + 64 + 512 + 0.5)*tper}
.param vdiff = {vrefv}

* ============================================================================
* Stimulus: +0.5 FS, then -0.5 FS from the end of the first window
* ============================================================================

VINP vinp0 0 pwl(0 {vcmi + vdiff/2} {tm} {vcmi + vdiff/2} {tm + 100p} {vcmi - vdiff/2})
VINN vinn0 0 pwl(0 {vcmi - vdiff/2} {tm} {vcmi - vdiff/2} {tm + 100p} {vcmi + vdiff/2})
VPD  pd0 0 0
VRST rst0 0 pwl(0 {vdd} {t0} {vdd} {t0 + 100p} 0)

.tran 250p {te + 10n}

* ============================================================================
* Bitstream mean against the input, in % of full scale
* ============================================================================

.meas tran bs_pos avg v(bs) from={tp} to={tm}
.meas tran bs_neg avg v(bs) from={tn} to={te}
.meas tran mean_pos param='2*bs_pos/vdd - 1'
.meas tran mean_neg param='2*bs_neg/vdd - 1'
.meas tran err_pos_pct_fs param='100*abs(mean_pos - vdiff/(2*vrefv))'
.meas tran err_neg_pct_fs param='100*abs(mean_neg + vdiff/(2*vrefv))'
.meas tran err_pct_fs param='max(err_pos_pct_fs, err_neg_pct_fs)'

* ============================================================================
* Summer operating point over the first window
* ============================================================================
* The transconductor's common-mode current lands on the summer's virtual
* grounds, so their common mode and the summer's tail are printed for every
* corner and sample.

.meas tran vg_cm_v avg par('(v(xdut.g3p) + v(xdut.g3n))/2') from={tp} to={tm}
.meas tran vcm_v avg v(xdut.vcm) from={tp} to={tm}
.meas tran vg_cm_err_mv param='1000*(vg_cm_v - vcm_v)'
.meas tran vtail_sum_v avg v(xdut.xamp3.tail) from={tp} to={tm}
.meas tran vdsat_tail_sum avg @m.xdut.xamp3.xm3.msky130_fd_pr__nfet_01v8[vdsat] from={tp} to={tm}
.meas tran tail_margin_sum_v param='vtail_sum_v - vdsat_tail_sum'

.control
set num_threads=1
save v(bs) v(xdut.g3p) v(xdut.g3n) v(xdut.vcm) v(xdut.xamp3.tail)
save @m.xdut.xamp3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.endc

.end
