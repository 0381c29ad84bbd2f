* ============================================================================
* rig.inc  Sources around rotsa_analog shared by the loop benches
* ============================================================================
* The including deck defines vinp0, vinn0 (driver voltages), pd0 and rst0.

.include ../netlist/rotsa_analog.spice

.param tper  = 7.8125n
.param vcmi  = {vdd/2 - 0.05}
.param vrefv = 0.5

* supply
V1 vdd 0 {vdd}

* clock through 50 Ohm, 100 ps edges, 50% duty
VCLK clk0 0 pulse(0 {vdd} 0 100p 100p {tper/2 - 100p} {tper})
RCLK clk0 clk 50

* reference through 1 kOhm
VREF vref0 0 {vrefv}
RREF vref0 vref 1k

* input driver, 50 Ohm each side
RDP vinp0 inp 50
RDN vinn0 inn 50

* controls through 50 Ohm
RPD pd0 pd 50
RRST rst0 int_rst 50

XDUT inp inn vref clk clk_seq pd int_rst bs vdd 0 rotsa_analog

* next-stage load on the bitstream, and the sequencer's clock pins on the
* gated clock
CBS bs 0 10f
CSEQ clk_seq 0 20f
