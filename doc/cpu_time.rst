=======================================
Rotsa simulator settings and CPU time
=======================================

1. Settings
===========

The loop benches (dc, conv, wake, main and pd) keep ngspice's default
settings: a step limit equal to the 250 ps print step of their ``tran``
line, reltol 1e-3, the Sparse solver and the PULSE clock of
``benches/sources.inc``. These are the sign-off settings below. Ten other
settings, nine of them cheaper, were judged against a converged reference
by an open-loop replay at tt, ss_cold and ff_hot, with tolerances fixed in
``python/rotsa/settings.py`` before any of them was run. None met the
tolerances, and neither do the sign-off settings themselves, so nothing
was applied and no bench changed its settings.

KLU is the one setting that leaves the simulation as it is. At tt its
replay is the sign-off replay to the last digit, eight of its 13 dc runs
gave the sign-off figures to the third decimal, and its dc bias is
0.018% FS (section 4). It fails the replay only because the sign-off
settings do, and it saves 6% to 22% of a dc run. Every other setting moves
the loop's waveforms and edges by about as much as the sign-off settings
differ from the reference, or more. The 1 ns step limit shows no dc bias
either (0.003% FS), so the continuous DC figure alone would not have
caught it.

``make settings`` repeats the whole judgement (section 2). It is run after
each change of the circuit, outside CI, for example as
``make settings SETTINGS_DC=klu``; SETTINGS_CORNERS and SETTINGS_CANDIDATES
choose the replay's corners and settings, SETTINGS_STAGES its stages
(replay, dc) and SETTINGS_JOBS the ngspice runs at once. The figures below
come from ``make settings SETTINGS_STAGES=replay`` at each corner, the three
corners at once, and from ``python3 -m rotsa.settings dc`` with klu and
step_1n on the sign-off dc runs that the dc stage makes.

2. Judgement
============

