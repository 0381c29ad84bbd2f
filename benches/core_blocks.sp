* core_blocks.sp  Fast-loop core blocks at one corner
* ============================================================================

.param tclk = 7.8125n
.param t0   = 1n
.param vamp = 1m

* ----------------------------------------------------------------------------
* Supplies, one ammeter per block group
* ----------------------------------------------------------------------------
V1     vdd     0       {vdd}
Vith   vdd     vdd_th  0
Vigm   vdd     vdd_gm  0
Vidig  vdd     vdd_dig 0

* bias cell outputs and vcm
Iibth  vdd     ibth    PWL(0 10u {t0+47*tclk} 10u {t0+47*tclk+100p} 0)
Iibgm  vdd     ibgm    PWL(0 10u {t0+47*tclk} 10u {t0+47*tclk+100p} 0)
Vcmref vcm_src 0       {vdd/2}
Rcm    vcm_src vcm     50k

* ----------------------------------------------------------------------------
* Clock (45% duty), pd and rstb through 50 Ohm, 100 ps edges
* ----------------------------------------------------------------------------
Vclk   clk_src  0 PULSE(0 {vdd} {t0} 100p 100p {0.45*tclk-100p} {tclk})
Rclk   clk_src  clk 50
Vpd    pd_src   0 PWL(0 0 {t0+47*tclk} 0 {t0+47*tclk+100p} {vdd})
Rpd    pd_src   pd 50
Vrstb  rstb_src 0 PWL(0 {vdd} {t0+47*tclk} {vdd} {t0+47*tclk+100p} 0)
Rrstb  rstb_src rstb 50

* ----------------------------------------------------------------------------
* Summer output v: comparator test (+-1 mV), th step (+-0.4 V), then a
* staircase from -0.8 V to +0.8 V in 50 mV steps, each changed just
* after a falling edge
* ----------------------------------------------------------------------------
Vv vdiff 0 PWL(0 {-vamp}
+ {t0+3*tclk-3n} {-vamp} {t0+3*tclk-3n+50p} {vamp}
+ {t0+4*tclk-3n} {vamp}  {t0+4*tclk-3n+50p} {-vamp}
+ {t0+5*tclk-3n} {-vamp} {t0+5*tclk-3n+50p} -0.4
+ {t0+8*tclk-3n} -0.4    {t0+8*tclk-3n+50p} 0.4
+ {t0+9*tclk-4.1n} 0.4   {t0+9*tclk-4.1n+50p} -0.8
+ {t0+13*tclk-4.1n} -0.8 {t0+13*tclk-4.1n+50p} -0.75 {t0+14*tclk-4.1n} -0.75 {t0+14*tclk-4.1n+50p} -0.70
+ {t0+15*tclk-4.1n} -0.70 {t0+15*tclk-4.1n+50p} -0.65 {t0+16*tclk-4.1n} -0.65 {t0+16*tclk-4.1n+50p} -0.60
+ {t0+17*tclk-4.1n} -0.60 {t0+17*tclk-4.1n+50p} -0.55 {t0+18*tclk-4.1n} -0.55 {t0+18*tclk-4.1n+50p} -0.50
+ {t0+19*tclk-4.1n} -0.50 {t0+19*tclk-4.1n+50p} -0.45 {t0+20*tclk-4.1n} -0.45 {t0+20*tclk-4.1n+50p} -0.40
+ {t0+21*tclk-4.1n} -0.40 {t0+21*tclk-4.1n+50p} -0.35 {t0+22*tclk-4.1n} -0.35 {t0+22*tclk-4.1n+50p} -0.30
+ {t0+23*tclk-4.1n} -0.30 {t0+23*tclk-4.1n+50p} -0.25 {t0+24*tclk-4.1n} -0.25 {t0+24*tclk-4.1n+50p} -0.20
+ {t0+25*tclk-4.1n} -0.20 {t0+25*tclk-4.1n+50p} -0.15 {t0+26*tclk-4.1n} -0.15 {t0+26*tclk-4.1n+50p} -0.10
+ {t0+27*tclk-4.1n} -0.10 {t0+27*tclk-4.1n+50p} -0.05 {t0+28*tclk-4.1n} -0.05 {t0+28*tclk-4.1n+50p} 0
+ {t0+29*tclk-4.1n} 0     {t0+29*tclk-4.1n+50p} 0.05  {t0+30*tclk-4.1n} 0.05  {t0+30*tclk-4.1n+50p} 0.10
+ {t0+31*tclk-4.1n} 0.10  {t0+31*tclk-4.1n+50p} 0.15  {t0+32*tclk-4.1n} 0.15  {t0+32*tclk-4.1n+50p} 0.20
+ {t0+33*tclk-4.1n} 0.20  {t0+33*tclk-4.1n+50p} 0.25  {t0+34*tclk-4.1n} 0.25  {t0+34*tclk-4.1n+50p} 0.30
+ {t0+35*tclk-4.1n} 0.30  {t0+35*tclk-4.1n+50p} 0.35  {t0+36*tclk-4.1n} 0.35  {t0+36*tclk-4.1n+50p} 0.40
+ {t0+37*tclk-4.1n} 0.40  {t0+37*tclk-4.1n+50p} 0.45  {t0+38*tclk-4.1n} 0.45  {t0+38*tclk-4.1n+50p} 0.50
+ {t0+39*tclk-4.1n} 0.50  {t0+39*tclk-4.1n+50p} 0.55  {t0+40*tclk-4.1n} 0.55  {t0+40*tclk-4.1n+50p} 0.60
+ {t0+41*tclk-4.1n} 0.60  {t0+41*tclk-4.1n+50p} 0.65  {t0+42*tclk-4.1n} 0.65  {t0+42*tclk-4.1n+50p} 0.70
+ {t0+43*tclk-4.1n} 0.70  {t0+43*tclk-4.1n+50p} 0.75  {t0+44*tclk-4.1n} 0.75  {t0+44*tclk-4.1n+50p} 0.80)

