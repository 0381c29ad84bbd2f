* ============================================================================
* summer.spice  Summing amplifier with k0 differentiator
* ============================================================================

* One feedback resistor Rf, its units in series as netlist/coeffs.spice lays
* them out. benches/core.sp measures it for kf.
.subckt summer_rf a b sub
XR1 a m   sub sky130_fd_pr__res_high_po_0p35 l={rf_l} mult=1
XR2 m b   sub sky130_fd_pr__res_high_po_0p35 l={rf_l} mult=1
.ends summer_rf

.subckt summer_net x1p x1n x2p x2n inp inn g3p g3n vp vn vss

* feed-forward a1
XRA1P1 x1p a1p_1 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1P2 a1p_1 a1p_2 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1P3 a1p_2 a1p_3 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1P4 a1p_3 g3p vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N1 x1n a1n_1 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N2 a1n_1 a1n_2 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N3 a1n_2 a1n_3 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N4 a1n_3 g3n vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1

* feed-forward a2
XRA2P1 x2p a2p_1 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2P2 a2p_1 a2p_2 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2P3 a2p_2 a2p_3 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2P4 a2p_3 a2p_4 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2P5 a2p_4 g3p vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N1 x2n a2n_1 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N2 a2n_1 a2n_2 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N3 a2n_2 a2n_3 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N4 a2n_3 a2n_4 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N5 a2n_4 g3n vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1

* input feed-forward a0
XRA0P1 inp a0p_1 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P2 a0p_1 a0p_2 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P3 a0p_2 a0p_3 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P4 a0p_3 a0p_4 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P5 a0p_4 a0p_5 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P6 a0p_5 a0p_6 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P7 a0p_6 a0p_7 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P8 a0p_7 a0p_8 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P9 a0p_8 g3p vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N1 inn a0n_1 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N2 a0n_1 a0n_2 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N3 a0n_2 a0n_3 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N4 a0n_3 a0n_4 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N5 a0n_4 a0n_5 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N6 a0n_5 a0n_6 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N7 a0n_6 a0n_7 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N8 a0n_7 a0n_8 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N9 a0n_8 g3n vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1

* k0: x1 differentiated into the virtual ground
XCK0P x1p g3p sky130_fd_pr__cap_mim_m3_1 w={ck0_w} l={ck0_l} mult=1
XCK0N x1n g3n sky130_fd_pr__cap_mim_m3_1 w={ck0_w} l={ck0_l} mult=1

* feedback resistors, crossed
XRFP vn g3p vss summer_rf
XRFN vp g3n vss summer_rf

* About 8.5 fF across each rf. Each virtual ground carries about 190 fF
* (ck0, the drawn gm with its port wiring, the ota_sum input pair), so this
* sets a high-frequency feedback factor near 0.04 and, with ota_sum's
* crossover, the summer's damping. 1.8 um overshoots by about 1.2% and puts
* the ring on the 1% band; 2.0 um settles slower at ss_cold. Rf Cf is
* 0.69 ns at tt.
XCFP vn g3p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 mult=1
XCFN vp g3n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 mult=1

.ends summer_net
