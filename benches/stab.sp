stab: loop gain of every feedback loop in place, Tian's method
* ============================================================================
* stab.sp  Loop gain and margin of every feedback loop
* ============================================================================
* The differential loops are broken at each amplifier's output by a series
* voltage source and a shunt current source (Tian), driven in antiphase on
* the two sides. The common-mode loops are broken across the CMFB gate
* stopper inside each amplifier (cmsense to cmgate). The reference loop is
* broken at vr by current injection, since rtop is a cascode output and Rref
* is low. Every loop sees the loads it has in rotsa_analog.

.include ../netlist/loop.spice

* ----------------------------------------------------------------------------
* Supply, controls and reference
* ----------------------------------------------------------------------------
V1     vdd   0         {vdd}
Vss    vss   0         0
Vmi1   vdd   vdd_int1  0
Vmi2   vdd   vdd_int2  0
Vmsm   vdd   vdd_sum   0
Vpd    pd    0         0
Vrst   rst   0         0
Vclk   clk0  0         {vdd}
Rclk   clk0  clk       50
Vref   vref0 0         0.5
Rvref  vref0 vref      1k

* Bitstream held high, so the DAC sources into g1n, and a full-scale input
* through 50 Ohm balances it. The clock is held high: the track-and-hold
* then holds its sample, so the fast loop is open in AC, and the comparator
* input is in its evaluate state, the phase in which the summer settles.
Vd     d0    0         {vdd}
Rd     d0    d         50
Vdb    db0   0         0
Rdb    db0   db        50
Vinp   inp0  0         {vdd/2 - 0.05 + 0.5}
Vinn   inn0  0         {vdd/2 - 0.05 - 0.5}
Rdp    inp0  inp       50
Rdn    inn0  inn       50

* ----------------------------------------------------------------------------
* Loop, wired as in rotsa_analog
* ----------------------------------------------------------------------------
* The core's outputs (bsq, dbq) are left on their own nets and the DAC is
* driven from d, db. Vret carries the current that the reference cell
* returns, Vrr the current of Rref.
Xloop  inp inn vref clk clk_seq pd rst
+      g1p g1n x1p x1n g2p g2n x2p x2n g3p g3n vp vn
+      vcm ib0 ib1 ib2 rtop vr rref_top bsq dbq d db vdd vss loop_net
Vret   rtop  vr        dc 0
Iinj   0     vr        dc 0 ac 0
Vrr    vr    rref_top  dc 0

* ----------------------------------------------------------------------------
* First integrator amplifier
* ----------------------------------------------------------------------------
Xamp1      g1p g1n o1p o1n vcm ib0 pd vdd_int1 vss ota_int1
Vdm_int1p  o1p x1p dc 0 ac 0
Vdm_int1n  o1n x1n dc 0 ac 0
Idm_int1p  0 o1p dc 0 ac 0
Idm_int1n  0 o1n dc 0 ac 0
Vcm_int1   xamp1.cmsense xamp1.cmgate dc 0 ac 0
Icm_int1   0 xamp1.cmsense dc 0 ac 0

* ----------------------------------------------------------------------------
* Second integrator amplifier
* ----------------------------------------------------------------------------
Xamp2      g2p g2n o2p o2n vcm ib1 pd vdd_int2 vss ota_int2
Vdm_int2p  o2p x2p dc 0 ac 0
Vdm_int2n  o2n x2n dc 0 ac 0
Idm_int2p  0 o2p dc 0 ac 0
Idm_int2n  0 o2n dc 0 ac 0
Vcm_int2   xamp2.cmsense xamp2.cmgate dc 0 ac 0
Icm_int2   0 xamp2.cmsense dc 0 ac 0

