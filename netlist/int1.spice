* ============================================================================
* int1.spice  First active-RC integrator with resonator input
* ============================================================================

.subckt int1 inp inn x2p x2n g1p g1n x1p x1n vcm ib pd rst rstb vdd vss

* input resistors, matched to the DAC reference resistor
XRINP inp g1p vss sky130_fd_pr__res_high_po_0p69 l={rin_l} mult=1
XRINN inn g1n vss sky130_fd_pr__res_high_po_0p69 l={rin_l} mult=1

* resonator, crossed for negative feedback
XRG1P x2n g1p vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N x2p g1n vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1

* integrating capacitors, top plate on the output
XC1P x1n g1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l} mf=1
XC1N x1p g1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l} mf=1

* reset switches
XSWP x1n g1p rst rstb vdd vss rstsw
XSWN x1p g1n rst rstb vdd vss rstsw

XAMP g1p g1n x1p x1n vcm ib pd vdd vss ota_int1

.ends int1
