* closed.sp  Closed-loop record at +0.5 FS for the open-loop replay

* ============================================================================
* Stimulus
* ============================================================================
* The dc bench's positive case: +0.5 FS from the start, int_rst released at
* clock 16. python/rotsa/settings.py reads the bitstream's edges from
* closed.txt and replays them into the DAC of replay.sp.

.include ../benches/rig.inc

.param t0    = {16*tper}
.param vdiff = {vrefv}

VINP vinp0 soc {vcmi + vdiff/2}
VINN vinn0 soc {vcmi - vdiff/2}
VPD  pd0 soc 0
VRST rst0 0 pwl(0 {vdd} {t0} {vdd} {t0 + 100p} 0)

* ============================================================================
* Record
* ============================================================================

.control
set num_threads=1
set wr_singlescale
save v(clk) v(bs) v(xdut.db) v(xdut.xloop.xcore.q) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vp) v(xdut.vn)
* 272 clocks; a .tran line would run a second time in batch mode
tran 250p 2.125u
wrdata closed.txt v(clk) v(bs) v(xdut.db) v(xdut.xloop.xcore.q) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vp) v(xdut.vn)
.endc

.end
