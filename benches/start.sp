start: bias start-up from an all-zero state against a copy forced by .ic
* ============================================================================
* start.sp  Bias start-up after supply ramp and power-down release
* ============================================================================
* vdd ramps from 0 to {vdd} in 1 us with pd held high (pd follows vdd),
* pd falls at 1.2 us with a 100 ps edge, and the bias current into ib0 is
* compared 0.35 us later with a copy of the cell that sits on its own steady
* supply and starts from the hand-computed point below.
*
* Hand-computed operating point (weak-inversion constant-gm core)
*   core current   I = n Ut ln(K) / R1, K = 4, n = 1.35, R1 = res_high_po_0p35 L = 8
*   tt             Ut = 25.7 mV, R1 = 8.9 kOhm, so I = 5.4 uA and ib0 = 2 I = 10.8 uA
*   nodes          vbn = 0.56 V, vbp = vdd - 1.19 V, nres = 48 mV, st = 0
* The deck recomputes I at the corner from a replica of R1 and the bench
* temperature, and the copy is accepted only within 20% of that value.

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
V1    vdd   0  PWL(0 0 1u {vdd})
Vss   vss   0  0
Vpdx  pdx   0  PWL(0 0 1u {vdd} 1.2u {vdd} 1.2001u 0)
Rpd   pdx   pd 50
V2    vddc  0  {vdd}
Vpdc  pdc   0  0

* ----------------------------------------------------------------------------
* Bias under test, each output into a block's ib diode
* ----------------------------------------------------------------------------
Xdut  pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss bias
Vm0   ib0 d0 0
Xd0   d0  d0  vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd1   ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd2   ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=50
Xd3   ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd4   ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd5   ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5

* ----------------------------------------------------------------------------
* Copy forced to the hand-computed point
* ----------------------------------------------------------------------------
Xcopy pdc jb0 jb1 jb2 jb3 jb4 jb5 vcmc vddc vss bias
Vm0c  jb0 e0 0
Xe0   e0  e0  vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xe1   jb1 jb1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xe2   jb2 jb2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=50
Xe3   jb3 jb3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xe4   jb4 jb4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xe5   jb5 jb5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
.ic v(xcopy.vbn)=0.56 v(xcopy.vbp)={vdd-1.19} v(xcopy.nres)=0.048 v(xcopy.st)=0

* ----------------------------------------------------------------------------
* Replicas of the core and start-up resistors, and a thermometer
* ----------------------------------------------------------------------------
Xr1   rr1 0 0 sky130_fd_pr__res_high_po_0p35 L=8 mult=1
Vr1   rr1 0 0.048
Xr2   rr2 0 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1
Vr2   rr2 0 0.01
Xr3   rr3 0 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1
Vr3   rr3 0 0.1
Vth   tsense 0 1
Rth   tsense 0 1k tc1=0.01

.control
set num_threads=1
save i(vm0) i(vm0c) i(vr1) i(vr2) i(vr3) i(vth) v(xdut.vbp) v(xdut.stleg) v(xdut.stpu) v(xdut.st) v(pd) v(vdd)
tran 0.5n 1.7u

* hand value at this corner
let r1 = -0.048/i(vr1)[0]
let r2 = -0.01/i(vr2)[0]
let r3 = -0.1/i(vr3)[0]
let kelvin = 273.15 + 27 + (-1/i(vth)[0]/1000 - 1)/0.01
let ut = 1.380649e-23*kelvin/1.602177e-19
let ihand = 2*1.35*ut*ln(4)/r1

* bias current 0.35 us after pd falls
meas tran idut find i(vm0) at=1.55u
meas tran icopy find i(vm0c) at=1.55u
meas tran vbp find v(xdut.vbp) at=1.55u
meas tran vleg find v(xdut.stleg) at=1.55u
meas tran vpu find v(xdut.stpu) at=1.55u
meas tran vst find v(xdut.st) at=1.55u
let copy_vs_hand = 100*icopy/ihand
let ratio = idut/icopy
let bias = 100*ratio
if ratio > 1
  let bias = 100/ratio
end
let leg = 1e6*abs(vbp - vleg)/r3
let enable = 1e6*abs(vpu - vst)/r2
let ihand_ua = 1e6*ihand
let icopy_ua = 1e6*icopy
let idut_ua = 1e6*idut
echo "ihand_ua = $&ihand_ua"
echo "icopy_ua = $&icopy_ua"
echo "idut_ua = $&idut_ua"
echo "copy_vs_hand_pct = $&copy_vs_hand"
if abs(copy_vs_hand - 100) <= 20
  echo "bias_pct = $&bias"
else
  echo "copy is off its hand-computed point, so no bias_pct"
end
echo "startup_leg_ua = $&leg"
echo "startup_enable_ua = $&enable"

* time to 90% of the copy's current after pd falls
let i90 = 0.9*icopy
let idev = i(vm0)
let n = length(idev)
let k = 0
let t90_us = -1
while k < n
  if time[k] > 1.2u
    if idev[k] >= i90
      let t90_us = 1e6*(time[k] - 1.2u)
      break
    end
  end
  let k = k + 1
end
if t90_us >= 0
  echo "bias_t90_us = $&t90_us"
end

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
