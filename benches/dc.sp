* dc.sp  Rotsa DC tracking at +0.5 FS then -0.5 FS

* ============================================================================
* Timing
* ============================================================================
* int_rst is released at clock 16; each sign gets 64 clocks to settle and
* 512 clocks of measurement, from mid-period to mid-period. The bits of the
* windows are read at mid-period from bs.txt by python/rotsa/tracking.py, the
* bench's post script, which takes the windows from the lines printed here.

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

VINP vinp0 soc pwl(0 {vcmi + vdiff/2} {tm} {vcmi + vdiff/2} {tm + 100p} {vcmi - vdiff/2})
VINN vinn0 soc pwl(0 {vcmi - vdiff/2} {tm} {vcmi - vdiff/2} {tm + 100p} {vcmi + vdiff/2})
VPD  pd0 soc 0
VRST rst0 0 pwl(0 {vdd} {t0} {vdd} {t0 + 100p} 0)

* ============================================================================
* Figures
* ============================================================================
* The windows repeat the .param lines above in the control section's own
* numbers. The bitstream means are read by the post script from bs.txt and
* the lines printed here; the level is vdiff/(2 vrefv) with vdiff = vrefv.
* The waveform's own mean over each window is printed for comparison only:
* the flip-flop's output falls later after the clock than it rises, which
* raises this mean above that of the bits (doc/design_notes.rst, 4.14).
*
* The summer's operating point over the first window: the transconductor's
* common-mode current lands on the summer's virtual grounds, so their common
* mode and the summer's tail are printed for every corner and sample.

.control
set num_threads=1
set wr_singlescale
save v(bs) v(vdd) v(xdut.g3p) v(xdut.g3n) v(xdut.vcm) v(xdut.xamp3.tail) v(xdut.x1p) v(xdut.x1n)
* te + 10 ns; a .tran line would run a second time in batch mode
tran 250p 9.13890625u
wrdata bs.txt v(bs)

let tper = 7.8125e-9
let tp = 80.5*tper
let tm = 592.5*tper
let tn = 656.5*tper
let te = 1168.5*tper

let dc_window_pos_s = tp - 0.5*tper
let dc_window_neg_s = tn - 0.5*tper
let dc_period_s = tper
let dc_vdd_v = v(vdd)[0]
let dc_level = 0.5
meas tran bs_pos avg v(bs) from=$&tp to=$&tm
meas tran bs_neg avg v(bs) from=$&tn to=$&te
let wave_mean_pos = 2*bs_pos/dc_vdd_v - 1
let wave_mean_neg = 2*bs_neg/dc_vdd_v - 1

let vg_cm = (v(xdut.g3p) + v(xdut.g3n))/2
meas tran vg_cm_v avg vg_cm from=$&tp to=$&tm
meas tran vcm_v avg v(xdut.vcm) from=$&tp to=$&tm
let vg_cm_err_mv = 1000*(vg_cm_v - vcm_v)

* summer tail margin over its vdsat: the tail voltage averaged over the
* second window, vdsat read once from the last time point, so no device
* vector is saved on the way
meas tran vtail_sum_v avg v(xdut.xamp3.tail) from=$&tn to=$&te
let vdsat_tail_sum = @m.xdut.xamp3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_sum_v = vtail_sum_v - vdsat_tail_sum

* first integrator's state at the window edges, for the continuous DC
* figure that judges simulator settings
let x1 = v(xdut.x1p) - v(xdut.x1n)
meas tran x1_tp_v find x1 at=$&tp
meas tran x1_tm_v find x1 at=$&tm
meas tran x1_tn_v find x1 at=$&tn
meas tran x1_te_v find x1 at=$&te
print dc_window_pos_s dc_window_neg_s dc_period_s dc_vdd_v dc_level
print wave_mean_pos wave_mean_neg vg_cm_err_mv tail_margin_sum_v vtail_sum_v vdsat_tail_sum
print x1_tp_v x1_tm_v x1_tn_v x1_te_v

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
