=======================================
Rotsa simulator settings and CPU time
=======================================

1. Settings
===========

Every transient bench keeps ngspice's default settings: a step limit equal
to the 250 ps print step of its ``tran`` line, reltol 1e-3 and the Sparse
solver. Two faster settings were measured against a tight reference run of
the dc bench at every corner and mismatch sample, and each moved a tracking
figure by more than one bit of its window at some run, so neither was
applied. The default settings fail the same test at sample 9, where the
reference reads err_pct_fs 2.764% FS against 2.213% FS, and the reference
also puts sample 6 over the 2% limit of tracking_mismatch (2.089% FS against
1.915% FS). The 150-minute budget of ``make test`` does not close by
simulator settings (section 6).

The settings were chosen on the decks of commit b740ed1 (the first cut), so
every figure below belongs to that circuit. Later commits change the
transconductor, the summer and the coefficients, which changes the
bitstream but not the numerical method.

2. Machine and method
=====================

Every run was made on one machine of the CI class: an 8-core Intel Xeon
Processor at 2.00 GHz (one thread per core), with ngspice-45 built with KLU.
Each ngspice run had one thread, at most three runs of this study ran at
once, and other jobs shared the remaining cores. CPU time is the user plus
system time of the whole ngspice process (parsing included) from
``/usr/bin/time``, because wall time and ngspice's own "Total analysis time"
grow with the load of the machine.

The decks are the run folders of ``signoff sim signoff/rotsa.toml BENCH``
at b740ed1 (``run.sp`` and ``cells.spice``), run with ``ngspice -b run.sp``
in the same start-up file that signoff writes (``set ngbehavior=hsa``,
``set numdgt=10`` and the rest). Only the step limit of the ``tran`` line and
one added ``.options`` line differ between the settings of a study. A run
without that start-up file evaluates the kit's parameters differently and
gives a different operating point, so runs without it are not compared
with the sign-off's figures.

The settings that were compared are listed below. The step limit is the
fourth argument of ``tran``. Without it ngspice takes the 250 ps print step
as its limit.

=================  ==========  ========================
Name               Step limit  Options
=================  ==========  ========================
default            250 ps      none (reltol 1e-3, Sparse)
reference          125 ps      reltol=1e-4
reference, KLU     125 ps      reltol=1e-4 klu
A                  1 ns        klu
B                  1 ns        reltol=3e-3 klu
=================  ==========  ========================

3. Ranking on a short run
=========================

The dc deck at tt was cut to its first 1.5 us (192 clocks, int_rst released
at clock 16) and run once for each single change and for one combination.
These runs were made before the sign-off start-up file was in place, so
they rank the settings by CPU time and say nothing about the figures. The
last column gives the mean of v(bs) from 0.5 us to 1.5 us, which shows
whether the bitstream still matches that of the default settings (one bit
in those 128 clocks moves it by 14 mV).

The short runs gave the following CPU times.

======================================  ==========  =======  ======  ==============
Setting                                 Step limit  CPU (s)  Points  Mean v(bs) (V)
======================================  ==========  =======  ======  ==============
default                                 250 ps      63.6     11762   1.3377
reltol 1e-4                             125 ps      141.8    25134   1.3512
step limit                              500 ps      48.6     9579    1.3377
step limit                              1 ns        53.9     8824    1.3377
step limit                              2 ns        51.9     8609    1.3377
reltol 3e-3                             250 ps      57.0     10060   1.3508
reltol 1e-2                             250 ps      56.9     9195    1.3378
abstol 1e-10, vntol 1e-5, chgtol 1e-13  250 ps      54.6     9599    1.3514
KLU                                     250 ps      65.6     11773   1.3512
method gear                             250 ps      77.5     13550   1.3378
trtol 20                                250 ps      62.8     10203   1.3508
reltol 3e-3 and KLU                     1 ns        47.0     7304    1.3508
======================================  ==========  =======  ======  ==============

CPU times of runs this short scatter by about 10% on a loaded machine (the
500 ps limit took less CPU than the 1 ns limit with more points), so the
count of accepted time points is the better guide here. The step limit
gives the largest single saving, and no limit past 1 ns adds much. Loose
tolerances save less, and gear costs more. KLU saves nothing on 192 clocks
but does on the whole deck (section 4).

4. DC bench against the reference
=================================

The dc bench was run at tt, ss_cold and ff_hot and over the 10 fixed-seed
mismatch samples at tt (seeds 1 to 10), once with the reference settings and
once with each candidate. The default settings' tt and sample runs are those
of the sign-off run of b740ed1 (``signoff sim signoff/rotsa.toml dc --corner
tt``), whose decks are the same. The loop is chaotic, so figures are
compared and waveforms are not. A setting is kept only where, at every
corner and sample, err_pct_fs, err_pos_pct_fs and err_neg_pct_fs stay within
one bit of their 512-clock window of the reference (0.39% FS), and bs_pos,
bs_neg, mean_pos and mean_neg within 1%.

