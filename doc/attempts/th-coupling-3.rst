Track-and-hold coupling: attempt 3
==================================

1. What was tried
-----------------

The schematic core alone gives 0.81% memory and -0.32% held-output error
at ss_cold against 5.41% and -3.53% for the extracted core of attempt 1,
so the cause was sought in the extraction. A study deck ran
``benches/blocks/fastloop.sp`` through the blocks bench's own measurement
with single capacitors of the merged extraction removed or devices
changed, then the layout was changed where it paid. The held outputs thp
and thn ran side by side in the core's bus and gm's gate channel with
14.2 fF between them, which adds about 28 fF to the slave's differential
load, and the slave NMOS has almost no overdrive at the 0.93 V output
common mode at 1.62 V and -40 C. rstb now runs in the bus between thp and
thn (8.3 fF left), gm's inputs and th's input tracks got empty tracks
beside them, the slave PMOS, driven by th's own clkb, went from W 3 to
W 6, and RL from L 4 to L 3.9 to take back the gain that its charge
injection adds to kf.

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml blocks --corner C --samples 0`` at commit
f09c51b (merged extraction). The steps at ss_cold are listed below; A, B
and E edited the merged extraction in the study deck, the others are
layouts.

==========================================  ================  ===========
Step                                        hold_feedthrough  hold_memory
==========================================  ================  ===========
Attempt 1 (commit a5bdcfe)                  -3.53%            5.41%
A. thp-thn capacitance removed              -2.65%            3.03%
B. A with the slave PMOS at W 6             -2.85%            2.13%
C. Bus reordered, gm inputs spaced          -3.11%            4.32%
E. C, shunt switches W 4, slave PMOS W 6    -2.59%            2.63%
F. C with a track beside th's inputs        -2.89%            4.31%
G. F with the slave PMOS at W 6             -2.63%            2.54%
H. G with RL at L 3.9 (kept)                -2.63%            2.51%
==========================================  ================  ===========

At tt and ff_hot the kept design reads -1.30% and -0.89% (memory 0.47% and
0.21%). The rest at ss_cold is about -1.25% of memory and -1.3% of
coupling into the master while it holds: its top plates float in the
clock-high phase and the attenuator's outputs reach them through 0.5 fF to
2.9 fF, while the slave, whose clock falls 0.3 ns after the source clock at
ss_cold, still tracks. The target, under 2% at every corner, is still
missed at ss_cold, best figure -2.63%. Shielding the master's input tracks
on both sides, clamping the master's bottom plates to vcm while it holds,
or a bootstrapped slave switch are the next steps.
