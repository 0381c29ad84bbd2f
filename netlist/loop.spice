* ============================================================================
* loop.spice  Loop wiring around the three amplifiers
* ============================================================================

.include coeffs.spice
.include int1.spice
.include int2.spice
.include summer.spice
.include core.spice
.include wires.spice

* Every block of the loop but the OTAs, whose inputs and outputs are ports
* so that a bench can break each loop between amplifier and network.
* rtop, rsense and rref are the reference cell's cascode output, its
* amplifier input and the top of Rref; the macro ties them together. q, qb
* are the core's outputs and d, db the DAC's inputs, tied in the macro.

.subckt loop_net inp inn vref clk clk_seq pd int_rst
+ g1p g1n x1p x1n g2p g2n x2p x2n g3p g3n vp vn
+ vcm ib0 ib1 ib2 rtop rsense rref q qb d db vdd vss

* ----------------------------------------------------------------------------
* Bias, reference and controls
* ----------------------------------------------------------------------------

XBIAS pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss bias
XREF vref ib3 pd int_rst vbp vbpc vbn vbnc rtop rsense vdd vss dac_ref

* DAC reference resistor, rin/4: four strings of rin's units, since the
* reference master runs at four times the DAC's current
XRREF1 rref rref_1 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF2 rref_1 vss vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF3 rref rref_2 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF4 rref_2 vss vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF5 rref rref_3 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF6 rref_3 vss vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF7 rref rref_4 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF8 rref_4 vss vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRSTB int_rst int_rstb vdd vss inv
XPDB pd pdb vdd vss inv

* ----------------------------------------------------------------------------
* Loop filter networks
* ----------------------------------------------------------------------------

XINT1 inp inn x2p x2n g1p g1n x1p x1n int_rst int_rstb vdd vss int1_net
XINT2 x1p x1n x2p x2n g2p g2n int_rst int_rstb vdd vss int2_net
XSUM x1p x1n x2p x2n inp inn g3p g3n vp vn vss summer_net

* ----------------------------------------------------------------------------
* Fast-loop core and DAC
* ----------------------------------------------------------------------------

* gm into the summer uncrossed: the fast loop adds +0.33 of the held v (kf = -0.33);
* d high steers the DAC current into g1n, which pulls x1 negative
XCORE vp vn g3p g3n q qb clk clk_seq pd ib4 ib5 vcm pdb vdd vss core
XDAC d db g1n g1p vbp vbpc vbn vbnc vdd vss dac

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

XWIRES x1p x1n x2p x2n vp vn g1p g1n g3p g3n d db vss wires

.ends loop_net
