==============================
Rotsa design review findings
==============================

1. Findings against the plan
============================

The plan was reviewed before any circuit was designed. The table below lists
each finding with its failing case, its severity, the fix taken and the test
or run that covers it. "Pending" means that the covering run is not built yet
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a loop delay of one clock or more the NTF has h1 = 0, so a 1-bit
       second-order loop at OSR 32 peaks near 52 dB SQNR at nominal RC and
       falls to 46 to 50 dB over RC and delay, under the 56 dB row.
     - high
     - The coefficient script designs the realizable loop for the worst of
       nine RC and delay points and publishes that table first. No limit is
       eased.
     - ``make coeffs`` (``doc/coefficients.rst``),
       ``doc/attempts/sndr-analysis.rst``; model bench (``sndr``, unmet,
       with three recorded attempts)
   * - R2
     - The model scaled integrator gains that already carry the corner's RC
       by rc_spread, so the row ran at 0.60 to 1.55 of nominal.
     - high
     - rc_spread replaces the corner's RC in the integrator time constants,
       and the bench prints the corner's own RC factor.
     - model bench (prints rc_spread and rc_factor)
   * - R3
     - At ff_hot (RC 0.80) x2 grows from 60% to about 87% of its linear
       swing at -6 dBFS, over the 80% row.
     - high
     - Swing targets at tt of 55% (x1), 45% (x2) and 0.55 V differential
       (v), set by the coefficient script's state scaling.
     - conv bench (``swing_int1``, ``swing_int2``) at every corner
   * - R4
     - A plain lvt pair in the fast loop steers fully at 0.14 V at ss_cold,
       so kf collapses for large v, and a source follower in th clips.
     - high
     - Attenuator of at least 4 to 1 ahead of th, and a gm pair degenerated
       with res_high_po, kf within 5% over the full swing of v.
     - ``benches/core_blocks.sp`` at three corners (own bench); the model
       takes the drawn core's measured curve from the blocks bench's
       staircase
   * - R5
     - In power-down the OTA outputs drift toward the driver through Rin, and
       0.25 V of drift alone draws the 25 uA limit.
     - high
     - Every OTA output device is turned off in power-down and the start-up
       leg is disabled. The pd bench enters power-down from conversion.
     - pd bench (``pd_current``)
   * - R6
     - The resonator gives STF(DC) = 0.978, which spends 1.1% to 1.6% FS of
       the 2% tracking limit.
     - medium
     - Input feed-forward a0 into the summer, as a resistor ratio. a0 = 1 + kf
       still left STF(DC) at 0.98, because the 1-bit quantizer's effective
       gain is about 0.2, so the coefficient script chooses a0 (4.25) for the
       least DC error over RC and delay, at 0.9 dB of peak SQNR.
     - coefficient script DC table; dc bench (``tracking_tt``,
       ``tracking``, ``tracking_mismatch``)
   * - R7
     - The integrators were released before the bias budget ended, so ready
       could rise on a loop that had only just started.
     - medium
     - Bias budget 90% within 0.3 us; the wake bench prints the supply
       current at integrator release and the error over the first 128
       clocks after ready.
     - start and wake benches at every corner; logic bench (pd released
       at six phases of the clock)
   * - R8
     - A copy held by .op follows the same dead branch as a failed start-up,
       so a dead start-up would read 100%.
     - medium
     - The copy is forced by .ic to its hand-computed point, and no figure is
       printed unless the copy is within 20% of it.
     - start bench (``bias_startup``); planted start-up fault
       ``bias_startup_open``
   * - R9
     - At 5 min per 600-clock transient the benches overran the CI budget.
     - medium
     - Both signs of the dc bench in one run and a per-bench budget; each
       bench's CPU time is recorded.
     - CI log, ``doc/cpu_time.rst``
   * - R10
     - The first integrator's virtual grounds sit at the driver's common mode,
       down to 0.76 V at 1.62 V, not at vdd/2.
     - medium
     - lvt input pairs with Vgs at most 0.60 V at ss_cold, and every bench
       drives the input at vdd/2 - 50 mV.
     - dc and conv benches at ss_cold; input-pair Vgs printed by stab
   * - R11
     - With a feedback factor near 0.2, a 600 MHz summer needs 5.1 ns to
       settle to 1%, longer than the 3.52 ns clock-high phase at 45% duty.
     - medium
     - ota_sum GBW at least 0.9 GHz loaded, and every phase budget taken at
       45% duty.
     - stab bench (``pm_sum``, ``settle_sum_ns``); the step settles in
       7.3 ns to 12.1 ns, so the budget is open (``signoff/pending``)

