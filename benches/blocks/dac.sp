* dac.sp  DAC differential current at both codes

* ============================================================================
* DAC with its reference, as in loop_net
* ============================================================================
* The outputs are held at the driver's common mode, vdd/2 - 50 mV, where the
* first integrator's virtual grounds sit within a few mV (stab bench,
* vin_cm_int1_v). i(vg1p) and i(vg1n) are the currents that the DAC drives
* into g1p and g1n.

.include ../../netlist/coeffs.spice

.param vg1cm = {vdd/2 - 0.05}

V1     vdd      0       {vdd}
Vpd    pd       0       0
XBIAS  pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd 0 bias
XD0    ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD1    ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD2    ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08
XD4    ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XD5    ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

Vref   vref0    0       0.5
Rvref  vref0    vref    1k
XREF   vref ib3 pd 0 vbp vbpc vbn vbnc vr vr vdd 0 dac_ref
XRREF1 vr rref_1 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF2 rref_1 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF3 vr rref_2 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF4 rref_2 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF5 vr rref_3 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF6 rref_3 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF7 vr rref_4 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF8 rref_4 0 0 sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XDAC   d db g1n g1p vbp vbpc vbn vbnc vdd 0 dac

Vd     d0       0       {vdd}
Rd     d0       d       50
Vdb    db0      0       0
Rdb    db0      db      50
Vg1p   g1p      0       {vg1cm}
Vg1n   g1n      0       {vg1cm}

.control
set num_threads=1
op
let vsupply = v(vdd)
let dac_high_a = i(vg1p) - i(vg1n)
let dac_cm_high_a = (i(vg1p) + i(vg1n))/2
echo "dac_high_a = $&dac_high_a"
echo "dac_cm_high_a = $&dac_cm_high_a"

alter vd dc = 0
alter vdb dc = $&vsupply
op
let dac_low_a = i(vg1p) - i(vg1n)
let dac_cm_low_a = (i(vg1p) + i(vg1n))/2
echo "dac_low_a = $&dac_low_a"
echo "dac_cm_low_a = $&dac_cm_low_a"
.endc
.end