* ----------------------------------------------------------------------------
* Summing amplifier
* ----------------------------------------------------------------------------
* Ist is the step of the settling check
Xamp3      g3p g3n o3p o3n vcm ib2 pd vdd_sum vss ota_sum
Vdm_sump   o3p vp dc 0 ac 0
Vdm_sumn   o3n vn dc 0 ac 0
Idm_sump   0 o3p dc 0 ac 0
Idm_sumn   0 o3n dc 0 ac 0
Vcm_sum    xamp3.cmsense xamp3.cmgate dc 0 ac 0
Icm_sum    0 xamp3.cmsense dc 0 ac 0
Ist3p      0 g3p dc 0 pwl(0 0 1n 0 1.1n {istep})
Ist3n      g3n 0 dc 0 pwl(0 0 1n 0 1.1n {istep})

* k0 step of a full DAC reversal, 2 Idac Ck0/C1 (area ratio)
.param istep = {2*25u*ck0_w*ck0_l/(c1_w*c1_l)}

* gate stopper replica, same kit resistor as the amplifiers'
Xstop  rstop 0 0 sky130_fd_pr__res_high_po_0p35 L=1 mult=1
Vstop  rstop 0 dc 0 ac 1

.control
set num_threads=1
save all

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vgs_int1 = v(g1p) - v(xamp1.tail)
let vgs_int2 = v(g2p) - v(xamp2.tail)
let vgs_sum  = v(g3p) - v(xamp3.tail)
let idd_int1 = i(vmi1)*1e3
let idd_int2 = i(vmi2)*1e3
let idd_sum  = i(vmsm)*1e3
let icm_int1 = (v(g1p) + v(g1n))/2
let iref     = i(vrr)*1e6
echo "vgs_int1_v = $&vgs_int1"
echo "vgs_int2_v = $&vgs_int2"
echo "vgs_sum_v = $&vgs_sum"
echo "vin_cm_int1_v = $&icm_int1"
echo "idd_int1_ma = $&idd_int1"
echo "idd_int2_ma = $&idd_int2"
echo "idd_sum_ma = $&idd_sum"
echo "iref_ua = $&iref"

* summer tail: its drain voltage and the margin over its own vdsat
let vtail_sum = v(xamp3.tail)
let vdsat_tail_sum = @m.xamp3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_sum = vtail_sum - vdsat_tail_sum
echo "vtail_sum_v = $&vtail_sum"
echo "vdsat_tail_sum_v = $&vdsat_tail_sum"
echo "tail_margin_sum_v = $&tail_margin_sum"

* reference amplifier tail, the same way
let vds_tail_ref = v(vdd) - v(xloop.xref.ts)
let vdsat_tail_ref = @m.xloop.xref.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin_ref = vds_tail_ref - vdsat_tail_ref
echo "vds_tail_ref_v = $&vds_tail_ref"
echo "vdsat_tail_ref_v = $&vdsat_tail_ref"
echo "tail_margin_ref_v = $&tail_margin_ref"

* ----------------------------------------------------------------------------
* int1: differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alter vdm_int1p acmag=1
alter vdm_int1n acmag=1
alter @vdm_int1n[acphase]=180
ac dec 20 10k 5g
let v1 = (v(o1p)-v(o1n))/2
let i1 = (i(vdm_int1p)-i(vdm_int1n))/2
let gain = abs((v(o1p)-v(o1n))/(v(g1p)-v(g1n)))
let a10_int1 = 0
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
ac dec 20 10k 5g
let v2 = (v(o1p)-v(o1n))/2
let i2 = (i(vdm_int1p)-i(vdm_int1n))/2
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
* The resonator puts a notch in this loop gain at the NTF zero (about
* 1.15 MHz), where the capacitor and g1 paths cancel and the phase steps
* by 180 degrees. The margin is taken at the crossover above 10 MHz, with
* the phase brought back into one turn.
let fu_int1 = 0
meas ac fu_int1 when tmag=1 fall=1 from=10meg
if fu_int1 > 0
  meas ac phu_int1 find tph at=fu_int1
  let ph = phu_int1
  let ph = ph + 360*floor(-ph/360)
  let pm_int1 = 180 + ph
  let ugf_int1 = fu_int1/1e6
  echo "pm_int1_deg = $&pm_int1"
  echo "ugf_int1_mhz = $&ugf_int1"
