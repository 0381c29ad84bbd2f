=======================
Rotsa bench run times
=======================

1. Per-bench times
==================

The table below lists the time of each ngspice run of one whole
``signoff run signoff/rotsa.toml`` on the 8-core CI machine, with eight runs
in parallel and one thread each, so each time is close to the CPU time of its
run. The times were read from the run folders of that sign-off run (from the
deck's start to the last line of its log). The loop benches simulate the
whole modulator on the schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Clocks a run
     - Seconds a run
     - CPU minutes
   * - dc
     - 3 corners and 10 mismatch samples
     - 1168
     - 210 to 258
     - 50
   * - conv
     - 3
     - 592
     - 167 to 185
     - 9
   * - wake
     - 3
     - 667
     - 169 to 200
     - 9.3
   * - pd
     - 1 (ff_hot)
     - 120, then 5 us
     - 93
     - 1.6
   * - stab
     - 3
     - AC only
     - 13 to 31
     - 1.3
   * - start
     - 3
     - 1.6 us
     - under 15
     - under 1

A 600-clock transient of the whole loop takes about 2 minutes (the dc bench
runs 1168 clocks in 210 s to 258 s), inside the 3-minute budget. The whole
sign-off run took 11 minutes of wall time, 620 s of it in the spec check.
The conv bench also sweeps two OTAs for their linear swing in the same
transient, which makes it slower per clock than dc.
