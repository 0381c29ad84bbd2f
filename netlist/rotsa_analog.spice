* ============================================================================
* rotsa_analog.spice  Rotsa modulator without its sequencer
* ============================================================================

.include coeffs.spice
.include int1.spice
.include int2.spice
.include summer.spice
.include core.spice

.subckt rotsa_analog inp inn vref clk pd int_rst bs vdd vss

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
XCORE vp vn g3p g3n bs db clk pd ib4 ib5 vcm pdb vdd vss core
XDAC bs db g1n g1p vbp vbpc vbn vbnc vdd vss dac

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1P x1p vss 8f
CW1N x1n vss 8f
CW2P x2p vss 8f
CW2N x2n vss 8f
CWVP vp vss 6f
CWVN vn vss 6f
CWG1P g1p vss 5f
CWG1N g1n vss 5f
CWG3P g3p vss 5f
CWG3N g3n vss 5f
CWBS bs vss 10f
CWDB db vss 10f

.ends rotsa_analog