else
  echo "stab: int1 differential loop gain never falls through unity"
end
alter idm_int1p acmag=0
alter idm_int1n acmag=0

* ----------------------------------------------------------------------------
* int1: common-mode loop, broken at the CMFB gate
* ----------------------------------------------------------------------------
* The probe shorts the gate stopper, so its current (from the replica
* resistor) is added back to give the current through the break.
alter vcm_int1 acmag=1
ac dec 20 10k 5g
let gstop = -i(vstop)
let v1 = v(xamp1.cmsense)
let i1 = i(vcm_int1) + (v(xamp1.cmsense) - v(xamp1.cmgate))*gstop
set first = $curplot
alter vcm_int1 acmag=0
alter icm_int1 acmag=1
ac dec 20 10k 5g
let gstop = -i(vstop)
let v2 = v(xamp1.cmsense)
let i2 = i(vcm_int1) + (v(xamp1.cmsense) - v(xamp1.cmgate))*gstop
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fc_int1 = 0
meas ac fc_int1 when tmag=1 fall=1
let pmc_int1 = -1
if fc_int1 > 0
  meas ac phc_int1 find tph at=fc_int1
  let ph = phc_int1
  let ph = ph + 360*floor(-ph/360)
  let pmc_int1 = 180 + ph
  let ugfc_int1 = fc_int1/1e6
  echo "pm_cmfb_int1_deg = $&pmc_int1"
  echo "ugf_cmfb_int1_mhz = $&ugfc_int1"
else
  echo "stab: int1 common-mode loop gain never falls through unity"
end
set pmc1 = "$&pmc_int1"
alter icm_int1 acmag=0

* ----------------------------------------------------------------------------
* int2: differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alter vdm_int2p acmag=1
alter vdm_int2n acmag=1
alter @vdm_int2n[acphase]=180
ac dec 20 10k 5g
let v1 = (v(o2p)-v(o2n))/2
let i1 = (i(vdm_int2p)-i(vdm_int2n))/2
let gain = abs((v(o2p)-v(o2n))/(v(g2p)-v(g2n)))
let a10_int2 = 0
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
ac dec 20 10k 5g
let v2 = (v(o2p)-v(o2n))/2
let i2 = (i(vdm_int2p)-i(vdm_int2n))/2
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
* The resonator puts a notch in this loop gain at the NTF zero (about
* 1.15 MHz), where the capacitor and g1 paths cancel and the phase steps
* by 180 degrees. The margin is taken at the crossover above 10 MHz, with
* the phase brought back into one turn.
let fu_int2 = 0
meas ac fu_int2 when tmag=1 fall=1 from=10meg
if fu_int2 > 0
  meas ac phu_int2 find tph at=fu_int2
  let ph = phu_int2
  let ph = ph + 360*floor(-ph/360)
  let pm_int2 = 180 + ph
  let ugf_int2 = fu_int2/1e6
  echo "pm_int2_deg = $&pm_int2"
  echo "ugf_int2_mhz = $&ugf_int2"
else
  echo "stab: int2 differential loop gain never falls through unity"
end
alter idm_int2p acmag=0
alter idm_int2n acmag=0

