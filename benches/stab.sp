stab: loop gain of the three OTAs in place, Tian's method
* ============================================================================
* stab.sp  Differential and common-mode loop gain of each OTA
* ============================================================================
* Differential loops are broken at each OTA output by a series voltage
* source and a shunt current source (Tian), driven in antiphase on the two
* sides. Common-mode loops are broken across the CMFB gate stopper inside
* the cell (cmsense to cmgate), which carries the whole CMFB loop.

* ----------------------------------------------------------------------------
* Supply, power-down and bias
* ----------------------------------------------------------------------------
V1    vdd     0   {vdd}
Vss   vss     0   0
Vpd   pd      0   0
Vcmb  vcmb    0   {vdd/2}
Vmi1  vdd  vdd_int1  0
Vmi2  vdd  vdd_int2  0
Vmsm  vdd  vdd_sum   0
Xbias pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss bias
Xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd4 ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
Xd5 ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5

* ----------------------------------------------------------------------------
* First integrator: 20k input from the driver at vdd/2 - 50 mV, 1 pF
* feedback, 20k and 0.5 pF load, 25 uA DAC current balanced by a
* full-scale input. Rdc (bench only) sets the DC point, pole near 1.6 kHz.
* ----------------------------------------------------------------------------
Xint1   g1p g1n o1p o1n vcm ib0 pd vdd_int1 vss ota_int1
Vsp1    s1p 0 {vdd/2-0.05-0.5}
Vsn1    s1n 0 {vdd/2-0.05+0.5}
Rin1p   s1p g1p 20k
Rin1n   s1n g1n 20k
Idac1p  0 g1p 25u
Idac1n  g1n 0 25u
C1p     g1p y1n 1p
C1n     g1n y1p 1p
Rdc1p   g1p y1n 100meg
Rdc1n   g1n y1p 100meg
Rl1p    y1p vcmb 20k
Rl1n    y1n vcmb 20k
Cl1p    y1p 0 0.5p
Cl1n    y1n 0 0.5p
Vdm_int1p  o1p y1p dc 0 ac 0
Vdm_int1n  o1n y1n dc 0 ac 0
Idm_int1p  0 o1p dc 0 ac 0
Idm_int1n  0 o1n dc 0 ac 0
Vcm_int1   xint1.cmsense xint1.cmgate dc 0 ac 0
Icm_int1   0 xint1.cmsense dc 0 ac 0

* ----------------------------------------------------------------------------
* Second integrator: 40k input, 0.5 pF feedback, 40k and 0.3 pF load
* ----------------------------------------------------------------------------
Xint2   g2p g2n o2p o2n vcm ib1 pd vdd_int2 vss ota_int2
Rin2p   vcmb g2p 40k
Rin2n   vcmb g2n 40k
C2p     g2p y2n 0.5p
C2n     g2n y2p 0.5p
Rdc2p   g2p y2n 100meg
Rdc2n   g2n y2p 100meg
Rl2p    y2p vcmb 40k
Rl2n    y2n vcmb 40k
Cl2p    y2p 0 0.3p
Cl2n    y2n 0 0.3p
Vdm_int2p  o2p y2p dc 0 ac 0
Vdm_int2n  o2n y2n dc 0 ac 0
Idm_int2p  0 o2p dc 0 ac 0
Idm_int2n  0 o2n dc 0 ac 0
Vcm_int2   xint2.cmsense xint2.cmgate dc 0 ac 0
Icm_int2   0 xint2.cmsense dc 0 ac 0

* ----------------------------------------------------------------------------
* Summing amplifier: 25k feedback, inputs of 15k, 20k, 30k and 40k and
* 0.3 pF (k0) from low-impedance sources, 0.3 pF load
* ----------------------------------------------------------------------------
Xsum    g3p g3n o3p o3n vcm ib2 pd vdd_sum vss ota_sum
Ra3p    vcmb g3p 15k
Ra3n    vcmb g3n 15k
Rb3p    vcmb g3p 20k
Rb3n    vcmb g3n 20k
Rc3p    vcmb g3p 30k
Rc3n    vcmb g3n 30k
Rd3p    vcmb g3p 40k
Rd3n    vcmb g3n 40k
Ck3p    vcmb g3p 0.3p
Ck3n    vcmb g3n 0.3p
Ist3p   0 g3p dc 0 pulse(0 10u 1n 20p 20p 30n)
Ist3n   g3n 0 dc 0 pulse(0 10u 1n 20p 20p 30n)
Rf3p    g3p y3n 25k
Rf3n    g3n y3p 25k
Cf3p    g3p y3n {cfsum}
Cf3n    g3n y3p {cfsum}
Cl3p    y3p 0 0.3p
Cl3n    y3n 0 0.3p
Vdm_sump  o3p y3p dc 0 ac 0
Vdm_sumn  o3n y3n dc 0 ac 0
Idm_sump  0 o3p dc 0 ac 0
Idm_sumn  0 o3n dc 0 ac 0
Vcm_sum   xsum.cmsense xsum.cmgate dc 0 ac 0
Icm_sum   0 xsum.cmsense dc 0 ac 0
* Cf across Rf is part of the summer network: it cancels the pole that the
* k0 capacitor and the input pair put at the virtual ground.
.param cfsum=50f

