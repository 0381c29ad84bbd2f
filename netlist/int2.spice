* ============================================================================
* int2.spice  Second active-RC integrator
* ============================================================================

.subckt int2_net x1p x1n x2p x2n g2p g2n rst rstb vdd vss

* input resistors
XR2P1 x1p r2p_1 vss sky130_fd_pr__res_high_po_1p41 l={r2_l} mult=1
XR2P2 r2p_1 g2p vss sky130_fd_pr__res_high_po_1p41 l={r2_l} mult=1
XR2N1 x1n r2n_1 vss sky130_fd_pr__res_high_po_1p41 l={r2_l} mult=1
XR2N2 r2n_1 g2n vss sky130_fd_pr__res_high_po_1p41 l={r2_l} mult=1

* integrating capacitors, top plate on the output
XC2P x2n g2p sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l} mult=1
XC2N x2p g2n sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l} mult=1

* reset switches
XSWP x2n g2p rst rstb vdd vss rstsw
XSWN x2p g2n rst rstb vdd vss rstsw

.ends int2_net
