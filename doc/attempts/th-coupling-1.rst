Track-and-hold coupling: attempt 1
==================================

1. What was tried
-----------------

The drawn track-and-hold's 5 fF slave capacitors sat beside the master's
input switches, and its input and output port tracks ran side by side to
the port edge, so 19% to 28% of the next input reached the held output
(blocks bench, hold_feedthrough). The slave capacitors were raised to
40 fF (MIM 4.3 x 4.3 um) and moved with their switches to the port edge,
a vss track was run between th's input and output ports and on under the
core's bus between th's taps, the clock inverter was moved away from the
held outputs, and RD went from L 13 to L 10.6 to bring th's gain, and so
kf, back to its design value (``xschem/th.sch``, ``layout/core.tcl``).

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml blocks --corner C --samples 0`` at commit
d4e43ed (merged extraction of the drawn core, other blocks schematic).
Every coupling of a held node to a tracking net is now under 0.15 fF in the
extraction.

=======  ==================  =====================  ===========
Corner   hold_feedthrough    Before (commit bc39fd1)  hold_memory
=======  ==================  =====================  ===========
tt       -0.95%              +23.5%                 0.70%
ss_cold  -3.5%               +19.2%                 5.41%
ff_hot   -0.55%              +28.1%                 0.22%
=======  ==================  =====================  ===========

The figure compares the second clock of a level with the first, so th's
memory falls into it. At ss_cold the slave transmission gate has little
overdrive at the output common mode (about 0.93 V at 1.62 V), the held
output still moves in the last nanosecond of the track phase, and the
memory of 5.4% gives the -3.5%. The target, under 2% at every corner, is
met at tt and ff_hot and missed at ss_cold.
