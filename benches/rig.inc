* ============================================================================
* rig.inc  Sources around rotsa_analog shared by the loop benches
* ============================================================================
* The including deck defines vinp0, vinn0 (driver voltages), pd0 and rst0.
* The sources are in sources.inc, which the replay of settings/ shares.

.include ../netlist/rotsa_analog.spice
.include sources.inc

XDUT inp inn vref clk clk_seq pd int_rst bs vdd 0 rotsa_analog

* next-stage load on the bitstream, and the sequencer's clock pins on the
* gated clock
CBS bs 0 10f
CSEQ clk_seq 0 20f
