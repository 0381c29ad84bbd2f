* ============================================================================
* summer.spice  Summing amplifier with k0 differentiator
* ============================================================================

.subckt summer_net x1p x1n x2p x2n inp inn g3p g3n vp vn vss

* feed-forward a1
XRA1P1 x1p a1p_1 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1P2 a1p_1 a1p_2 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1P3 a1p_2 g3p vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N1 x1n a1n_1 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N2 a1n_1 a1n_2 vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1
XRA1N3 a1n_2 g3n vss sky130_fd_pr__res_high_po_0p35 l={ra1_l} mult=1

* feed-forward a2
XRA2P1 x2p a2p_1 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2P2 a2p_1 a2p_2 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2P3 a2p_2 g3p vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N1 x2n a2n_1 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N2 a2n_1 a2n_2 vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1
XRA2N3 a2n_2 g3n vss sky130_fd_pr__res_high_po_0p35 l={ra2_l} mult=1

* input feed-forward a0
XRA0P1 inp a0p_1 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P2 a0p_1 a0p_2 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P3 a0p_2 a0p_3 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P4 a0p_3 a0p_4 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P5 a0p_4 a0p_5 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P6 a0p_5 a0p_6 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P7 a0p_6 a0p_7 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P8 a0p_7 a0p_8 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P9 a0p_8 a0p_9 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P10 a0p_9 a0p_10 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P11 a0p_10 a0p_11 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P12 a0p_11 a0p_12 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P13 a0p_12 a0p_13 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P14 a0p_13 a0p_14 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P15 a0p_14 a0p_15 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P16 a0p_15 a0p_16 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P17 a0p_16 a0p_17 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P18 a0p_17 a0p_18 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P19 a0p_18 a0p_19 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P20 a0p_19 a0p_20 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P21 a0p_20 a0p_21 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P22 a0p_21 a0p_22 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P23 a0p_22 a0p_23 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P24 a0p_23 a0p_24 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P25 a0p_24 a0p_25 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P26 a0p_25 a0p_26 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0P27 a0p_26 g3p vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N1 inn a0n_1 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N2 a0n_1 a0n_2 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N3 a0n_2 a0n_3 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N4 a0n_3 a0n_4 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N5 a0n_4 a0n_5 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N6 a0n_5 a0n_6 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N7 a0n_6 a0n_7 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N8 a0n_7 a0n_8 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N9 a0n_8 a0n_9 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N10 a0n_9 a0n_10 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N11 a0n_10 a0n_11 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N12 a0n_11 a0n_12 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N13 a0n_12 a0n_13 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N14 a0n_13 a0n_14 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N15 a0n_14 a0n_15 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N16 a0n_15 a0n_16 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N17 a0n_16 a0n_17 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N18 a0n_17 a0n_18 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N19 a0n_18 a0n_19 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N20 a0n_19 a0n_20 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N21 a0n_20 a0n_21 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N22 a0n_21 a0n_22 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N23 a0n_22 a0n_23 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N24 a0n_23 a0n_24 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N25 a0n_24 a0n_25 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N26 a0n_25 a0n_26 vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1
XRA0N27 a0n_26 g3n vss sky130_fd_pr__res_high_po_0p35 l={ra0_l} mult=1

* k0: x1 differentiated into the virtual ground
XCK0P x1p g3p sky130_fd_pr__cap_mim_m3_1 w={ck0_w} l={ck0_l} mult=1
XCK0N x1n g3n sky130_fd_pr__cap_mim_m3_1 w={ck0_w} l={ck0_l} mult=1

* feedback resistors, crossed
XRFP vn g3p vss sky130_fd_pr__res_high_po_0p35 l={rf_l} mult=1
XRFN vp g3n vss sky130_fd_pr__res_high_po_0p35 l={rf_l} mult=1

* 60 fF across each rf sets the feedback factor at crossover against the
* 0.5 pF that ck0 and the input pair put on the virtual ground; 25 fF left
* 47 degrees of margin at ff_hot
XCFP vn g3p sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 mult=1
XCFN vp g3n sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 mult=1

.ends summer_net

.subckt summer x1p x1n x2p x2n inp inn g3p g3n vp vn vcm ib pd vdd vss
XNET x1p x1n x2p x2n inp inn g3p g3n vp vn vss summer_net
XAMP g3p g3n vp vn vcm ib pd vdd vss ota_sum
.ends summer
