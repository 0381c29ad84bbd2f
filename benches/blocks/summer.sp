* summer.sp  Summer gains, transresistance, k0 and time constant

* ============================================================================
* Summer with its amplifier, loaded as in the loop
* ============================================================================
* x1, x2 and u are ideal differential sources about their common modes,
* as the integrators' outputs and the driver present them. The fast-loop
* core loads v and the virtual grounds with its clock held high, so the
* track-and-hold holds and the fast loop is open.

.include ../../netlist/coeffs.spice
.include ../../netlist/summer.spice
.include ../../netlist/wires.spice

V1     vdd     0       {vdd}
Vpd    pd      0       0
Vrstb  rstb0   0       {vdd}
Rrstb  rstb0   rstb    50
Vclk   clk0    0       {vdd}
Rclk   clk0    clk     50

* bias cell, its unused outputs into OTA-sized diodes
XBIAS  pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd 0 bias
XD0    ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD1    ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD3    ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* the integrators' outputs sit at vcm, copied here without loading it
Excm   xcm     0       vcm 0  1
Vx1    x1d     0       dc 0 ac 0
Ex1p   x1p     xcm     x1d 0  0.5
Ex1n   x1n     xcm     x1d 0 -0.5
Vx2    x2d     0       dc 0 ac 0
Ex2p   x2p     xcm     x2d 0  0.5
Ex2n   x2n     xcm     x2d 0 -0.5
Vu     ud      0       dc 0 ac 0
Vcmi   cmi     0       {vdd/2 - 0.05}
Einp   inp0    cmi     ud 0  0.5
Einn   inn0    cmi     ud 0 -0.5
Rdp    inp0    inp     50
Rdn    inn0    inn     50

* differential current into the virtual grounds: the AC probe of Rf, and
* the step of a full DAC reversal through Ck0, 2 Idac Ck0/C1, as in the
* stab bench
.param istep = {2*25u*ck0_w*ck0_l/(c1_w*c1_l)}
Iinjp  0       g3p     dc 0 ac 0 pwl(0 0 1n 0 1.1n {istep})
Iinjn  g3n     0       dc 0 ac 0 pwl(0 0 1n 0 1.1n {istep})

* ----------------------------------------------------------------------------
* Summer, amplifier, core and wires
* ----------------------------------------------------------------------------
XSUM   x1p x1n x2p x2n inp inn g3p g3n vp vn 0 summer_net
XAMP3  g3p g3n vp vn vcm ib2 pd vdd 0 ota_sum
XCORE  vp vn g3p g3n q qb clk clk_seq pd ib4 ib5 vcm rstb vdd 0 core
XWIRES x1p x1n x2p x2n vp vn 0 0 g3p g3n 0 0 0 wires
Cq     q       0       10f
Cqb    qb      0       10f
Cseq   clk_seq 0       20f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Gains from u, x1 and x2, and Rf, one source at a time
* ----------------------------------------------------------------------------
* Each analysis starts from a reset circuit, so that every operating point
* is searched from the same start, and the reset also clears the previous
* source's AC magnitude. The 10 Hz point stands for DC.
alter vu acmag=1
ac dec 10 10 10meg
let sum_a0 = real((v(vp)[0] - v(vn)[0])/(v(inp)[0] - v(inn)[0]))
echo "sum_a0 = $&sum_a0"

reset
alter vx2 acmag=1
ac dec 10 10 10meg
let sum_a2 = real((v(vp)[0] - v(vn)[0])/(v(x2p)[0] - v(x2n)[0]))
echo "sum_a2 = $&sum_a2"

reset
alter vx1 acmag=1
ac dec 10 10 10meg
let h_x1 = (v(vp) - v(vn))/(v(x1p) - v(x1n))
let sum_a1 = real(h_x1[0])
echo "sum_a1 = $&sum_a1"
set plot_x1 = $curplot

reset
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 10 10 10meg
let h_i = (v(vp) - v(vn))/2
let sum_rf_ohm = real(h_i[0])
echo "sum_rf_ohm = $&sum_rf_ohm"

* k0: the x1 response over the current response. The ratio removes the
* summer's own closed-loop response, which both paths share, and leaves
* a1 + j w Rf Ck0 once scaled by Rf. Points 50, 53 and 57 lie at 1, 2 and
* 5 MHz.
let ratio = {$plot_x1}.h_x1/h_i*sum_rf_ohm
let w = 2*pi*real(frequency)
let sum_rfck0_s = imag(ratio[53])/w[53]
let sum_rfck0_1mhz_s = imag(ratio[50])/w[50]
let sum_rfck0_5mhz_s = imag(ratio[57])/w[57]
let sum_a1_2mhz = real(ratio[53])
echo "sum_rfck0_s = $&sum_rfck0_s"
echo "sum_rfck0_1mhz_s = $&sum_rfck0_1mhz_s"
echo "sum_rfck0_5mhz_s = $&sum_rfck0_5mhz_s"
echo "sum_a1_2mhz = $&sum_a1_2mhz"

* ----------------------------------------------------------------------------
* Closed-loop time constant from a current step on the virtual grounds
* ----------------------------------------------------------------------------
* The area above the normalized step response, from the midpoint of the
* input edge, as the stab bench takes tau_sum. The first point is the
* operating point, whose common mode the fastloop deck holds. Gear with a
* 100 ps step limit reads tau 0.4% under trapezoidal with 20 ps, the stab
* bench's setting, in 40% of the time.
reset
option method=gear
tran 100p 40n
let sum_g3_cm_v = (v(g3p)[0] + v(g3n)[0])/2
echo "sum_g3_cm_v = $&sum_g3_cm_v"
let vod = v(vp) - v(vn)

* waveform and times for the second-order fit of python/rotsa/summer_step.py
set wr_singlescale
wrdata sumstep.txt vod
let sum_step_t0_s = 1.05n
let sum_step_before_s = 0.9n
let sum_step_final_s = 39.5n
let sum_step_period_s = 7.8125n
echo "sum_step_t0_s = $&sum_step_t0_s"
echo "sum_step_before_s = $&sum_step_before_s"
echo "sum_step_final_s = $&sum_step_final_s"
echo "sum_step_period_s = $&sum_step_period_s"

meas tran vstart find vod at=0.9n
meas tran vfinal find vod at=39.5n
let shortfall = (vfinal - vod)/(vfinal - vstart)
meas tran sum_tau_s integ shortfall from=1.05n to=39.5n
.endc
.end
