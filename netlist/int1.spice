* ============================================================================
* int1.spice  First active-RC integrator with resonator input
* ============================================================================

.subckt int1_net inp inn x2p x2n g1p g1n x1p x1n rst rstb vdd vss

* input resistors, two units each, matched to the DAC reference resistor
XRINP1 inp inp_1 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRINP2 inp_1 g1p vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRINN1 inn inn_1 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRINN2 inn_1 g1n vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1

* resonator, crossed for negative feedback
XRG1P1 x2n g1p_1 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P2 g1p_1 g1p_2 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P3 g1p_2 g1p_3 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P4 g1p_3 g1p_4 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P5 g1p_4 g1p_5 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P6 g1p_5 g1p_6 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P7 g1p_6 g1p_7 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1P8 g1p_7 g1p vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N1 x2p g1n_1 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N2 g1n_1 g1n_2 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N3 g1n_2 g1n_3 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N4 g1n_3 g1n_4 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N5 g1n_4 g1n_5 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N6 g1n_5 g1n_6 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N7 g1n_6 g1n_7 vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1
XRG1N8 g1n_7 g1n vss sky130_fd_pr__res_high_po_0p35 l={rg1_l} mult=1

* integrating capacitors, top plate on the output
XC1P x1n g1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l} mult=1
XC1N x1p g1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l} mult=1

* reset switches
XSWP x1n g1p rst rstb vdd vss rstsw
XSWN x1p g1n rst rstb vdd vss rstsw

.ends int1_net
