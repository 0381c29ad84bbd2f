* ============================================================================
* rotsa_analog.spice  Rotsa modulator without its sequencer
* ============================================================================

.include coeffs.spice
.include int1.spice
.include int2.spice
.include summer.spice
.include core.spice
.include wires.spice

.subckt rotsa_analog inp inn vref clk clk_seq pd int_rst bs vdd vss

* ----------------------------------------------------------------------------
* Bias, reference and controls
* ----------------------------------------------------------------------------

XBIAS pd ib0 ib1 ib2 ib3 ib4 ib5 vcm vdd vss bias
XREF vref ib3 pd vbp vbpc vbn vbnc vr vr vdd vss dac_ref

* DAC reference resistor, the same width and units as rin
XRREF1 vr rref_1 vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRREF2 rref_1 vss vss sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1
XRSTB int_rst int_rstb vdd vss inv
XPDB pd pdb vdd vss inv

* ----------------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------------

XINT1 inp inn x2p x2n g1p g1n x1p x1n vcm ib0 pd int_rst int_rstb vdd vss int1
XINT2 x1p x1n x2p x2n vcm ib1 pd int_rst int_rstb vdd vss int2
XSUM x1p x1n x2p x2n inp inn g3p g3n vp vn vcm ib2 pd vdd vss summer

* ----------------------------------------------------------------------------
* Fast-loop core and DAC
* ----------------------------------------------------------------------------

* gm into the summer uncrossed: the fast loop adds +0.21 of the held v (kf = -0.21);
* bs high steers the DAC current into g1n, which pulls x1 negative
XCORE vp vn g3p g3n bs db clk clk_seq pd ib4 ib5 vcm pdb vdd vss core
XDAC bs db g1n g1p vbp vbpc vbn vbnc vdd vss dac

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

XWIRES x1p x1n x2p x2n vp vn g1p g1n g3p g3n bs db vss wires

.ends rotsa_analog