The tracking figures of this section are the means of the v(bs) waveform
that the dc bench printed at the time; the bench now reads the bits
(``doc/design_notes.rst``, 4.14), and the study was not run again on them.

The reference is converged: with KLU in place of Sparse it gave the same
figures at tt to the printed digits (reference, KLU), while a change of
solver at the default tolerances moved the bitstream of the short runs
(section 3). A deviation from the
reference is therefore numerical error of the candidate and not a second
chaotic trajectory of equal worth.

The reference runs gave the figures below, in % FS.

=========  =======  =======  =====  =======
Run        err_pos  err_neg  err    CPU (s)
=========  =======  =======  =====  =======
tt         0.523    0.432    0.523  917
ss_cold    1.047    0.343    1.047  926
ff_hot     0.113    0.118    0.118  887
sample 1   0.145    0.247    0.247  852
sample 2   0.643    0.647    0.647  852
sample 3   0.350    0.135    0.350  949
sample 4   0.244    0.635    0.635  950
sample 5   1.875    0.748    1.875  911
sample 6   2.089    1.709    2.089  968
sample 7   0.085    0.647    0.647  1110
sample 8   1.224    1.448    1.448  1143
sample 9   2.764    2.214    2.764  1157
sample 10  1.695    0.081    1.695  1279
=========  =======  =======  =====  =======

The deviations of each setting from the reference are listed below, in %
FS, with the CPU time of each candidate run. The columns pos and neg hold
err_pos_pct_fs and err_neg_pct_fs, and an empty cell was not run.

=========  ===========  ===========  ======  ======  =========  ======  ======  =========
Run        default pos  default neg  A pos   A neg   A CPU (s)  B pos   B neg   B CPU (s)
=========  ===========  ===========  ======  ======  =========  ======  ======  =========
tt         -0.002       -0.172       -0.005  -0.351  344        -0.440  -0.343  222
ss_cold    -0.004       +0.006       -0.005  +0.010  278        -0.011  -0.307  202
ff_hot     +0.001       +0.390       +0.002  +0.000  311        -0.000  +0.393  217
sample 1   -0.007       +0.216       +0.596  -0.207  296        +0.165  -0.141  224
sample 2   +0.006       +0.003       +0.006  +0.004  297        -0.338  +0.040  241
sample 3   -0.006       -0.006                                  +0.517  +0.161  231
sample 4   +0.004       -0.384
sample 5   -0.007       -0.006
sample 6   -0.182       +0.206
sample 7   +0.003       +0.009
sample 8   +0.006       +0.004
sample 9   -0.559       -0.001
sample 10  -0.006       -0.000
=========  ===========  ===========  ======  ======  =========  ======  ======  =========

The reference took 852 s to 1279 s a run, about twice the default, and KLU
cut that to 761 s at tt. Setting B took 202 s to 241 s a run, less than
half the default's time, but moved err_pos by 0.44% FS at tt, err_neg by
0.393% FS at ff_hot and err_pos by 0.52% FS at sample 3, and bs_neg by 1.05%
at tt. Setting A took 278 s to 344 s a run and moved err_pos by 0.60% FS at
sample 1, with mean_pos off by 1.19%. Neither is kept, and the samples of A
and B left empty above were not run once each had failed.

The default settings stayed within one bit at every run but sample 9, where
err_pos_pct_fs moved by 0.56% FS and mean_pos by 1.18%. Their worst
deviations elsewhere were 0.38% FS (err_neg at sample 4) and 0.22% FS (err_neg
at sample 1), so the numerical error of the default settings is already
about one bit of the window. A faster setting adds to that error, and
meeting the one-bit test at every run needs settings tighter than the
default, not looser. At ss_cold and ff_hot the default runs
moved err_neg by 0.006% FS and 0.390% FS, the latter 0.001% FS inside the
bit.

5. Other transient benches
==========================

conv, wake and pd keep their settings too. No candidate was checked on them
against a reference, because none was kept on dc. For scale, setting B took
220 s of CPU for conv and 264 s for wake at tt (int1_swing_pct 38.7,
int2_swing_pct 17.2, power_mw 6.62, ready_us 0.888, track_err_pct_fs
0.138), which judges nothing without a reference run beside it.

6. CPU time per bench
=====================

