Summer settling: attempt 1
==========================

1. What was tried
-----------------

The two-stage Miller ota_sum rang against the 190 fF on each virtual
ground (16% overshoot, 12.2 ns to 17.2 ns to settle to 1%). It was
replaced by a single folded-cascode stage compensated by its load (lvt
input pair W 40, 1 mA tail), and the capacitor across Rf went from 14 fF to
8.5 fF.

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml stab --corner C --samples 0`` at commit
60d6523 (drawn core extracted, other blocks schematic): 2.87 / 3.34 /
2.88 ns with at most 0.36% overshoot at tt / ss_cold / ff_hot, against
3.5 ns and 5%. At the crossed corners it took 4.79 ns (ss_hot), 4.19 ns
(ff_hot_low_supply), 6.16 ns (ff_rc_high) and 3.46 ns with 5.76% overshoot
(ss_rc_low), and 2.45 ns at ff_cold. Its linear swing (0.95 V at ss_cold)
and tail margin (0.088 V) fell short, which attempt 2 took up.
