* ============================================================================
* rotsa_analog.spice  Rotsa modulator without its sequencer
* ============================================================================

.include loop.spice

.subckt rotsa_analog inp inn vref clk clk_seq pd int_rst bs vdd vss

XLOOP inp inn vref clk clk_seq pd int_rst
+ g1p g1n x1p x1n g2p g2n x2p x2n g3p g3n vp vn
+ vcm ib0 ib1 ib2 vr vr vr bs db bs db vdd vss loop_net

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------

XAMP1 g1p g1n x1p x1n vcm ib0 pd vdd vss ota_int1
XAMP2 g2p g2n x2p x2n vcm ib1 pd vdd vss ota_int2
XAMP3 g3p g3n vp vn vcm ib2 pd vdd vss ota_sum

.ends rotsa_analog