``make test`` runs ``signoff run signoff/rotsa.toml`` and pytest. The sign-off
run simulates every bench that a row of the specification names, at every
corner that row needs: dc at three corners and over 10 samples, conv, wake,
stab and start at three corners, and pd at ff_hot. The planted fault
bias_startup_open reruns start at three corners. core_blocks and main have no
row and are not run. pytest took 4.4 s of CPU.

The CPU minutes of each bench at the default settings on this machine are
listed below against the budget of the plan. The dc figure adds the ngspice
analysis times of the tt and sample runs of the b740ed1 sign-off run (wall
time, up to eight runs at once) to the CPU times of the ss_cold and ff_hot runs
above. conv was measured at tt alone (520 s) and
counted three times. The wake run at tt was stopped unfinished, so wake
carries the 25 minutes of the clean-clone CI run of the first cut on this
class of machine.

=======================================  =============================  =================  ======
Bench                                    Runs                           CPU min, measured  Budget
=======================================  =============================  =================  ======
dc (both signs in one 1168-clock run)    3 corners + 10 samples         109                70
conv                                     3                              26                 14
wake                                     3                              25 (first-cut CI)  12
pd, stab, start                          7                              7.8                6
fault bias_startup_open (start)          3                              0.1
core (drc, lvs, extraction, core bench)  3                              not built          8
agree (its own transistor runs)          3                              not built          15
model, eld                               3 x 3 rc_spread, 3 x 2 delays  not built          15
faults still to come                     3                              not built          10
Sum                                                                     168                150
=======================================  =============================  =================  ======

The benches that exist already take about 168 CPU minutes at the
default settings, over the whole budget before the drawn core, agree, the
model, eld and the faults add the 48 minutes planned for them, so the sum
misses the budget by about 66 minutes. The dc bench alone takes 109
minutes against its 70, because each of its 13 runs simulates 1168 clocks of
the whole modulator at 425 s to 567 s. Setting B would have brought it to
about 48 minutes, and setting A to about 66, but both fail the one-bit test,
and the default itself fails it at one sample. Simulator settings alone
cannot reach the budget at this accuracy.

7. With the drawn core
======================