* summer output stage, about 200 Ohm closed loop
Evp vp_src vcm_src vdiff 0  0.5
Evn vn_src vcm_src vdiff 0 -0.5
Rvp vp_src vinp 200
Rvn vn_src vinn 200

* summer virtual grounds
Vvgp iop 0 {vdd/2}
Vvgn ion 0 {vdd/2}

* ----------------------------------------------------------------------------
* Blocks, wired and loaded as in the core
* ----------------------------------------------------------------------------
Xclk  clk pd clk_comp clk_th clk_dff clk_seq vdd_dig 0 clkbuf
Xatt  vinp vinn attp attn vcm vdd 0 att
Xth   attp attn thp thn clk_th ibth pd vdd_th 0 th
Xgm   thp thn iop ion vcm ibgm pd vdd_gm 0 gm
Xcomp vinp vinn clk_comp q qb vdd_dig 0 comp
Xdff  q clk_dff rstb d db vdd_dig 0 dff

* estimated wire loads
Cw1 vinp     0 5f
Cw2 vinn     0 5f
Cw3 attp     0 3f
Cw4 attn     0 3f
Cw5 thp      0 3f
Cw6 thn      0 3f
Cw7 clk_comp 0 5f
Cw8 clk_th   0 5f
Cw9 clk_dff  0 5f
Cw10 q       0 3f
Cw11 qb      0 3f

* DAC switch gates
Cdac1 d  0 20f
Cdac2 db 0 20f

.control
set num_threads=1
save v(vdd) v(vinp) v(vinn) v(attp) v(attn) v(thp) v(thn) v(clk_comp) v(clk_th) v(clk_dff) v(q) v(d) v(db) i(v1) i(vith) i(vigm) i(vidig) i(vvgp) i(vvgn)
tran 10p 525n

let tclk = 7.8125e-9
let t0 = 1e-9
let vh = 0.5*v(vdd)[0]

* comparator: +1 mV at edge 3, -1 mV at edge 4
let te = t0 + 3*tclk - 1n
meas tran tc3 when v(clk_comp)=$&vh rise=1 from=$&te
meas tran tq3 when v(q)=$&vh rise=1 from=$&te
let te = t0 + 4*tclk - 1n
meas tran tc4 when v(clk_comp)=$&vh rise=1 from=$&te
meas tran tq4 when v(q)=$&vh fall=1 from=$&te
let comp_delay_ns = 1e9*max(tq3 - tc3, tq4 - tc4)
print comp_delay_ns