2. Cases from a second reading of the plan
==========================================

Two more cases were found by reading the plan and the specification. The
table below gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model took Rf*Ck0 from block runs at the corner but replaced only
       the integrator time constants by rc_spread times nominal, so k0 moved
       by 1.24/0.75 at ss_cold and rc_spread 0.75, a loop that cannot exist.
     - high
     - The model scales the measured Rf*Ck0 by rc_spread over the corner's
       RC factor together with the integrator time constants, and checks
       that the DAC-to-v k0 gain is the same at all three spreads.
     - model bench (prints k0_dac_v at every spread; a test holds it
       unchanged under the scale)
   * - S2
     - With pd held low while vdd rises, the sequencer's flip-flops start in
       an arbitrary state, and ready can be high before the bias has started
       and without an integrator reset.
     - medium
     - pd must be held high while vdd rises and until vdd is within
       1.62 V to 1.98 V (section 2 of the README datasheet). pd is the
       sequencer's asynchronous reset, so any pd-high interval then clears it.
     - port table; logic bench (``seq_bench``, power-up case with pd high
       from time 0 over unknown and random flip-flops) and reset test
       (``seq_reset``)

3. Findings against the first cut
=================================

The first cut was reviewed as netlists, benches and run logs. The table
below lists each finding with its failing case, the fix taken and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The summer's closed-loop time constant was about 3 ns (0.4T), set by
       the W 200 input pair of ota_sum on the virtual ground, and a summer
       pole of 0.4T drops the worst of the nine RC and delay points from
       49 dB to 39 dB.
     - high
     - ota_sum's input pair is W 40, L 0.15 (was W 200, L 0.35) and 14 fF sits
       across each Rf (was 60 fF). With the drawn core extracted the time
       constant is 0.179T (tt), 0.227T (ss_cold) and 0.144T (ff_hot),
       about 0.18T referred to RC 1.00, at 53 to 59 degrees of margin once
       ota_sum's nulling resistor was lengthened (design notes, 1.10). The
       coefficient study carries the summer as a first-order lag scaled
       with RC, with the fast loop's 0.018T delay, and the coefficients
       were searched again with the schematic's 0.157T to 0.167T: the
       worst of the nine points is 50.1 dB with that pole against 50.3 dB
       with an ideal summer. With the drawn core's 16% larger pole and
       the same coefficients it is 49.1 dB, 1.2 dB below the ideal
       summer's. A search with that pole moved Rf by -23%, which would
       shorten the pole it assumed, so it was not taken (design notes,
       4.11; ``coeffs-pole`` in ``signoff/pending``). The
       review's case, rerun on the first-cut coefficients, gives 43.7 dB
       at 0.4T, not 39 dB.
     - ``make coeffs`` (``doc/coefficients.rst``); stab
       (``tau_sum_clk``, ``settle_sum_ns``, ``pm_sum``) at three corners;
       ``make main`` at ss_cold and ff_hot
   * - D2
     - gm carried 50 uA a side for about +-2 uA of signal. Its sources'
       mismatch gave up to 2.2% FS of tracking error through g1, and a
       common-mode current that nothing controlled (-1.2 to +11.5 uA over
       20 samples) moved the summer's virtual grounds by up to 0.15 V.
     - high
     - Standing current 10 uA a side with the sources' area kept or
       raised, and an output common-mode loop that trims 3 uA of each load
       against vcm. Offset current 0.92 uA to 0.19 uA (one sigma) and the
       virtual-ground common mode within 10 mV in a 20-sample block run.
     - dc bench: ``vg_cm_err_mv`` and ``tail_margin_sum_v`` at every corner
       and mismatch sample; ``tracking_mismatch`` and
       ``doc/attempts/tracking_mismatch-3.rst``
   * - D3
     - ota_sum's input Vgs was 0.65 V at ss_cold, leaving 0.20 V across
       its tail before any shift of its input common mode.
     - medium
     - The input Vgs stays above 0.60 V (0.73 V at ss_cold, from the
       short pair), so the tail route is taken. gm's common-mode loop holds
       the virtual grounds 60 to 100 mV above vcm with twelve-to-one sense
       pairs, which leaves 0.11 V (ss_cold), 0.21 V (tt) and 0.31 V (ff_hot)
       between the tail's Vds and its Vdsat with the core extracted, and
       keeps the pair itself 0.11 V out of triode at ff_hot.
     - stab (``vgs_sum_v``, ``vtail_sum_v``) at three corners; dc bench's
       ``tail_margin_sum_v`` in every mismatch sample
   * - D4
     - The wake bench measured tracking from the clock at which ready was
       expected, not from its measured rise.
     - medium
     - The window is the 512 clocks after the measured rise of ready, and
       the run stops 16 clocks after the expected window, so a late ready
       leaves the window unmeasured and fails.
     - wake bench at three corners
   * - D5
     - stab.sp wired its own copy of the DAC, Rref and core around the
       split networks.
     - low
     - The loop is wired once in ``netlist/loop.spice`` (``loop_net``), which
       rotsa_analog and the stab bench both instantiate around the three
       amplifiers.
     - stab at three corners
   * - D6
     - The clean-clone CI took 194 CPU minutes on 2.0 GHz cores, over the
       time that CI has on 2 cores.
     - high
     - A 1 ns step limit with KLU, with and without reltol 3e-3, was
       measured against a reltol 1e-4, 125 ps reference at every corner and
       mismatch sample of the dc bench. Each cut the dc bench's CPU time by
       40% to 60% but moved a tracking figure by more than one bit of its
       window (0.60% and 0.52% FS), so no setting was changed. At default
       settings the benches took about 168 CPU minutes on the 2.0 GHz
       machine before the core was drawn, and 350 with the extracted core
       in every loop bench (clean-clone CI run of 57f338b); the budget stays open (``ci-budget`` in
       ``signoff/pending``).
     - ``doc/cpu_time.rst``

