* passives.sp  Integrator resistors and capacitors at the corner

* ============================================================================
* Both integrator networks, every port held
* ============================================================================
* Each element is read as the current that one driven port sends into a
* held virtual ground. The reset switches are off and stay in place, so
* C1 and C2 include their off capacitance.

.include ../../netlist/coeffs.spice
.include ../../netlist/int1.spice
.include ../../netlist/int2.spice

V1     vdd   0  {vdd}
Vrst   rst   0  0
Vrstb  rstb  0  {vdd}

* first integrator: Rin inp to g1p, Rg1 x2p to g1n, C1 x1n to g1p
XINT1  inp inn a2p a2n g1p g1n a1p a1n rst rstb vdd 0 int1_net
Vinp   inp   0  dc {vdd/2 - 0.05} ac 0
Vinn   inn   0  dc {vdd/2 - 0.05}
Va2p   a2p   0  dc {vdd/2} ac 0
Va2n   a2n   0  dc {vdd/2}
Va1p   a1p   0  dc {vdd/2}
Va1n   a1n   0  dc {vdd/2} ac 0
Vg1p   g1p   0  dc {vdd/2 - 0.05}
Vg1n   g1n   0  dc {vdd/2 - 0.05}

* second integrator: R2 x1p to g2p, C2 x2n to g2p
XINT2  b1p b1n b2p b2n g2p g2n rst rstb vdd 0 int2_net
Vb1p   b1p   0  dc {vdd/2} ac 0
Vb1n   b1n   0  dc {vdd/2}
Vb2p   b2p   0  dc {vdd/2}
Vb2n   b2n   0  dc {vdd/2} ac 0
Vg2p   g2p   0  dc {vdd/2}
Vg2n   g2n   0  dc {vdd/2}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Resistors at 1 kHz
* ----------------------------------------------------------------------------
alter vinp acmag=1
alter va2p acmag=1
alter vb1p acmag=1
ac lin 1 1k 1k
let rin_ohm = 1/real(i(vg1p))
let rg1_ohm = 1/real(i(vg1n))
let r2_ohm  = 1/real(i(vg2p))
echo "rin_ohm = $&rin_ohm"
echo "rg1_ohm = $&rg1_ohm"
echo "r2_ohm = $&r2_ohm"
alter vinp acmag=0
alter va2p acmag=0
alter vb1p acmag=0

* ----------------------------------------------------------------------------
* Capacitors at 1 MHz
* ----------------------------------------------------------------------------
alter va1n acmag=1
alter vb2n acmag=1
ac lin 1 1meg 1meg
let c1_f = imag(i(vg1p))/(2*pi*1e6)
let c2_f = imag(i(vg2p))/(2*pi*1e6)
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
.endc
.end
