* ============================================================================
* sources.inc  Supply, clock, reference and control sources of the loop benches
* ============================================================================
* The including deck defines vinp0, vinn0 (driver voltages), pd0 and rst0,
* and places the macro between these nets and its own loads.

.param tper  = 7.8125n
.param vcmi  = {vdd/2 - 0.05}
.param vrefv = 0.5

* supply: the SoC's decoupled rails reach the macro's pins through the
* package and grid, 1 nH and 0.5 Ohm a rail. The macro's vss is node 0, so
* every node of the macro keeps its ground, and the SoC's ground (soc)
* moves against it; every source from outside the macro is referenced to
* soc. Grounding the macro's own vss this way keeps the circuit matrix as
* sparse as with an ideal supply (doc/cpu_time.rst, 13).
V1   vdd_soc soc     {vdd}
LVDD vdd_soc vdd_pkg 1n
RVDD vdd_pkg vdd     0.5
LVSS 0       vss_pkg 1n
RVSS vss_pkg soc     0.5

* clock through 50 Ohm, 100 ps edges, 50% duty
VCLK clk0 soc pulse(0 {vdd} 0 100p 100p {tper/2 - 100p} {tper})
RCLK clk0 clk 50

* reference through 1 kOhm
VREF vref0 soc {vrefv}
RREF vref0 vref 1k

* input driver, 50 Ohm each side
RDP vinp0 inp 50
RDN vinn0 inn 50

* controls through 50 Ohm
RPD pd0 pd 50
RRST rst0 int_rst 50
