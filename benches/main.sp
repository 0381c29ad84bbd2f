* main.sp  Rotsa bitstream of a -6 dBFS 500 kHz sine for its spectrum

* ============================================================================
* Timing
* ============================================================================
* int_rst is released at clock 16 and the record is the 4096 clocks after 64
* clocks of settling. 500 kHz is bin 16 of 4096 at 128 MS/s.

.include rig.inc

.param t0    = {16*tper}
.param tw0   = {(16 + 64)*tper}
.param tw1   = {(16 + 64 + 4096 + 1)*tper}
.param famp  = {0.5*vrefv}

VINP vinp0 soc sin({vcmi} {famp} 500k {t0})
VINN vinn0 soc sin({vcmi} {-famp} 500k {t0})
VPD  pd0 soc 0
VRST rst0 0 pwl(0 {vdd} {t0} {vdd} {t0 + 100p} 0)

.meas tran bs_mean avg v(bs) from={tw0} to={tw1}

.control
set num_threads=1
set wr_singlescale
save v(bs)
* tw1; a .tran line would run a second time in batch mode
tran 250p 32.633u
wrdata bitstream.txt v(bs)

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