4. Findings against the plan for the core, the model and the logic
==================================================================

The plan for the drawn core, the model and the sequencer was reviewed
before the core was drawn. The table below lists each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The sequencer's clock ran in power-down, about 41 uA at ff_hot for
       its flip-flops and pins against the 25 uA limit, and the pd bench
       had no sequencer.
     - high
     - clkbuf has a fourth gated output, clk_seq, held low from the first
       gate while pd is high, and the sequencer runs on it (port of core
       and rotsa_analog). The pd bench simulates the sequencer as routed by
       the stock flow, as the kit's standard-cell transistors on the
       clk_seq and pd that the macro delivers (G3, section 6).
     - wake and logic benches (sequencer on clk_seq); pd bench (``pd_current``, 6.01 uA
       at ff_hot with the sequencer's cells)
   * - E2
     - The planned CI budget added up to about 246 CPU minutes once the
       drawn core, the model and the faults were counted.
     - high
     - Every bench is costed on one 2.0 GHz machine in
       ``doc/cpu_time.rst``, with the drawn core's own configuration
       (drc, lvs, extraction and the core bench at three corners, about
       4 CPU minutes). The sum does not close, as under D6.
     - ``doc/cpu_time.rst``
   * - E3
     - Once the core is drawn its children are no longer cells, so the
       model cannot take the fast loop's parameters from block benches.
     - high
     - The blocks bench characterizes the fast loop through the extracted
       core's ports with a clocked staircase (curve, hold memory, coupling,
       offsets, delays), ``core`` is in the model benches' cell list, and
       the planted model fault (``ck0_third``) sits in the summer.
     - model, eld and agree benches (block figures printed at each
       corner)
   * - E4
     - The coefficient search never bounded the eld cost, which reached
       5.2 dB at RC 0.75.
     - high
     - The search scores the worst peak SQNR less 2 dB for each dB of
       eld cost over 2 dB, taken at the corners' own RC (1.00, 1.24, 0.80)
       with each corner's measured summer pole. In the noiseless model the
       realized loop costs +1.1 dB, +1.8 dB and -6.5 dB there, and the
       figures jump by several dB between neighbouring coefficient sets
       from limit cycles, so the bound is to be checked again on the model
       with its noise estimate.
     - ``make coeffs`` (cost table in ``doc/coefficients.rst``); eld
       bench at the corners' own RC with the noise estimate (``eld_cost``),
       and its planted fault ``ck0_third``
   * - E5
     - The retimed output moves one clock plus clock-to-Q after the
       sampling edge however slowly the comparator decides, the benches
       clocked at 50% duty, and the DAC's switching lay outside the core.
     - medium
     - The core bench (``benches/core.sp``, extracted core) clocks at
       45% duty through 50 Ohm, loads d and db with the DAC's switch and
       cascode devices, and takes the loop delay from the clock port's
       edge to the retimed output crossing mid-supply: 1.063, 1.098 and
       1.050 clocks at tt, ss_cold and ff_hot. It also prints the
       comparator's own decision time at 1 mV (0.720, 1.498 and 0.535 ns
       against the 1.5 ns goal) and the DAC switch delay for the model
       (0.055 to 0.099 ns).
     - ``signoff/core.toml`` (``core_delay``, goal on
       ``comp_decision_ns``) at three corners