Every loop bench now simulates the extracted core, whose netlist carries
the wiring capacitance of its layout (about 800 elements against the
schematic's few). In the clean-clone CI run of commit 57f338b on the same
machine, with eight runs at once on eight cores and no other load, each dc
run took 1211 s to 1298 s, about twice the first cut's, so the dc bench
alone takes about 275 CPU minutes. conv and wake grow in proportion. The
whole clean-clone ``.ci/run`` of 57f338b took 51 minutes of wall time and
350 CPU minutes (user and system time of the run), against the budget of
150, so it fits the 120 minutes of CI only on a machine of eight cores. The
budget stays open in ``signoff/pending`` (``ci-budget``). Extraction with a
coupling-capacitance threshold and less wiring in the drawn core are the
ways left that keep every window, sample and corner, and neither has been
tried.

The clean-clone ``.ci/run`` of commit 6c812ee (``HOME= CI=true bash
.ci/run``, ``time``) took 81.7 minutes of wall time and 429 CPU minutes,
while three ``make main`` runs shared the eight cores with it. The same
run of commit 8cbbebe, whose circuit is the same, had the machine to
itself: 60.0 minutes of wall time and 415.5 CPU minutes (414.2 user, 1.3
system), with the same figures in every row. Its 13 dc runs took 17941 s of
ngspice's own analysis time together, about 299 minutes, or 21.5 minutes
each, eight at a time on eight cores; the other benches, the extractions
and the tests took the remaining 116 minutes. The rise from the 350 CPU
minutes of 57f338b was not traced; the circuit changes in between are
ota_sum's nulling resistor and the wake bench's saved supply node. The
whole is 2.8 times the 150-minute budget, and on a machine of two cores
the run would take about three and a half hours, beyond the 120 minutes of
CI.

8. Sequencer benches
====================

The logic bench runs once, at tt alone, and its planted fault
seq_reset_off_by_one reruns it once. Both run in Icarus and take seconds,
as the table below lists. The first two figures are the user plus system
time of two runs of ``signoff sim signoff/rotsa.toml logic --corner tt``
from ``/usr/bin/time``, and the CPU time that the bench script reports for
its own Icarus runs in the same two runs. The fault's figure is the
script's report in the fault's own run. Other simulations shared the
machine throughout.

=================================  ====  ===========
Run                                Runs  CPU (s)
=================================  ====  ===========
logic, whole ``signoff sim``       1     6.3 to 7.3
logic, Icarus runs alone           1     4.0 to 5.2
fault seq_reset_off_by_one         1     7.9
=================================  ====  ===========

9. Sequencer flow and the pd bench
==================================

The flow bench runs the stock OpenROAD flow of rotsa_seq once, on two
threads. ``signoff sim signoff/rotsa.toml flow --corner tt`` took 164 s of
CPU (150 s user, 14 s system) and 133 s of wall time, and ``make all``
runs the same flow once more into ``build/flow`` (159 s of CPU).

The pd bench simulates the routed sequencer as the kit's standard cells,
670 transistors beside the macro's few hundred, and its transient is about
seven times slower than before. The table below lists the runs, two at a
time on a machine shared with other runs.

=====================================  ======  =============
Run                                    Corner  CPU s
=====================================  ======  =============
pd bench, sequencer from a source      tt      236
pd bench, sequencer's standard cells   tt      1675
pd bench, sequencer's standard cells   ff_hot  1681
=====================================  ======  =============

The time goes into the devices, not into time steps. Over the first
2.28 us of the tt deck, ngspice's accounting (``.options acct``) gave
17541 time points with the sequencer's cells against 17452 with int_rst
from a source, 5607 circuit equations against 2036, and 542 s of matrix
load and 166 s of factoring against 133 s and 24 s. The sign-off run
simulates pd at ff_hot alone, so the cells add about 24 CPU minutes to
``make test``.

10. Model benches
=================

The model, eld and agree benches each simulate the blocks at their corner
first (``python/rotsa/blocks.py``, six decks with the drawn core
extracted, 90 s to 126 s of CPU), then build the model with Verilator
(about 17 s) and run it (about 11 s for the 16 amplitudes of a sweep). The
agree bench also runs benches/dc.sp on the transistors, which is most of
its time. The table below lists one run of each, measured by
``/usr/bin/time`` on ``signoff sim signoff/rotsa.toml BENCH --corner C`` or
from ngspice's own report, with other simulations sharing the machine.

=========================  =======  ==========================  =========
Bench                      Corner   Runs in the sign-off        CPU s
=========================  =======  ==========================  =========
model (three rc_spread)    tt       3 corners                   409
eld (1.0T and 1.3T)        ss_cold  3 corners, and the fault    175
agree, dc deck alone       tt       3 corners                   1081 to 1111
logic                      tt       1, and the fault            7
=========================  =======  ==========================  =========

The three model benches and the fault ck0_third add about 105 CPU minutes
to ``make test``, 70 of them in the agree bench's own dc runs, against the
15 minutes that the plan allowed for model and eld and 15 for agree.

11. Clean-clone run with the model and the sequencer
====================================================

The clean-clone ``.ci/run`` of commit 383e867 (``HOME= CI=true bash
.ci/run`` under ``/usr/bin/time``), the first with the model, eld, agree,
logic and flow benches, the sequencer's cells in the pd bench and the two
new planted faults, took 84.3 minutes of wall time and 552 CPU minutes
(549.3 user, 3.0 system) with the machine to itself. The spec check of
``signoff/rotsa.toml`` took 4580 s of wall time and its faults 231 s. The
same run of commit 9e507d0, which changes only the sign of the model's
comparator offset, took 84.0 minutes and 534.5 CPU minutes (531.6 user,
2.9 system), 4444 s for the spec check and 326 s for the faults. That is
3.6 times the 150-minute budget; on a machine of two cores the run would
take about four and a half hours, beyond the 120 minutes of CI
(``signoff/pending``, ``ci-budget``).

12. Run times against their time-outs
=====================================

A bench run that passes its time-out fails. In the clean-clone run of
commit 9e507d0 the pd run took 1595 s of wall time against the 30 minutes
that a deck run gets by default, and the project's CI, whose whole run of
the same code took 6322 s against 5040 s here, failed the spec check of
``signoff/rotsa.toml`` without the kept part of its output naming the item
(``doc/design_notes.rst``, 5.3). The pd bench now has ``minutes = 60``.
The other runs of that clean-clone run stood at less than half of their
time-outs: each dc run at most 1491 s of 60 minutes, each agree run about
18 minutes of 90.

The clean-clone ``.ci/run`` of commit 8c75c8b (``HOME= CI=true bash
.ci/run`` under ``/usr/bin/time``, the machine to itself), which reads the
dc, wake and agree benches' means from the bits and gives the pd bench 60
minutes, took 74.1 minutes of wall time and 492.1 CPU minutes (489.1 user,
3.0 system): 3989 s for the spec check of ``signoff/rotsa.toml``, whose pd
run took 1520 s, and 231 s for its faults. That is 3.3 times the
150-minute budget (``signoff/pending``, ``ci-budget``). The difference from
the 534.5 CPU minutes of 9e507d0 was not traced; the benches and their
windows are the same, and the dc deck now runs its transient from its
control section.