* ----------------------------------------------------------------------------
* int2: common-mode loop, broken at the CMFB gate
* ----------------------------------------------------------------------------
alter vcm_int2 acmag=1
ac dec 20 10k 5g
let gstop = -i(vstop)
let v1 = v(xamp2.cmsense)
let i1 = i(vcm_int2) + (v(xamp2.cmsense) - v(xamp2.cmgate))*gstop
set first = $curplot
alter vcm_int2 acmag=0
alter icm_int2 acmag=1
ac dec 20 10k 5g
let gstop = -i(vstop)
let v2 = v(xamp2.cmsense)
let i2 = i(vcm_int2) + (v(xamp2.cmsense) - v(xamp2.cmgate))*gstop
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fc_int2 = 0
meas ac fc_int2 when tmag=1 fall=1
let pmc_int2 = -1
if fc_int2 > 0
  meas ac phc_int2 find tph at=fc_int2
  let ph = phc_int2
  let ph = ph + 360*floor(-ph/360)
  let pmc_int2 = 180 + ph
  let ugfc_int2 = fc_int2/1e6
  echo "pm_cmfb_int2_deg = $&pmc_int2"
  echo "ugf_cmfb_int2_mhz = $&ugfc_int2"
else
  echo "stab: int2 common-mode loop gain never falls through unity"
end
set pmc2 = "$&pmc_int2"
alter icm_int2 acmag=0

* ----------------------------------------------------------------------------
* sum: differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alter vdm_sump acmag=1
alter vdm_sumn acmag=1
alter @vdm_sumn[acphase]=180
ac dec 20 10k 5g
let v1 = (v(o3p)-v(o3n))/2
let i1 = (i(vdm_sump)-i(vdm_sumn))/2
let gain = abs((v(o3p)-v(o3n))/(v(g3p)-v(g3n)))
let a10_sum = 0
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
ac dec 20 10k 5g
let v2 = (v(o3p)-v(o3n))/2
let i2 = (i(vdm_sump)-i(vdm_sumn))/2
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fu_sum = 0
meas ac fu_sum when tmag=1 fall=1
if fu_sum > 0
  meas ac phu_sum find tph at=fu_sum
  let ph = phu_sum
  let ph = ph + 360*floor(-ph/360)
  let pm_sum = 180 + ph
  let ugf_sum = fu_sum/1e6
  echo "pm_sum_deg = $&pm_sum"
  echo "ugf_sum_mhz = $&ugf_sum"
else
  echo "stab: summer differential loop gain never falls through unity"
end
alter idm_sump acmag=0
alter idm_sumn acmag=0

* ----------------------------------------------------------------------------
* sum: common-mode loop, broken at the CMFB gate
* ----------------------------------------------------------------------------
alter vcm_sum acmag=1
ac dec 20 10k 5g
let gstop = -i(vstop)
let v1 = v(xamp3.cmsense)
let i1 = i(vcm_sum) + (v(xamp3.cmsense) - v(xamp3.cmgate))*gstop
set first = $curplot
alter vcm_sum acmag=0
alter icm_sum acmag=1
ac dec 20 10k 5g
let gstop = -i(vstop)
let v2 = v(xamp3.cmsense)
let i2 = i(vcm_sum) + (v(xamp3.cmsense) - v(xamp3.cmgate))*gstop
let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fc_sum = 0
meas ac fc_sum when tmag=1 fall=1
let pmc_sum = -1
if fc_sum > 0
  meas ac phc_sum find tph at=fc_sum
  let ph = phc_sum
  let ph = ph + 360*floor(-ph/360)
  let pmc_sum = 180 + ph
  let ugfc_sum = fc_sum/1e6
  echo "pm_cmfb_sum_deg = $&pmc_sum"
  echo "ugf_cmfb_sum_mhz = $&ugfc_sum"
else
  echo "stab: summer common-mode loop gain never falls through unity"
end
set pmc3 = "$&pmc_sum"
alter icm_sum acmag=0

* ----------------------------------------------------------------------------
* Worst common-mode loop
* ----------------------------------------------------------------------------
* A loop that never crossed unity left -1, which no margin beats, so the
* figure is withheld rather than printed from two loops.
let pm_cmfb = $pmc1
let other = $pmc2
if other < pm_cmfb
  let pm_cmfb = other
end
let other = $pmc3
if other < pm_cmfb
  let pm_cmfb = other