5. Crossed corners
==================

Each block's shortest bench was run once at five corners that cross
process, supply, temperature and passives beyond the three locked corners
(``crossed/crossed.toml``: ss_hot, ff_cold, ff_hot_low_supply, ff_rc_high,
ss_rc_low), with ``signoff sim crossed/crossed.toml BENCH --corner NAME
--samples 0``, as ``make -j5 crossed`` runs them. The loop benches take the
drawn core extracted and the other blocks as schematics; core_blocks takes
the core's children as schematics. Two cases failed and were mended; the
table lists each bench.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Bench
     - Corners run
     - Outcome
   * - core_blocks (att, th, gm, comp, dff, clkbuf)
     - all five
     - th settled in 1.92 ns at ss_hot against its 1.5 ns budget, loaded by
       a W 20, L 1 gm pair. The pair went back to W 10, L 0.5 (design
       notes, 4.8) and every row then held: th settles within 1.14 ns,
       the comparator decides 1 mV within 0.87 ns, clock-to-Q is at most
       0.29 ns, kf deviates at most 2.4% over v's swing and the sampling
       skew is at most 41 ps.
   * - start (bias)
     - all five
     - bias_startup 99.4% to 100%.
   * - stab (amplifiers, reference loop)
     - all five
     - pm_sum was 44.0 degrees at ss_rc_low against 45. ota_sum's
       zero-nulling resistor went from 1 um to 2 um (design notes, 1.10),
       and the rerun of all five gives pm_sum 48.0 (ss_rc_low), 51.7
       (ff_hot_low_supply), 52.3 (ff_cold), 63.9 (ff_rc_high) and 61.4
       (ss_hot) degrees. Every other margin is at least 51.6
       degrees (the reference loop at ff_cold).
   * - pd
     - all five
     - At most 5.91 uA (ff_rc_high); 3.02 uA at ff_hot_low_supply and
       0.02 to 0.12 uA at the cold and slow crossings. ff_cold reads
       0.021 uA, which the configuration takes as printed. The runs at
       ss_hot, ff_cold and ff_hot_low_supply were made before the
       nulling-resistor change, which carries no DC current.
   * - dc (the loop)
     - all five
     - tracking 0.53% FS (ss_hot), 0.45% (ss_rc_low), 0.70%
       (ff_hot_low_supply), 1.00% (ff_rc_high) and 1.57% (ff_cold) against
       2% FS, rerun after the nulling-resistor change (before it, ss_hot
       read 0.37% and the rest the same to 0.01%). The virtual grounds sit
       60 to 111 mV above vcm (the locked corners give 65 to 85 mV), and
       ota_sum's tail keeps 0.10 V (ss_rc_low) to 0.33 V above its Vdsat.

