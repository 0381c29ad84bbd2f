Summer settling: attempt 2
==========================

1. What was tried
-----------------

The folded cascode's top sources and PMOS cascodes were doubled in width
with a low-density PMOS cascode bias for swing, the input pair widened to
W 52 and the CMFB pair made unequal for tail margin, and the NMOS cascodes
narrowed to W 16 for less output capacitance (``doc/design_notes.rst``,
7.13 and 7.14).

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml stab --corner C --samples 0`` at commit
7b3da20: 3.03 / 3.45 / 2.91 ns with at most 0.25% overshoot at tt /
ss_cold / ff_hot. At the crossed corners (``signoff sim
crossed/crossed.toml stab``) ff_hot_low_supply (2.92 ns) and ff_cold
(2.93 ns) met, and ss_hot (4.01 ns), ss_rc_low (3.03 ns, 5.98% overshoot)
and ff_rc_high (6.33 ns) did not. After the track-and-hold's third attempt
and the reference's power-down keepers were merged, the clean-clone run of
commit bb309d8 read 3.23 / 3.79 / 3.09 ns, so ss_cold is missed by 0.29 ns.
