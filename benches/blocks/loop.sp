* loop.sp  Amplifier gains and input noise in the loop

* ============================================================================
* Loop, wired as in rotsa_analog
* ============================================================================
* The bitstream is held high, so the DAC sources into g1n, and a full-scale
* input balances it, as in the stab bench. The clock is held high, so the
* track-and-hold holds and the fast loop is open. u is one source, so that
* .noise can refer the noise to it.

.include ../../netlist/loop.spice

V1     vdd   0     {vdd}
Vpd    pd    0     0
Vrst   rst   0     0
Vclk   clk0  0     {vdd}
Rclk   clk0  clk   50
Vref   vref0 0     0.5
Rvref  vref0 vref  1k

Vd     d0    0     {vdd}
Rd     d0    d     50
Vdb    db0   0     0
Rdb    db0   db    50

* input: u = 1.0 V differential about the driver's common mode, 50 Ohm a side
Vu     u     0     dc 1.0 ac 1
Vcmi   cmi   0     {vdd/2 - 0.05}
Einp   inp0  cmi   u 0  0.5
Einn   inn0  cmi   u 0 -0.5
Rdp    inp0  inp   50
Rdn    inn0  inn   50

Xloop  inp inn vref clk clk_seq pd rst
+      g1p g1n x1p x1n g2p g2n x2p x2n g3p g3n vp vn
+      vcm ib0 ib1 ib2 vr vr vr bsq dbq d db vdd 0 loop_net
Xamp1  g1p g1n x1p x1n vcm ib0 pd vdd 0 ota_int1
Xamp2  g2p g2n x2p x2n vcm ib1 pd vdd 0 ota_int2
Xamp3  g3p g3n vp vn vcm ib2 pd vdd 0 ota_sum

* core outputs, loaded as the bitstream and the sequencer clock
Cbsq   bsq     0 10f
Cdbq   dbq     0 10f
Cseq   clk_seq 0 20f

.control
set num_threads=1
* Each analysis starts from a reset circuit, so that every operating point
* is searched from the same start.

* ----------------------------------------------------------------------------
* Amplifier gains in place: output over input, u driven
* ----------------------------------------------------------------------------
* Each amplifier sees its own networks and the next stage, and no probe
* sits in its loop. The lowest point stands for DC. Above about 100 MHz the
* feedback capacitors carry the output back to the input, so the ratio
* never falls through unity; the gain-bandwidth product is read at 10 MHz,
* in the single-pole region, as the stab bench reads it.
ac dec 10 100 100meg
let m_int1 = abs((v(x1p) - v(x1n))/(v(g1p) - v(g1n)))
let m_int2 = abs((v(x2p) - v(x2n))/(v(g2p) - v(g2n)))
let m_sum  = abs((v(vp) - v(vn))/(v(g3p) - v(g3n)))
let int1_gain_db = db(m_int1[0])
let int2_gain_db = db(m_int2[0])
let sum_gain_db  = db(m_sum[0])
echo "int1_gain_db = $&int1_gain_db"
echo "int2_gain_db = $&int2_gain_db"
echo "sum_gain_db = $&sum_gain_db"
meas ac int1_a10 find m_int1 at=10meg
meas ac int2_a10 find m_int2 at=10meg
meas ac sum_a10  find m_sum  at=10meg
let int1_gbw_hz = int1_a10*10e6
let int2_gbw_hz = int2_a10*10e6
let sum_gbw_hz  = sum_a10*10e6
echo "int1_gbw_hz = $&int1_gbw_hz"
echo "int2_gbw_hz = $&int2_gbw_hz"
echo "sum_gbw_hz = $&sum_gbw_hz"

* ----------------------------------------------------------------------------
* Input noise, every device's output spectrum
* ----------------------------------------------------------------------------
* blocks.py refers each device to the input over 1 kHz to 2 MHz from the
* spectra, because ngspice's own integrated input noise takes the gain at
* one end of each step, and the gain here has the resonator's peak.
reset
noise v(x1p,x1n) vu dec 20 1k 2.5meg 1
setplot noise1
set filetype=ascii
write loop_noise.raw
.endc
.end