end
if pm_cmfb > 0
  echo "pm_cmfb_deg = $&pm_cmfb"
end

* ----------------------------------------------------------------------------
* Reference loop, current injected at vr
* ----------------------------------------------------------------------------
* The sweep starts at 10 Hz, below the amplifier's output pole, so its
* first point is the DC gain. int_rst is low, so the filters are in place.
alter iinj acmag=1
ac dec 20 10 5g
let t = -i(vret)/i(vrr)
let tmag = abs(t)
let tph = 180/pi*cph(t)
let a0_ref = db(tmag[0])
echo "a0_ref_db = $&a0_ref"

* filter corners from the loop's nodes to the DAC gates
let hp = abs(v(xloop.vbp)/v(xloop.xref.vbl))
let hn = abs(v(xloop.vbn)/v(xloop.xref.vbd))
let fc_vbp = 0
let fc_vbn = 0
meas ac fc_vbp when hp=0.70711 fall=1
meas ac fc_vbn when hn=0.70711 fall=1
if fc_vbp > 0 & fc_vbn > 0
  let fc_vbp_mhz = fc_vbp/1e6
  let fc_vbn_mhz = fc_vbn/1e6
  echo "fc_vbp_mhz = $&fc_vbp_mhz"
  echo "fc_vbn_mhz = $&fc_vbn_mhz"
else
  echo "stab: a reference filter never falls through 3 dB"
end
let fu_ref = 0
meas ac fu_ref when tmag=1 fall=1
if fu_ref > 0
  meas ac phu_ref find tph at=fu_ref
  let ph = phu_ref
  let ph = ph + 360*floor(-ph/360)
  let pm_ref = 180 + ph
  let ugf_ref = fu_ref/1e6
  echo "pm_ref_deg = $&pm_ref"
  echo "ugf_ref_mhz = $&ugf_ref"
else
  echo "stab: reference loop gain never falls through unity"
end
alter iinj acmag=0

* ----------------------------------------------------------------------------
* Summer: 1% settling of a k0 step
* ----------------------------------------------------------------------------
* The step is a full DAC reversal as it reaches g3 through Ck0, applied at
* 1 ns with a 100 ps edge. Through the real path x1 turns more slowly, so
* this edge is the sharper case. The run is long because the response
* rings for several clocks and the final value must be taken after that.
tran 20p 40n
let vod = v(vp) - v(vn)

* waveform and times for the overshoot, the error one clock after the step
* and the second-order fit (python/rotsa/summer_step.py)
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

let vstart = 0
let vfinal = 0
meas tran vstart find vod at=0.9n
meas tran vfinal find vod at=39.5n
let err = abs(vod - vfinal)/abs(vfinal - vstart)
let tsettle = 0
meas tran tsettle when err=0.01 cross=last
if tsettle > 1n
  let settle = 1e9*(tsettle - 1n)
  echo "settle_sum_ns = $&settle"
else
  echo "stab: summer output never settles to 1%"
end

* closed-loop time constant: the area above the normalized step response,
* from the midpoint of the input edge, which is the time constant of a
* first-order lag with the same low-frequency delay
let shortfall = (vfinal - vod)/(vfinal - vstart)
let area = 0
meas tran area integ shortfall from=1.05n to=39.5n
let t63 = 0
meas tran t63 when shortfall=0.3679 cross=1 from=1.05n
if area > 0
  let tau_sum = 1e9*area
  let tau_sum_clk = area/7.8125n
  let t63_sum = 1e9*(t63 - 1.05n)
  echo "tau_sum_ns = $&tau_sum"
  echo "tau_sum_clk = $&tau_sum_clk"
  echo "t63_sum_ns = $&t63_sum"
else
  echo "stab: summer step response has no area"
end

* CPU time of this run, for the per-bench table of doc/cpu_time.rst
shell sh $ROOT/benches/cputime.sh
.endc

.end