* gate stopper replica: same kit resistor as the OTA's
Xstop rstop 0 0 sky130_fd_pr__res_high_po_0p35 L=1 mult=1
Vstop rstop 0 dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vgs_int1 = v(g1p) - v(xint1.tail)
let vgs_int2 = v(g2p) - v(xint2.tail)
let vgs_sum  = v(g3p) - v(xsum.tail)
let idd_int1 = i(vmi1)*1e3
let idd_int2 = i(vmi2)*1e3
let idd_sum  = i(vmsm)*1e3
let icm_int1 = (v(g1p) + v(g1n))/2
echo "vgs_int1_v = $&vgs_int1"
echo "vgs_int2_v = $&vgs_int2"
echo "vgs_sum_v = $&vgs_sum"
echo "vin_cm_int1_v = $&icm_int1"
echo "idd_int1_ma = $&idd_int1"
echo "idd_int2_ma = $&idd_int2"
echo "idd_sum_ma = $&idd_sum"

* ----------------------------------------------------------------------------
* int1: differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alter vdm_int1p acmag=1
alter vdm_int1n acmag=1
alter @vdm_int1n[acphase]=180
ac dec 40 10k 20g
let v1 = (v(o1p)-v(o1n))/2
let i1 = (i(vdm_int1p)-i(vdm_int1n))/2
let gain = abs((v(o1p)-v(o1n))/(v(g1p)-v(g1n)))
meas ac a10_int1 find gain at=10meg
let a0_int1 = db(gain[0])
let gbw_int1 = a10_int1*10
echo "a0_int1_db = $&a0_int1"
echo "gbw_int1_mhz = $&gbw_int1"
set first = $curplot
alter vdm_int1p acmag=0
alter vdm_int1n acmag=0
alter idm_int1p acmag=1
alter idm_int1n acmag=1
alter @idm_int1n[acphase]=180
ac dec 40 10k 20g
let v2 = (v(o1p)-v(o1n))/2
let i2 = (i(vdm_int1p)-i(vdm_int1n))/2
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fu_int1 when tmag=1 fall=1
meas ac phu_int1 find tph at=fu_int1
let pm_int1 = 180 + phu_int1
let ugf_int1 = fu_int1/1e6
echo "pm_int1_deg = $&pm_int1"
echo "ugf_int1_mhz = $&ugf_int1"
alter idm_int1p acmag=0
alter idm_int1n acmag=0

* ----------------------------------------------------------------------------
* int1: common-mode loop, broken at the CMFB gate
* ----------------------------------------------------------------------------
* The probe shorts the gate stopper, so its current (from the replica
* resistor) is added back to give the current through the break.
alter vcm_int1 acmag=1
ac dec 40 10k 20g
let gstop = -i(vstop)
let v1 = v(xint1.cmsense)
let i1 = i(vcm_int1) + (v(xint1.cmsense) - v(xint1.cmgate))*gstop
set first = $curplot
alter vcm_int1 acmag=0
alter icm_int1 acmag=1
ac dec 40 10k 20g
let gstop = -i(vstop)
let v2 = v(xint1.cmsense)
let i2 = i(vcm_int1) + (v(xint1.cmsense) - v(xint1.cmgate))*gstop
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fc_int1 when tmag=1 fall=1
meas ac phc_int1 find tph at=fc_int1
let pmc_int1 = 180 + phc_int1
let ugfc_int1 = fc_int1/1e6
echo "pm_cmfb_int1_deg = $&pmc_int1"
echo "ugf_cmfb_int1_mhz = $&ugfc_int1"
set pmc1 = "$&pmc_int1"
alter icm_int1 acmag=0

* ----------------------------------------------------------------------------
* int2: differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alter vdm_int2p acmag=1
alter vdm_int2n acmag=1
alter @vdm_int2n[acphase]=180
ac dec 40 10k 20g
let v1 = (v(o2p)-v(o2n))/2
let i1 = (i(vdm_int2p)-i(vdm_int2n))/2
let gain = abs((v(o2p)-v(o2n))/(v(g2p)-v(g2n)))
meas ac a10_int2 find gain at=10meg
let a0_int2 = db(gain[0])
let gbw_int2 = a10_int2*10
echo "a0_int2_db = $&a0_int2"
echo "gbw_int2_mhz = $&gbw_int2"
set first = $curplot
alter vdm_int2p acmag=0
alter vdm_int2n acmag=0
alter idm_int2p acmag=1
alter idm_int2n acmag=1
alter @idm_int2n[acphase]=180
ac dec 40 10k 20g
let v2 = (v(o2p)-v(o2n))/2
let i2 = (i(vdm_int2p)-i(vdm_int2n))/2
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fu_int2 when tmag=1 fall=1
meas ac phu_int2 find tph at=fu_int2
let pm_int2 = 180 + phu_int2
let ugf_int2 = fu_int2/1e6
echo "pm_int2_deg = $&pm_int2"
echo "ugf_int2_mhz = $&ugf_int2"
alter idm_int2p acmag=0
alter idm_int2n acmag=0

