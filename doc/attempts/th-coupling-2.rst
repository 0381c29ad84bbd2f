Track-and-hold coupling: attempt 2
==================================

1. What was tried
-----------------

On top of attempt 1, the slave switches were widened from W 3 to W 8 to
settle the held output within the track phase at ss_cold.

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml blocks --corner C --samples 0`` on the
core of attempt 1 with the wider switches (merged extraction). The memory
at ss_cold halved, from 5.4% to 2.9%, but th's gain rose by 16%, the
sampling skew between th and the comparator rose to 42 ps, and the
comparator-offset staircase of the blocks bench became non-monotonic at
tt, so the blocks bench, which the model bench relies on, failed there.
The change was reverted and the design of attempt 1 kept.
