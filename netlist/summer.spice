* ============================================================================
* summer.spice  Summing amplifier with k0 differentiator
* ============================================================================

.subckt summer x1p x1n x2p x2n inp inn g3p g3n vp vn vcm ib pd vdd vss

* feed-forward resistors a1, a2 and a0
XRA1P x1p g3p vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N x1n g3n vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA2P x2p g3p vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N x2n g3n vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA0P inp g3p vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N inn g3n vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1

* k0: x1 differentiated into the virtual ground
XCK0P x1p g3p sky130_fd_pr__cap_mim_m3_1 w={ck0_w} l={ck0_l} mf=1
XCK0N x1n g3n sky130_fd_pr__cap_mim_m3_1 w={ck0_w} l={ck0_l} mf=1

* feedback resistors, crossed
XRFP vn g3p vss sky130_fd_pr__res_high_po_0p35 l={rf_l} mult=1
XRFN vp g3n vss sky130_fd_pr__res_high_po_0p35 l={rf_l} mult=1

XAMP g3p g3n vp vn vcm ib pd vdd vss ota_sum

.ends summer