* ----------------------------------------------------------------------------
* int2: common-mode loop, broken at the CMFB gate
* ----------------------------------------------------------------------------
* The probe shorts the gate stopper, so its current (from the replica
* resistor) is added back to give the current through the break.
alter vcm_int2 acmag=1
ac dec 40 10k 20g
let gstop = -i(vstop)
let v1 = v(xint2.cmsense)
let i1 = i(vcm_int2) + (v(xint2.cmsense) - v(xint2.cmgate))*gstop
set first = $curplot
alter vcm_int2 acmag=0
alter icm_int2 acmag=1
ac dec 40 10k 20g
let gstop = -i(vstop)
let v2 = v(xint2.cmsense)
let i2 = i(vcm_int2) + (v(xint2.cmsense) - v(xint2.cmgate))*gstop
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fc_int2 when tmag=1 fall=1
meas ac phc_int2 find tph at=fc_int2
let pmc_int2 = 180 + phc_int2
let ugfc_int2 = fc_int2/1e6
echo "pm_cmfb_int2_deg = $&pmc_int2"
echo "ugf_cmfb_int2_mhz = $&ugfc_int2"
set pmc2 = "$&pmc_int2"
alter icm_int2 acmag=0

* ----------------------------------------------------------------------------
* sum: differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alter vdm_sump acmag=1
alter vdm_sumn acmag=1
alter @vdm_sumn[acphase]=180
ac dec 40 10k 20g
let v1 = (v(o3p)-v(o3n))/2
let i1 = (i(vdm_sump)-i(vdm_sumn))/2
let gain = abs((v(o3p)-v(o3n))/(v(g3p)-v(g3n)))
meas ac a10_sum find gain at=10meg
let a0_sum = db(gain[0])
let gbw_sum = a10_sum*10
echo "a0_sum_db = $&a0_sum"
echo "gbw_sum_mhz = $&gbw_sum"
set first = $curplot
alter vdm_sump acmag=0
alter vdm_sumn acmag=0
alter idm_sump acmag=1
alter idm_sumn acmag=1
alter @idm_sumn[acphase]=180
ac dec 40 10k 20g
let v2 = (v(o3p)-v(o3n))/2
let i2 = (i(vdm_sump)-i(vdm_sumn))/2
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fu_sum when tmag=1 fall=1
meas ac phu_sum find tph at=fu_sum
let pm_sum = 180 + phu_sum
let ugf_sum = fu_sum/1e6
echo "pm_sum_deg = $&pm_sum"
echo "ugf_sum_mhz = $&ugf_sum"
alter idm_sump acmag=0
alter idm_sumn acmag=0

* ----------------------------------------------------------------------------
* sum: common-mode loop, broken at the CMFB gate
* ----------------------------------------------------------------------------
* The probe shorts the gate stopper, so its current (from the replica
* resistor) is added back to give the current through the break.
alter vcm_sum acmag=1
ac dec 40 10k 20g
let gstop = -i(vstop)
let v1 = v(xsum.cmsense)
let i1 = i(vcm_sum) + (v(xsum.cmsense) - v(xsum.cmgate))*gstop
set first = $curplot
alter vcm_sum acmag=0
alter icm_sum acmag=1
ac dec 40 10k 20g
let gstop = -i(vstop)
let v2 = v(xsum.cmsense)
let i2 = i(vcm_sum) + (v(xsum.cmsense) - v(xsum.cmgate))*gstop
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fc_sum when tmag=1 fall=1
meas ac phc_sum find tph at=fc_sum
let pmc_sum = 180 + phc_sum
let ugfc_sum = fc_sum/1e6
echo "pm_cmfb_sum_deg = $&pmc_sum"
echo "ugf_cmfb_sum_mhz = $&ugfc_sum"
set pmc3 = "$&pmc_sum"
alter icm_sum acmag=0

* ----------------------------------------------------------------------------
* Worst common-mode loop
* ----------------------------------------------------------------------------
let pm_cmfb = $pmc1
let other = $pmc2
if other < pm_cmfb
  let pm_cmfb = other
end
let other = $pmc3
if other < pm_cmfb
  let pm_cmfb = other
end
echo "pm_cmfb_deg = $&pm_cmfb"

* ----------------------------------------------------------------------------
* Summer: 1% settling of a 20 uA differential current step
* ----------------------------------------------------------------------------
tran 5p 16n
let vod = v(o3p) - v(o3n)
meas tran vstart find vod at=0.9n
meas tran vfinal find vod at=15.9n
let err = abs(vod - vfinal)/abs(vfinal - vstart)
let k = length(err) - 1
while k > 0
  if err[k] > 0.01
    break
  end
  let k = k - 1
end
let settle = 1e9*(time[k] - 1n)
echo "settle_sum_ns = $&settle"
.endc

.end
