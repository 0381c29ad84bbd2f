ota_swing: linear output swing of the three OTAs from a DC sweep
* ============================================================================
* ota_swing.sp  Linear swing of ota_int1, ota_int2 and ota_sum
* ============================================================================
* Each OTA runs as an inverting amplifier of gain 10 with its own DC load.
* The incremental open-loop gain d(vod)/d(vid) is taken along the sweep, and
* the linear swing is the smaller differential output at which it falls to
* half of its value at zero output.

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

* ----------------------------------------------------------------------------
* Supply, bias and sweep source
* ----------------------------------------------------------------------------
V1    vdd   0  {vdd}
Vss   vss   0  0
Vpd   pd    0  0
Vcmb  vcmb  0  {vdd/2}
Vdrv  vdrv  0  {vdd/2-0.05}
Vd    vd    0  0
Xbias pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss bias
Xd3   ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd4   ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd5   ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5

* ----------------------------------------------------------------------------
* First integrator OTA: driver at vdd/2 - 50 mV, 20k load
* ----------------------------------------------------------------------------
E1p   s1p vdrv vd 0 0.5
E1n   s1n vdrv vd 0 -0.5
Xint1 g1p g1n o1p o1n vcm ib0 pd vdd vss ota_int1
Ri1p  s1p g1p 20k
Ri1n  s1n g1n 20k
Rf1p  g1p o1n 200k
Rf1n  g1n o1p 200k
Rl1p  o1p vcmb 20k
Rl1n  o1n vcmb 20k

* ----------------------------------------------------------------------------
* Second integrator OTA: 40k load
* ----------------------------------------------------------------------------
E2p   s2p vcmb vd 0 0.5
E2n   s2n vcmb vd 0 -0.5
Xint2 g2p g2n o2p o2n vcm ib1 pd vdd vss ota_int2
Ri2p  s2p g2p 40k
Ri2n  s2n g2n 40k
Rf2p  g2p o2n 400k
Rf2n  g2n o2p 400k
Rl2p  o2p vcmb 40k
Rl2n  o2n vcmb 40k

* ----------------------------------------------------------------------------
* Summing OTA: 25k feedback as in place
* ----------------------------------------------------------------------------
E3p   s3p vcmb vd 0 0.5
E3n   s3n vcmb vd 0 -0.5
Xsum  g3p g3n o3p o3n vcm ib2 pd vdd vss ota_sum
Ri3p  s3p g3p 2.5k
Ri3n  s3n g3n 2.5k
Rf3p  g3p o3n 25k
Rf3n  g3n o3p 25k

.control
set num_threads=1
dc vd -0.3 0.3 0.5m

* int1
let vod = v(o1p) - v(o1n)
let vid = v(g1p) - v(g1n)
let gain = deriv(vod)/deriv(vid)
meas dc a0_int1 find gain when vod=0
let half = a0_int1/2
meas dc vneg_int1 find vod when gain=$&half rise=1
meas dc vpos_int1 find vod when gain=$&half fall=1
let swing_int1 = abs(vneg_int1)
if abs(vpos_int1) < swing_int1
  let swing_int1 = abs(vpos_int1)
end
let a0db_int1 = db(a0_int1)
echo "a0_dc_int1_db = $&a0db_int1"
echo "swing_int1_v = $&swing_int1"

* int2
let vod = v(o2p) - v(o2n)
let vid = v(g2p) - v(g2n)
let gain = deriv(vod)/deriv(vid)
meas dc a0_int2 find gain when vod=0
let half = a0_int2/2
meas dc vneg_int2 find vod when gain=$&half rise=1
meas dc vpos_int2 find vod when gain=$&half fall=1
let swing_int2 = abs(vneg_int2)
if abs(vpos_int2) < swing_int2
  let swing_int2 = abs(vpos_int2)
end
let a0db_int2 = db(a0_int2)
echo "a0_dc_int2_db = $&a0db_int2"
echo "swing_int2_v = $&swing_int2"

* sum
let vod = v(o3p) - v(o3n)
let vid = v(g3p) - v(g3n)
let gain = deriv(vod)/deriv(vid)
meas dc a0_sum find gain when vod=0
let half = a0_sum/2
meas dc vneg_sum find vod when gain=$&half rise=1
meas dc vpos_sum find vod when gain=$&half fall=1
let swing_sum = abs(vneg_sum)
if abs(vpos_sum) < swing_sum
  let swing_sum = abs(vpos_sum)
end
let a0db_sum = db(a0_sum)
echo "a0_dc_sum_db = $&a0db_sum"
echo "swing_sum_v = $&swing_sum"
.endc

.end
