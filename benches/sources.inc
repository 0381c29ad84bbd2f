* ============================================================================
* sources.inc  Supply, clock, reference and control sources of the loop benches
* ============================================================================
* The including deck defines vinp0, vinn0 (driver voltages), pd0 and rst0,
* and places the macro between these nets and its own loads.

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