**Replay.** The loop is chaotic, so a setting is not judged on one
closed-loop trajectory or on bit counts. At each corner a closed-loop run at
the reference settings (``settings/closed.sp``: +0.5 FS, int_rst released
at clock 16, 272 clocks, everything around the macro as in
``benches/rig.inc``) records the bitstream. ``settings/replay.sp`` then
opens the loop at the DAC (loop_net's q, qb apart from d, db) and drives the
recorded edges into d and db through two inverters of kit devices, the
second sized as the retiming flip-flop's output stage. The drive levels come
from behavioural sources, which set no breakpoints, so a setting gets no
breakpoint at a DAC edge that the closed loop would not give it. q and qb
carry copies of the DAC's switches and the wires that they drive in the
closed loop. Each setting runs the same replay deck, and its waveforms and
edges are compared with those of the reference settings.

The tolerances are listed below. The swing of each waveform is the
reference's peak-to-peak over the compared span, from int_rst's release to
one clock before the end, and both runs are interpolated onto a common
5 ps grid. An edge of the candidate must lie within a quarter clock of a
reference edge of the same direction, or it is counted as unmatched, which
fails the setting.

==================================================  ===========================
Quantity                                            Tolerance
==================================================  ===========================
x1, x2 and v, differential                          0.1% of the reference swing
Comparator decisions (comp's q), every edge         5 ps
Core outputs (q, qb) and DAC inputs (d, db)         5 ps
Loop delay, clock port to core output, every edge   5 ps
Unmatched edges                                     none
DC bias over the 13 dc runs, each sign              0.1% FS
==================================================  ===========================

The loop delay is that of ``benches/core.sp`` (loop_delay_clk), measured
edge by edge in the replay. Only the fast-loop mode exists. The half-clock
mode's loop delay is to be added to the replay when that mode exists.

**Continuous DC figure.** The dc bench's error moves in steps of one bit of
512 (0.39% FS). The figure judged here adds back the first integrator's
change of state over each 512-clock window, so it has no step:

    dc = mean(y) + C1 Rref dx1 / (2 vref N T) - level,

with y = +-1, N = 512 and T the clock period. It follows from
C1 dx1/dt = u/Rin - 2 y vref/Rref for the differential x1 (int1 inverts,
and d high pulls x1 negative). Rin = Rref = 19998 Ohm and C1 = 1.7217 pF
are read from ``netlist/coeffs.spice``, ``netlist/int1.spice`` and
``netlist/loop.spice``, vref = 0.5 V from ``benches/sources.inc``, and
Rref C1 is scaled by the corner's RC factor from the passives deck
(1.000 at tt, 1.232 at ss_cold, 0.806 at ff_hot). The dc bench prints x1
at the windows' edges, which lie at mid-period, so the bits' mean is
corrected for the part of the first bit's DAC period before the window and
the part of the next bit's inside it, at the DAC's switching point taken
from the bitstream's edges. A candidate is judged by the mean of its
differences from the reference over the 13 runs, for each sign; the spread
is printed beside it.

**References.** The replay's reference is reltol 1e-5 with a 62.5 ps step
limit and the PULSE clock. It was chosen after reltol 1e-4 with 125 ps
failed its own convergence check at tt: against reltol 1e-6 with 31.25 ps it
moved x1, x2 and v by 0.114%, 0.158% and 0.200% of swing and the
comparator's edges by 6.4 ps. The reference of the dc runs is the sign-off
settings, because the tracking rows were signed with them.

The reference's convergence check (reltol 1e-6, 31.25 ps) is listed first
in each table of section 3. It stays within a quarter of the waveform
tolerance at tt and ff_hot and for x1 and x2 at ss_cold, and within 0.2 ps
on every core-output, DAC and loop-delay edge. The comparator's decision edges are not converged
everywhere: at ss_cold two decisions that took 1.9 ns and 2.0 ns from the
clock moved by 138 ps and 165 ps, and v moved by 0.244% of its swing
beside the later one (the latch's kickback), and at ff_hot one decision
moved by 4.2 ps. A slow decision amplifies any
difference of v at the sampling instant, so those edges cannot judge a
setting at 5 ps. This does not decide the verdict, since every candidate
fails elsewhere, but the next judgement should fix in advance which
decisions the comparator tolerance covers (for example those within the
1.5 ns of the comparator's specification).

**Machine and method.** The runs were made on an 8-core AMD EPYC machine
shared with other jobs, with ngspice-45 built with KLU, one thread for each
run and at most four runs of this study at once. CPU time is the user plus
system time of each ngspice process (``os.wait4``, as ``/usr/bin/time``
reports it). The decks are written by ``python/rotsa/settings.py`` from the
corner's header and netlist that signoff supplies to the replay bench of
``settings/settings.toml``, and run under signoff's start-up file. A
setting changes only the step limit of the ``tran`` line, one
``.options`` line, or the clock source. The circuit is the drawn core's
merged extraction (parallel fingers merged, shorted dummies dropped) with
the other cells from their schematics, at commit d2f74a8 for the replay
and b589510 for the sign-off dc runs.

The settings judged are listed below.

==============  ==========  ==================  ======
Name            Step limit  Options             Clock
==============  ==========  ==================  ======
reference       62.5 ps     reltol=1e-5         PULSE
tighter         31.25 ps    reltol=1e-6         PULSE
sign-off        250 ps      none                PULSE
step_500p       500 ps      none                PULSE
step_1n         1 ns        none                PULSE
step_2n         2 ns        none                PULSE
klu             250 ps      klu                 PULSE
smooth_clock    250 ps      none                smooth
bypass          250 ps      bypass=1            PULSE
reltol_3m       250 ps      reltol=3e-3         PULSE
trtol_20        250 ps      trtol=20            PULSE
reltol_1e-4     125 ps      reltol=1e-4         PULSE
combined        1 ns        klu bypass=1        smooth
==============  ==========  ==================  ======

The smooth clock is ``vdd/2 (1 + tanh(a sin(2 pi (t - 50 ps)/T)))``, which
crosses mid-supply exactly where the PULSE clock does and has the same
80 ps from 10% to 90%, through the same 50 Ohm. ``bypass`` is ngspice's
device bypass option (``.options bypass=1``, off by default).

3. Replay at each corner
========================

The tables list each setting's CPU time and its largest deviations from the
reference: x1, x2 and v in % of swing, and in ps the comparator's
decisions (comp), the core's outputs (q, qb), the DAC's inputs (d, db) and
the loop delay. An unmatched edge has no counterpart of the same direction
within a quarter clock. The CPU times scatter by about 15% with the load of
the machine (KLU took 66 s and 84 s against the sign-off settings' 71 s and
81 s).

The replay at tt gave the figures below. The reference took 323 s of CPU
and the closed-loop record 303 s.

============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======
Setting       CPU s  x1 %    x2 %     v %      comp ps  q ps   qb ps  d ps   db ps  delay  Verdict
============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======
tighter       666    0.024   0.021    0.041    1.6      0.1    0.1    0.1    0.0    0.1    pass
sign-off      71     0.427   2.909    1.192    55.1     2.8    6.1    11.0   5.8    2.9    fail
step_500p     88     0.613   4.047    1.709    79.6     4.7    7.3    10.8   5.5    4.7    fail
step_1n       82     0.613   4.133    1.812    71.9     3.6    6.1    11.2   5.5    3.6    fail
step_2n       73     0.690   4.860    2.044    232.2    2.5    6.4    11.1   5.5    2.5    fail
klu           66     0.427   2.909    1.192    55.1     2.8    6.1    11.0   5.8    2.9    fail
smooth_clock  54     3.036   20.385   7.719    152.2    116.5  116.7  149.2  148.5  126.4  fail (96 unmatched)
bypass        64     9.230   93.685   39.358   111.3    2.2    5.6    11.9   5.6    2.9    fail (192 unmatched)
reltol_3m     73     0.746   8.184    2.571    74.5     17.8   16.9   33.0   17.7   17.8   fail (12 unmatched)
trtol_20      73     0.799   8.647    2.764    75.4     15.4   16.0   33.1   17.1   15.4   fail (18 unmatched)
reltol_1e-4   180    0.102   0.141    0.144    5.2      0.8    0.9    1.0    0.3    0.8    fail
combined      33     14.612  140.072  49.573   1283.0   610.2  668.8  462.7  367.9  482.8  fail (254 unmatched)
============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======

The replay at ss_cold gave the figures below. The reference took 328 s and
the closed-loop record 312 s.

============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======
Setting       CPU s  x1 %    x2 %     v %      comp ps  q ps   qb ps  d ps   db ps  delay  Verdict
============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======
tighter       743    0.021   0.065    0.244    164.9    0.2    0.2    0.2    0.1    0.2    fail
sign-off      82     0.613   4.870    1.309    291.5    8.0    9.6    14.4   31.1   8.1    fail (12 unmatched)
step_500p     90     0.587   4.728    1.585    924.5    5.3    2.7    8.7    27.2   5.3    fail (6 unmatched)
step_1n       89     0.582   3.310    1.233    171.8    5.3    9.1    9.3    27.5   5.4    fail (18 unmatched)
step_2n       82     0.679   4.926    1.649    274.0    7.3    3.9    14.4   27.2   7.2    fail (12 unmatched)
klu           66     0.613   4.832    1.236    480.3    8.0    9.6    14.4   31.1   8.1    fail (12 unmatched)
smooth_clock  52     1.581   8.700    3.008    770.9    138.4  127.3  80.8   165.8  126.8  fail (19 unmatched)
bypass        56     63.366  579.943  217.360  976.8    4.1    3.1    12.4   27.3   9.6    fail (198 unmatched)
reltol_3m     66     1.856   29.780   8.352    1160.0   38.5   17.4   46.3   56.5   38.4   fail (78 unmatched)
trtol_20      67     1.521   14.885   3.827    373.4    33.6   16.2   42.4   50.3   33.6   fail (36 unmatched)
reltol_1e-4   201    0.087   0.280    0.232    33.0     1.8    2.0    1.3    1.1    1.7    fail (12 unmatched)
combined      25     59.224  579.997  195.089  890.0    240.8  184.0  545.3  509.7  263.9  fail (199 unmatched)
============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======

The replay at ff_hot gave the figures below. The reference took 302 s and
the closed-loop record 281 s.

============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======
Setting       CPU s  x1 %    x2 %     v %      comp ps  q ps   qb ps  d ps   db ps  delay  Verdict
============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======
tighter       691    0.022   0.017    0.042    4.2      0.1    0.1    0.0    0.0    0.1    pass
sign-off      81     0.482   1.261    0.667    56.6     4.9    4.9    9.1    4.2    4.9    fail
step_500p     69     0.553   2.257    1.069    56.1     5.0    5.9    9.0    4.6    5.0    fail
step_1n       63     0.459   1.113    0.865    58.2     5.5    6.5    9.0    3.4    5.5    fail
step_2n       79     0.488   1.520    0.973    62.4     4.3    4.9    9.1    2.9    4.3    fail
klu           84     0.511   1.470    0.764    56.6     4.9    5.3    9.1    4.2    4.9    fail
smooth_clock  76     2.072   19.685   8.233    222.9    123.5  131.6  141.9  143.0  95.7   fail (126 unmatched)
bypass        65     4.043   46.961   15.465   62.8     4.9    4.9    9.1    4.2    6.3    fail (125 unmatched)
reltol_3m     59     1.172   16.817   5.919    102.2    16.9   12.4   11.4   16.8   16.9   fail
trtol_20      56     1.165   16.568   5.833    104.8    16.2   12.0   8.1    18.7   16.2   fail
reltol_1e-4   176    0.081   0.137    0.199    20.7     0.3    0.4    0.4    0.1    0.3    fail
combined      41     5.136   43.909   18.787   1855.6   541.1  578.2  334.2  386.8  350.4  fail (292 unmatched)
============  =====  ======  =======  =======  =======  =====  =====  =====  =====  =====  =======

The sign-off settings miss every waveform tolerance at every corner, by
a factor of 4 to 50 (x2 by 1.3% to 4.9% of its swing), and move the
comparator's decisions by 55 ps to 290 ps and the DAC inputs by 4 ps to
31 ps. The looser settings miss by more. Longer step limits and KLU are
about as far from the reference as the sign-off settings. reltol 3e-3 and
trtol 20 move x2 three to thirteen times further and change comparator
decisions (unmatched edges at tt and ss_cold). reltol 1e-4 with a
125 ps limit comes closest (x2 0.14% to 0.28%) at 2.2 to 2.5 times the
sign-off settings' CPU time.

Device bypass breaks the loop filter: x2 moves by 47% to 580% of its
swing. A bypassed device is not evaluated again while its terminal voltages
change by less than reltol, and the integrators' virtual grounds and the
OTAs' internal nodes move by less than that from one step to the next.

The smooth clock took 6% to 37% less CPU time (at tt ngspice took 39%
fewer time points), but it is stepped over: with no breakpoint at its
edges, every step across a clock edge at tt was the full 250 ps limit
(11 ps for the reference, 40 ps for the sign-off settings' PULSE clock), so
the clock edges at the macro's port landed up to 72 ps off and the core's
outputs and the DAC's inputs moved by 80 ps to 170 ps. A clock without breakpoints needs its edges made
by devices whose own step control resolves them, for example a sine source
into kit inverters, and then the inverters' delay, which differs by corner,
must be taken out of the edge times before the 5 ps tolerance can apply.
That clock was not tried.

Against the sign-off settings' own replay, KLU is identical at tt and
differs at ss_cold and ff_hot by 0.05% to 0.67% of swing, with comparator
decisions moved by 7 ps (ff_hot) and 365 ps (ss_cold). The step limits of
500 ps to 2 ns move x2 by 1.0% to 5.6% of swing from the sign-off replay.

**Replay against the closed loop.** The reference's replay follows the
closed loop that it replays within 0.38% to 1.04% of x1's swing, 3.8% to
8.5% of x2's and 1.5% to 2.5% of v's. Its DAC edges land 6 ps to 46 ps
from the recorded ones (the drive leads each recorded edge by a fixed
100 ps, which suits the inverters' delay at tt), and the open loop keeps
the charge that this moves. This fidelity is not judged, since every
setting replays the same deck.

4. DC runs
==========

The reference dc runs are those of ``signoff sim signoff/rotsa.toml dc``
at commit b589510 with the sign-off settings: tt with its 10 fixed-seed
mismatch samples (``--samples 10``, seeds 1 to 10, in folders tt_sample_1
to tt_sample_10), and ss_cold and ff_hot alone (``--samples 0``). They
simulate the circuit that CI simulates. The 11 tt runs took 3971 s of CPU,
three at a time, and the ss_cold and ff_hot runs 316 s and 330 s.

Their figures are listed below in % FS: err is the bits' mean less the
level (one bit is 0.39% FS), as the dc bench reads it, and dc is the
continuous figure of section 2.

============  =======  =======  =======  =======
Run           err +    err -    dc +     dc -
============  =======  =======  =======  =======
tt            +0.000   +0.000   +0.035   +0.006
ss_cold       +0.000   +0.000   +0.115   -0.206
ff_hot        +0.000   +0.781   -0.002   +0.549
sample 1      -0.391   +0.000   -0.045   -0.032
sample 2      +0.000   +0.781   -0.027   +0.794
sample 3      +0.000   +0.391   -0.218   +0.124
sample 4      +0.000   +0.781   +0.448   +0.814
sample 5      +0.000   +0.000   -0.541   +0.425
sample 6      +0.391   +0.781   +0.418   +0.608
sample 7      -0.781   +0.781   -0.565   +0.546
sample 8      -0.781   +0.000   -0.190   +0.477
sample 9      -0.391   +0.391   -0.194   +0.598
sample 10     +0.000   +0.000   +0.246   -0.442
============  =======  =======  =======  =======

A setting's dc runs are the reference folders' ``run.sp`` and
``cells.spice`` with only its settings changed, run under the same
start-up file. Two settings were run: KLU, the one setting that the replay
could not tell from the sign-off settings at tt, and the 1 ns step limit,
which the replay fails by about as much as the sign-off settings, to show
how the continuous figure takes such a setting. The table lists
the mean of the differences from the reference over the 13 runs (the
bias), their sample standard deviation (the spread) and the largest one,
for each sign.

=========  ======  ========  =======  ======  ========  =======  =====  =======
Setting    bias +  spread +  worst +  bias -  spread -  worst -  CPU s  Verdict
=========  ======  ========  =======  ======  ========  =======  =====  =======
klu        +0.018  0.055     0.199    -0.000  0.019     0.038    3407   pass
step_1n    -0.003  0.043     0.141    +0.002  0.043     0.114    3297   pass
=========  ======  ========  =======  ======  ========  =======  =====  =======

Both settings pass the dc judgement, far inside its limit of 0.1% FS.
KLU's bias is +0.018% FS for the positive sign and 0.000% FS for the
negative. Eight of its 13 runs gave the reference's continuous figures to
the third decimal, and five diverged from roundoff onwards, as the chaotic
loop does with any change, by up to 0.199% FS (sample 9, positive sign).
The 1 ns step limit's bias is -0.003% FS and +0.002% FS, with a spread of
0.043% FS for each sign and a largest difference of 0.141% FS. The
continuous figure therefore shows no bias from either setting, while the
replay shows the 1 ns limit moving the loop's waveforms and edges by about
as much as the sign-off settings' own error. The replay decides.

KLU's runs took 3407 s of CPU and the 1 ns limit's 3297 s, two runs at a
time. Run for run under the same load, the sign-off settings took 317 s at
tt and 313 s at ss_cold (the same bits as the reference runs), against
246 s and 296 s with KLU and 255 s and 258 s with the 1 ns limit, so KLU
saves 6% to 22% of a dc run and the 1 ns limit 18% to 20%.

Neither setting passes the replay, so neither was applied. KLU is the one
setting that could be adopted without moving any figure beyond roundoff;
the sign-off settings themselves do not meet the replay's tolerances, and
adopting it is a decision outside this judgement.

5. Other transient benches
==========================

conv, wake and main keep their settings, since no setting was applied.
``benches/rig.inc`` now takes its sources from ``benches/sources.inc``,
which the replay shares, and the flattened dc deck is unchanged by that.

pd keeps its settings too. If KLU is adopted for the loop benches, pd may
take it as well, because pd runs no .noise and its clock and sequencer
edges are simulated by the same solver with the same time points; a
changed clock source would reach pd through ``benches/sources.inc`` and
must then be checked against the sequencer's clock edges that pd prints.
6. CPU time per bench
=====================

``make test`` runs ``signoff run signoff/rotsa.toml`` and
``signoff/core.toml``, then pytest. Every run of a bench prints its own CPU
time last: a deck through ``benches/cputime.sh``, which reads ngspice's
user and system time from /proc, and a command bench for its own process
and its children. ``python3 -m rotsa.cputime`` adds them up by bench, and
``.ci/run`` prints that table after the tests.

Two clean-clone runs of ``.ci/run`` (``HOME= CI=true``, TERM unset, under
``/usr/bin/time``, the machine to itself) were made on this session's
machine, an 8-core AMD EPYC. The first, of commit 9ce86b3, failed the
model_agreement row because the agree bench's copy of the dc deck did not
find ``benches/cputime.sh`` after its transient (``doc/design_notes.rst``,
6.4), so its agree runs did all their simulation and its pytest did not
run. The second, of commit 3db70b8, is green: SIGNOFF OPEN for rotsa with
only the pending sndr row failing, SIGNOFF PASS for core, all five planted
faults caught and 283 pytest cases passed with the one listed miss. The
table below gives the minutes of each bench in both runs, beside the
figures that sections 7 to 12 record for the split netlist on the earlier
Xeon machine, whose whole run of commit 8c75c8b took 492 minutes ("not
recorded" where no run kept a figure for the bench).

===========================  ====  ============  ============  =====================
Bench                        Runs  9ce86b3 min   3db70b8 min   Before, min
===========================  ====  ============  ============  =====================
dc                           13    73.8          92.1          about 280
agree                        3     15.9 (a)      20.5          about 60
conv                         3     11.3          16.7          not recorded
wake                         3     14.1          17.2          not recorded
pd                           1     5.7           7.2           about 27
model                        9     7.7           8.5           not recorded
eld                          3     3.1           3.1           about 9
stab                         3     2.6           2.9           not recorded
start                        3     0.1           0.1           not recorded
logic                        1     0.0           0.1           0.1
flow                         1     1.7           2.0           2.7
fault seq_clock_ungated      1     14.8          18.8          not built
fault ck0_third              3     2.9           2.8           about 9
faults of start and logic    4     0.1           0.1           0.2
core (signoff/core.toml)     3     1.3           1.2           not recorded
Runs in all                  54    155.1         193.1
make test and .ci/run        1     158.9         197.4         492.1
Wall time                    1     36.8          46.5          74.1
===========================  ====  ============  ============  =====================

(a) ngspice's time alone: the bench failed before it printed its own.

The two runs simulate the same benches with the same settings, yet the
second took 24% more CPU time in every long bench alike (a dc run 5.7
minutes against 7.1).
Nothing else ran on the machine during either run, so the machine itself
varies by that much between runs, and a figure near the budget has to be
read with that spread. The budget of 150 minutes is not met in either run,
and ``ci-budget`` stays in ``signoff/pending``.

The levers that were taken, and their savings, are listed below.

* The benches simulate the core's extraction with parallel fingers merged
  and shorted dummies dropped (``doc/core.rst``, section 3). The core
  bench's three runs took 112.6 s of CPU on Magic's netlist and 75.5 s on
  the merged one, and a dc run at tt took 5.0 to 6.1 minutes on it,
  against about 21 minutes on the split netlist on the earlier machine.
* The pd bench runs the loop with the sequencer in Icarus, then the
  routed sequencer's cells alone on the clk_seq and pd the macro delivered
  (``python/rotsa/powerdown.py``). At ff_hot it took 364 s against 823 s
  for the single transient with the cells in it. Its planted fault, which
  clocks the cells through the 5 us of power-down, costs 14.8 to
  18.8 minutes, most of it the cells' own run.
* The eld bench builds its model once and sets each run's loop delay at
  run time, which halves its Verilator builds; the records are bit for bit
  those of two builds.
* No simulator setting or clock source passed ``make settings`` (sections
  1 to 5), so none was applied. KLU, which gives the sign-off settings'
  replay at tt to the last digit and passes the DC figure, would save 6%
  to 22% of each loop run.

Two causes were measured and left. The XSPICE event instances of the wake
bench (the sequencer in Icarus and its bridges) make ngspice take 44% more
time points and three times the rejected ones: a 160-clock copy of the
wake deck took 9212 accepted and 922 rejected points without them and
13309 and 2843 with a single adc_bridge on a grounded input, or a pulled-up
digital inverter alone, in its place. No ngspice option was found that
avoids it. The conv bench simulates each integrator OTA's swing sweep in
the same transient as the loop, about 27% more transistors, because its
figure needs both.

7. With the drawn core
======================

Sections 7 to 12 record the runs on Magic's own netlist of the core, on
the earlier 8-core Xeon machine.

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

13. Supply impedance in the loop benches
========================================

Every loop bench feeds the macro through 1 nH and 0.5 Ohm in each rail
(``benches/sources.inc``). With the macro's vss on a node of its own behind
its inductor, every NMOS source and bulk of the macro joined that node, and
ngspice's factor grew from 1468 fill-in non-zeroes to 2398. A 2 us cut of
the dc deck at tt, run with ``.options acct`` beside the same cut with an
ideal supply, took 85.3 s against 70.0 s of analysis time (factor 20.1 s
against 11.6 s) for 4% more time points. The macro's vss is now node 0 and
the SoC's ground, to which every source from outside the macro is
referenced, moves against it through the vss branch. The circuit is the
same; its matrix keeps 1987 fill-in non-zeroes and the same cut took 73.9 s
against 71.9 s, 3% more, with 6% more time points. The 1 nH branches add
ringing at the clock edges: the supply at the macro's pins moved by 69 mV
peak to peak at tt in that cut.

14. Clean-clone run after the repairs
=====================================

The clean-clone ``.ci/run`` of commit bb309d8 (``HOME= CI=true``, TERM
unset, the 8-core AMD EPYC machine, shared for its first 35 minutes with a
dc run of ``make mismatch`` at two jobs) spent the CPU minutes below in
the spec check of ``signoff/rotsa.toml``, as ``python3 -m rotsa.cputime``
adds them from the run folders.

=====  ====  =======  ===========
Bench  Runs  Minutes  3db70b8 min
=====  ====  =======  ===========
dc     13    127.8    92.1
wake   3     31.3     17.2
agree  3     29.5     20.5
pd     1     28.2     7.2
conv   3     24.0     16.7
model  9     7.2      8.5
eld    3     3.3      3.1
stab   3     2.9      2.9
flow   1     1.8      2.0
start  3     0.1      0.1
logic  1     0.1      0.1
Sum    43    256.2
=====  ====  =======  ===========

Every loop bench grew, a dc run from 7.1 to 9.8 minutes and the pd run
fourfold. The repaired circuit (the reference's 46 pF filters, keepers and
switches, the folded-cascode summer) and the package impedance of the loop
benches both enter, and the planted fault seq_clock_ungated, whose clock
runs through the power-down, spent over 28 minutes on its loop run alone
against about 5 before, so the pd bench's time-out went from 60 to 90
minutes. Which of them costs what was not measured. The
budget of 150 minutes stays open (``ci-budget`` in ``signoff/pending``).

15. Clean-clone run after the wake-up repairs
=============================================

The clean-clone ``.ci/run`` of commit d358b2a (``HOME= CI=true``, an empty
environment but for the tool paths, the 8-core AMD EPYC machine, alone on
it) took 67 minutes and 248.5 CPU minutes of user and system time in all
(``/usr/bin/time``). Its spec check of ``signoff/rotsa.toml`` spent the
CPU minutes below, as ``python3 -m rotsa.cputime`` adds them from the run
folders; ``signoff/core.toml`` spent 1.0.

==========================  ====  =======  ===========
Bench                       Runs  Minutes  bb309d8 min
==========================  ====  =======  ===========
dc                          13    86.1     127.8
conv                        3     23.7     24.0
wake                        3     22.2     31.3
powerup                     3     22.1
agree                       3     22.1     29.5
pd                          1     21.1     28.2
model                       9     6.5      7.2
eld                         3     2.8      3.3
stab                        3     2.2      2.9
flow                        1     1.4      1.8
start                       3     0.1      0.1
logic                       1     0.1      0.1
Sum                         46    210.3    256.2
fault seq_clock_ungated     1     30.9
fault ck0_third             3     2.7
fault bias_startup_open     3     0.1
fault seq_reset_off_by_one  1     0.1
==========================  ====  =======  ===========

The powerup bench (the first wake-up after the supply ramp) adds about
7 CPU minutes a corner. The conv bench, now woken through pd and the
sequencer, simulates 7% more time and took 23.7 minutes against 24.0. The run of bb309d8 shared the
machine with a two-job dc run for its first 35 minutes, so the fall of
its dc, wake, agree and pd runs from that run to this one is not a
saving of these commits. The budget of 150 minutes for all of ``make
test`` stays open (``ci-budget`` in ``signoff/pending``).
