* swing.sp  Linear output swing of the three amplifiers

* ============================================================================
* Each amplifier as an inverting gain of 10, swept slowly
* ============================================================================
* The method of the conv bench: a slow ramp of the input, 0.6 V in 16 us,
* because a DC sweep into the rails falls back to gmin stepping at many
* points and takes minutes. The ramp reads within 0.4% of the DC sweep. Each OTA has its own bias cell output; the
* incremental open-loop gain d(vod)/d(vid) falls to half its value at zero
* output at the linear swing. ota_int1 and ota_int2 use
* the conv bench's resistors. ota_sum drives a feedback resistor near its
* own Rf (81 kOhm) and a load near the attenuator's string.

V1     vdd   0  {vdd}
Vpd    pd    0  0
VCMB   vcmb  0  {vdd/2}
VDRV   vdrv  0  {vdd/2 - 0.05}
VSW    vsw   0  pwl(0 -0.3 16u 0.3)
XBIAS  pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd 0 bias
XD3    ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD4    ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD5    ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* ----------------------------------------------------------------------------
* ota_int1
* ----------------------------------------------------------------------------
E1P   s1p vdrv vsw 0  0.5
E1N   s1n vdrv vsw 0 -0.5
XA1   a1p a1n o1p o1n vcm ib0 pd vdd 0 ota_int1
RI1P  s1p a1p 20k
RI1N  s1n a1n 20k
RF1P  a1p o1n 200k
RF1N  a1n o1p 200k
RL1P  o1p vcmb 20k
RL1N  o1n vcmb 20k

* ----------------------------------------------------------------------------
* ota_int2
* ----------------------------------------------------------------------------
E2P   s2p vcmb vsw 0  0.5
E2N   s2n vcmb vsw 0 -0.5
XA2   a2p a2n o2p o2n vcm ib1 pd vdd 0 ota_int2
RI2P  s2p a2p 40k
RI2N  s2n a2n 40k
RF2P  a2p o2n 400k
RF2N  a2n o2p 400k
RL2P  o2p vcmb 40k
RL2N  o2n vcmb 40k

* ----------------------------------------------------------------------------
* ota_sum
* ----------------------------------------------------------------------------
E3P   s3p vcmb vsw 0  0.5
E3N   s3n vcmb vsw 0 -0.5
XA3   a3p a3n o3p o3n vcm ib2 pd vdd 0 ota_sum
RI3P  s3p a3p 8.1k
RI3N  s3n a3n 8.1k
RF3P  a3p o3n 81k
RF3N  a3n o3p 81k
RL3P  o3p vcmb 170k
RL3N  o3n vcmb 170k

.control
set num_threads=1
tran 8n 16u

let vod = v(o1p) - v(o1n)
let vid = v(a1p) - v(a1n)
let gain = deriv(vod)/deriv(vid)
meas tran zero_int1 when vod=0
meas tran gain0_int1 find gain at=$&zero_int1
let half = gain0_int1/2
meas tran vneg_int1 find vod when gain=$&half rise=last to=$&zero_int1
meas tran vpos_int1 find vod when gain=$&half fall=1 from=$&zero_int1
let int1_swing_v = min(abs(vneg_int1), abs(vpos_int1))
echo "int1_swing_v = $&int1_swing_v"

let vod = v(o2p) - v(o2n)
let vid = v(a2p) - v(a2n)
let gain = deriv(vod)/deriv(vid)
meas tran zero_int2 when vod=0
meas tran gain0_int2 find gain at=$&zero_int2
let half = gain0_int2/2
meas tran vneg_int2 find vod when gain=$&half rise=last to=$&zero_int2
meas tran vpos_int2 find vod when gain=$&half fall=1 from=$&zero_int2
let int2_swing_v = min(abs(vneg_int2), abs(vpos_int2))
echo "int2_swing_v = $&int2_swing_v"

let vod = v(o3p) - v(o3n)
let vid = v(a3p) - v(a3n)
let gain = deriv(vod)/deriv(vid)
meas tran zero_sum when vod=0
meas tran gain0_sum find gain at=$&zero_sum
let half = gain0_sum/2
meas tran vneg_sum find vod when gain=$&half rise=last to=$&zero_sum
meas tran vpos_sum find vod when gain=$&half fall=1 from=$&zero_sum
let sum_swing_v = min(abs(vneg_sum), abs(vpos_sum))
echo "sum_swing_v = $&sum_swing_v"
.endc
.end
