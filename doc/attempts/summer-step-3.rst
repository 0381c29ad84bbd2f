Summer settling: attempt 3
==========================

1. What was tried
-----------------

On the design of attempt 2, four changes aimed at the spread of the
summer's damping over the crossed corners were tried one at a time, each
with the stab bench at ss_cold and at the crossed corner it aimed at: a
larger Cf (a 2.02 um MIM square), extra MIM load capacitance on the
outputs, cascodes of L 0.25, and 20% more tail current.

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml stab`` and ``signoff sim
crossed/crossed.toml stab`` on each variant of commit 7b3da20's ota_sum.
The larger Cf met ss_rc_low but took ss_cold to 4.24 ns. The load
capacitance narrowed the damping's spread by 6%. L 0.25 cascodes removed
the device corner's effect on the damping (zeta 0.63 at ss against 0.66 at
ff) but cut ss_rc_low's phase margin to 54 degrees and the ff_hot swing to
0.94 V. 20% more tail current raised the damping and took ss_cold to
3.53 ns. None was kept; the best figures stand as in attempt 2.