* flip-flop: d rises at edge 4, falls at edge 5
let te = t0 + 4*tclk - 1n
meas tran tk4 when v(clk_dff)=$&vh rise=1 from=$&te
meas tran td4 when v(d)=$&vh rise=1 from=$&te
meas tran tb4 when v(db)=$&vh fall=1 from=$&te
let te = t0 + 5*tclk - 1n
meas tran tk5 when v(clk_dff)=$&vh rise=1 from=$&te
meas tran td5 when v(d)=$&vh fall=1 from=$&te
meas tran tb5 when v(db)=$&vh rise=1 from=$&te
let dff_clkq_ns = 1e9*max(max(td4 - tk4, tb4 - tk4), max(td5 - tk5, tb5 - tk5))
print dff_clkq_ns

* sampling skew: th opens its top-plate PMOS on clk_th itself
let te = t0 + 3*tclk - 1n
meas tran tt3 when v(clk_th)=$&vh rise=1 from=$&te
let skew_ps = 1e12*abs(tt3 - tc3)
print skew_ps

* th settling after a -0.4 V to +0.4 V step of v at edge 8
let vthd = v(thp) - v(thn)
let te = t0 + 8*tclk - 1n
meas tran tc8 when v(clk_comp)=$&vh rise=1 from=$&te
let tf = t0 + 8*tclk + 3.3n
let ti = t0 + 8*tclk - 0.5n
meas tran vth_end find vthd at=$&tf
meas tran vth_beg find vthd at=$&ti
let err = abs(vthd - vth_end)/abs(vth_end - vth_beg)
meas tran tset when err=0.01 cross=last from=$&tc8 to=$&tf
let th_settle_ns = 1e9*(tset - tc8)
print th_settle_ns

* fast-loop delay: the gm output current crosses half its step after the
* comparator's edge 8
let iod = i(vvgp) - i(vvgn)
meas tran igm_end find iod at=$&tf
meas tran igm_beg find iod at=$&ti
let igm_mid = (igm_end + igm_beg)/2
meas tran tgm when iod=$&igm_mid cross=1 from=$&tc8 to=$&tf
let thgm_delay_ns = 1e9*(tgm - tc8)
let thgm_delay_clk = (tgm - tc8)/tclk
print thgm_delay_ns thgm_delay_clk

* staircase: v, att and th outputs and gm current at the end of each clock-high phase
let npt = 33
let vin = vector(npt)
let vat = vector(npt)
let vth = vector(npt)
let iot = vector(npt)
let vatd = v(attp) - v(attn)
let vind = v(vinp) - v(vinn)
let k = 0
while k < npt
  let ts = t0 + (12 + k)*tclk + 3.3n
  meas tran m1 find vind at=$&ts
  meas tran m2 find vatd at=$&ts
  meas tran m3 find vthd at=$&ts
  meas tran m4 find iod at=$&ts
  let vin[k] = m1
  let vat[k] = m2
  let vth[k] = m3
  let iot[k] = m4
  let k = k + 1
end
let c = 16
let att_ratio = (vat[c+1] - vat[c-1])/(vin[c+1] - vin[c-1])
let th_gain = (vth[c+1] - vth[c-1])/(vat[c+1] - vat[c-1])
let gm_us = 1e6*(iot[c+1] - iot[c-1])/(vth[c+1] - vth[c-1])
let kzero = (iot[c+1] - iot[c-1])/(vin[c+1] - vin[c-1])
let kinc = vector(npt - 1)
let k = 0
while k < npt - 1
  let kinc[k] = (iot[k+1] - iot[k])/(vin[k+1] - vin[k])/kzero - 1
  let k = k + 1
end
let kf_dev_pct = 100*vecmax(abs(kinc))
print att_ratio th_gain gm_us kf_dev_pct

* supply currents while converting (clocks 12 to 42) and in power-down
let ta = t0 + 12*tclk
let tb = t0 + 42*tclk
meas tran ith avg i(vith) from=$&ta to=$&tb
meas tran igm avg i(vigm) from=$&ta to=$&tb
meas tran idig avg i(vidig) from=$&ta to=$&tb
let iocm = i(vvgp) + i(vvgn)
meas tran icm avg iocm from=$&ta to=$&tb
let gm_icm_ua = 1e6*abs(icm)
let th_ua = 1e6*ith
let gm_ua = 1e6*igm
let dig_mw = 1e3*idig*v(vdd)[0]
let ta = t0 + 47*tclk + 50n
let tb = t0 + 47*tclk + 150n
meas tran ipd avg i(v1) from=$&ta to=$&tb
let pd_ua = -1e6*ipd
print th_ua gm_ua dig_mw pd_ua gm_icm_ua
.endc
.end