The crossed cases are kept as the project's own rows in
``crossed/crossed.toml``, outside CI.

6. Findings against the drawn circuit's run time
================================================

The review of the drawn circuit found the sign-off three times over its
CPU budget (F7), and the review of the plan for the repairs found three
faults in the way the budget was to be closed (G3 to G5). The table lists
each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F7
     - The clean-clone run took 492 CPU minutes against 150. The
       extracted core had every wide device as its fingers and kept its
       shorted dummies, 71 BSIM4 instances more than the schematic, so each
       loop transient cost twice the schematic's. The pd bench carried the
       sequencer's 670 standard-cell transistors through the whole loop
       transient. The model benches characterize their blocks again for
       every run, and the eld bench built its model twice.
     - high
     - The benches simulate the core's extraction with the parallel
       fingers merged and the shorted dummies dropped, every capacitor
       kept (``make merged``, ``extracted`` on the core's cell). The pd
       bench runs its loop and the sequencer's cells as two transients.
       The eld bench builds its model once; the block runs stay in every
       model bench, since benches share no results. Every run prints its
       CPU time, and ``python/rotsa/cputime.py`` adds them up by bench.
     - ``doc/cpu_time.rst``, section 6 (clean-clone run of 3db70b8);
       ``doc/core.rst``, section 3; ``ci-budget`` in ``signoff/pending``
       while the sum stays over 150 minutes
   * - G3
     - A pd bench that takes the sequencer's leakage from a run with its
       clock stopped by assumption would read about 6 uA with a failed
       clock gate, which draws about 46 uA at ff_hot.
     - high
     - The pd bench records the clk_seq and pd that the macro delivers
       and drives the routed sequencer's cells with them, as transistors,
       in a second transient; it adds their current to the macro's and
       prints the rising edges of clk_seq after pd rises. The planted
       fault ``seq_clock_ungated`` feeds the clk_seq driver from the clock
       instead of its gate, in the schematic and the layout alike.
     - pd bench (``pd_current``, ``seq_clock_edges``) and its fault,
       caught by ``pd_current`` in the clean-clone run of 3db70b8
   * - G4
     - Every saving of the plan at its best leaves about 171 of the 492
       minutes, over the budget before the half-clock mode adds its
       benches.
     - high
     - Each bench is measured in the clean-clone run by the CPU time
       that its runs print, and the levers are recorded with their
       savings. The sum is over the budget and stays open.
     - ``doc/cpu_time.rst``, section 6; ``ci-budget`` in
       ``signoff/pending``
   * - G5
     - The one-bit test of a simulator setting against a single reference
       trajectory cannot decide, because the tracking figures move in
       steps of 0.39% FS that tiny perturbations seldom change, and it is
       blind to edge timing.
     - high
     - ``make settings`` judges a setting by an open-loop replay at each
       corner against a converged reference (waveforms within 0.1% of
       their swing, comparator and DAC edges within 5 ps, the loop delay),
       with tolerances fixed in the code before any candidate ran, and by
       a continuous DC figure over the 13 dc runs (no bias beyond 0.1%
       FS). No candidate met the replay's tolerances, and neither did the
       sign-off settings themselves, so no setting was changed.
     - ``make settings``, recorded in ``doc/cpu_time.rst``, sections 1
       to 5

7. Findings against the drawn circuit
=====================================

The review of the drawn circuit found faults that its figures hid (F1 to
F6), and the review of the plan for their repair added one on the
reference's filter (G2). The table lists each finding with the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - dac_ref's pfet_01v8 pair, its gates at vref = 0.5 V, left its tail
       2.8 mV at ss_cold, so the reference loop's gain collapsed while
       pm_ref read well, and the amplifier gave 79% of the input noise
       (424 uV against 150 uV).
     - high
     - A current-mirror OTA with a pfet_01v8_lvt pair in weak inversion,
       body at vdd, masters at four times the DAC current into Rref/4, a
       four times larger NMOS sink in the DAC, and an RC filter of 1 MHz
       to 2 MHz with 46 pF on vbp and vbn.
     - stab bench (a0_ref_db, ugf_ref_mhz, tail_margin_ref_v, fc_vbp_mhz,
       fc_vbn_mhz beside pm_ref_deg) at every corner, crossed ones
       included; blocks bench noise split (noise_in_vrms 138 to 142 uV)
   * - G2
     - A filter whose capacitors are emptied in power-down leaves the
       DAC current far from its value when the integrators are released.
     - high
     - The filter's resistors are bypassed while int_rst is held, and in
       power-down keepers hold the filter nodes near their operating point
       while switches open the masters' legs. The DAC current is within
       0.04% of its final value at release at tt, ss_cold and ff_hot, and
       within 0.34% in a study at three crossed corners
       (``doc/design_notes.rst``, 8.1).
     - wake bench (dac_release_err_pct) at every corner
   * - F2
     - The summer overshot by 16% at ss_cold and settled in 12 ns to
       17 ns, while tau_sum_clk, taken as a first-order lag, could not
       show it.
     - high
     - ota_sum is a single folded-cascode stage compensated by its load,
       with 8.5 fF across Rf. The stab bench fits a second-order step and
       the coefficient study and the model carry its natural frequency and
       damping at each corner; the search was run again with it and not
       taken (``doc/design_notes.rst``, 7.8).
     - stab bench (settle_sum_ns, overshoot_sum_pct, err1t_sum_pct,
       fn_sum_mhz, zeta_sum) at every corner; ``doc/coefficients.rst``;
       ``summer-step`` in ``signoff/pending`` for ss_cold (3.79 ns) and
       three crossed corners, with three recorded attempts
   * - F3
     - th's 5 fF hold capacitors had more coupling than capacitance, so
       19% to 28% of the next input reached the held output.
     - high
     - 40 fF hold capacitors at the port edge, a vss shield between th's
       input and output tracks and under the bus, rstb between the held
       outputs, and a W 6 slave PMOS. The held-output error is -1.30% /
       -2.63% / -0.89% at tt / ss_cold / ff_hot; ss_cold stays open with
       three recorded attempts.
     - blocks bench (hold_feedthrough, hold_memory) at every corner;
       ``th-coupling`` in ``signoff/pending``
   * - F4
     - gm set the virtual grounds' offset with a W 0.5 against W 6 sense
       pair, whose threshold spread could starve the summer's tail at
       ss_cold.
     - medium
     - Equal sense pairs with a resistor level shift in their sources.
     - ``make mismatch``: the summer's tail margin over the ten fixed-seed
       samples at ss_cold, 0.091 V to 0.114 V (``doc/design_notes.rst``,
       7.11)
   * - F5
     - The benches fed the macro from one ideal supply, so no supply
       bounce reached the DAC or the comparator.
     - medium
     - Every loop bench feeds the macro through 1 nH and 0.5 Ohm a rail,
       with the macro's vss as the reference node.
     - ``main`` bench at tt with and without it, 48.47 and 48.44 dB
       (``doc/design_notes.rst``, 7.6)
   * - F6
     - The model agreed with the transistors at DC only; the transistor
       spectrum at ss_cold lay 5.5 dB under the model's.
     - high
     - F1 and F2 repaired; the model takes the summer's second-order
       response. The comparator's race against the flip-flop and its
       kickback were measured (race bench).
     - ``make main`` at three corners against the model's spectrum on
       the same record, within 0.19 / 1.42 / 0.74 dB
       (``doc/design_notes.rst``, 7.9); race bench at three corners
       (``doc/design_notes.rst``, 7.7)

8. Findings of the wake-up
==========================

Two faults of the wake-up were found after the repairs. The table lists
each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After the supply ramp the reference's filter starts at the rails,
       so the DAC is off when the integrators are released.
     - high
     - Self-timed precharge of both filter nodes; int_rst held 80 clocks.
     - powerup bench at every corner
   * - W2
     - ota_sum's bias line charges too slowly, so at ss_cold the
       integrators clip after ready.
     - high
     - The bias gives the summer 100 uA into a W 200 diode.
     - conv bench, woken through pd and the sequencer, at every corner
