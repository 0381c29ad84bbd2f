==============================
Rotsa block characterization
==============================

1. Method
=========

The real-number model of the loop takes its parameters from block
simulations at its own corner. The ``blocks`` bench of
``signoff/rotsa.toml`` runs ``python3 -m rotsa.blocks``, which writes one
wrapper deck for each plain deck in ``benches/blocks``, including
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the deck, and runs ngspice on them one
after another. The drawn core is simulated from its extraction and every
other cell from its schematic. The figures are printed as ``name = value``
and written to ``blocks.json`` in the run folder, where a list such as the
fast-loop curve is printed item by item (``gm_curve_v_00`` and on). A
missing or unreadable figure, an ngspice error or a failed operating-point
search stops the bench with an error.

    signoff sim signoff/rotsa.toml blocks --corner tt --out RUN_FOLDER

The table below lists the decks in the order in which they run.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Analyses
   * - passives
     - int1_net and int2_net, every port held by a source
     - AC at 1 kHz and 1 MHz
   * - loop
     - loop_net with the three amplifiers, bitstream held high, full-scale
       input balancing it, clock held high (as the stab bench)
     - AC driven from u, .noise to x1
   * - summer
     - summer_net, ota_sum, core with its clock held high, wires; x1, x2 and
       u from sources
     - AC from each input and from a current into the virtual grounds,
       current step
   * - dac
     - dac, dac_ref and Rref, outputs held at vdd/2 - 50 mV
     - operating point at both codes
   * - fastloop
     - core clocked at 45% duty, v through 200 Ohm, virtual grounds held at
       the summer deck's common mode, the DAC and its reference on d and db
     - 431 ns transient, 56 clock edges
   * - swing
     - each amplifier as an inverting gain of 10 on its own bias output
     - 16 us input ramp

2. Figures
==========

The figures are in SI units and differential, with x1 = x1p - x1n,
u = inp - inn and v = vp - vn. The table below defines each one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - rin_ohm, rg1_ohm, r2_ohm
     - One side's resistor, from the current into the held virtual ground
   * - c1_f, c2_f
     - One side's integrating capacitor with its reset switch off
   * - rc_factor
     - Rin C1 over the realized 19998 Ohm and 1.7217 pF of
       ``netlist/coeffs.spice``
   * - int1_gain_db, int2_gain_db, sum_gain_db
     - Output over input of each amplifier in the loop at 100 Hz
   * - int1_gbw_hz, int2_gbw_hz, sum_gbw_hz
     - The same ratio at 10 MHz times 10 MHz. Above about 100 MHz the
       feedback capacitors carry the output back to the input, and the ratio
       never falls through unity
   * - int1_swing_v, int2_swing_v, sum_swing_v
     - Output at which the incremental gain falls to half its value at zero
       output
   * - sum_a0, sum_a1, sum_a2
     - v over u, x1 and x2 at 10 Hz
   * - sum_rf_ohm
     - v over the current into g3p less the current into g3n
   * - sum_rfck0_s
     - Imaginary part of the x1 response over the current response, times
       sum_rf_ohm, over 2 pi f at 2 MHz (the same within 0.01% at 1 and
       5 MHz)
   * - sum_tau_s
     - Area above the normalized response of v to a current step of a full
       DAC reversal through Ck0
   * - sum_g3_cm_v
     - Common mode of the virtual grounds at the operating point
   * - dac_current_a
     - Current into g1n less current into g1p while d is high, half the
       change between the codes; positive when d high pulls x1 negative
   * - dac_delay_s
     - From d crossing vdd/2 to the last crossing of the middle of the
       differential current step, mean of five edges
   * - core_delay_s
     - From the clock port's edge that samples +-1 mV to d or db crossing
       vdd/2 after the next edge, the largest of five edges (the core bench's
       loop delay times the clock)
   * - gm_curve_v, gm_curve_a
     - v before each edge of the staircase (mean of its last ns), and the
       current into g3p less the current into g3n, averaged over the clock
       that follows the edge
   * - gm_offset_a, gm_cm_a
     - That current at v = 0, and the mean of the two currents there
   * - hold_memory
     - m of h(k) = (1 - m) v(k) + m h(k-1), from the held output (thp - thn)
       over the last ns of the first and second clocks after a -0.4 V to
       +0.4 V step
   * - hold_feedthrough
     - Share of that step that reaches the held output during the low phase
       before the edge that samples it
   * - hold_delay_s
     - From the sampling edge to the last crossing of the middle of the
       current step, within half a clock either side
   * - comp_offset_v, comp_offset_res_v
     - Middle of the two levels of a 0.2 mV staircase from -1 mV to +1 mV
       between which the decision turns positive, and half the step
   * - noise_in_vrms
     - Input noise over 1 kHz to 2 MHz of the first integrator's amplifier
       and network, the DAC, its reference and Rref, and the bias cell
   * - noise_rin_vrms, noise_rg1_vrms, noise_ota1_vrms, noise_dac_vrms
     - The shares of Rin, Rg1, ota_int1, and the DAC with its reference and
       Rref; noise_dac_flicker_vrms is the flicker part of the last
   * - noise_ref_amp_vrms, noise_ref_filter_vrms, noise_ref_master_vrms,
       noise_ref_bias_vrms, noise_dac_sources_vrms
     - noise_dac_vrms split by part: the reference amplifier with its tail,
       the filter resistors and their bypass switches, the masters with
       Rref, the reference's bias and controls, and the DAC's own sources.
       Every device of the DAC group must fall in exactly one part, or the
       bench stops
   * - noise_in_other_vrms
     - What noise_in_vrms holds beside Rin, Rg1, ota_int1 and the DAC group
       (the bias cell and the reset switches)
   * - noise_rest_vrms
     - Every other device (mostly ota_int2), left out of noise_in_vrms

Each device's output noise spectrum is divided by the gain from u and
integrated by power-law steps in Python. ngspice's own integrated input
noise takes the gain at one end of each step, which reads the resistors
about 12% high where the resonator's peak shapes the gain.

3. Results
==========

The table below gives the figures at the three corners
(``signoff sim signoff/rotsa.toml blocks --corner NAME``, drawn core
extracted, every other cell schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - rin_ohm
     - 19978
     - 21956
     - 18221
   * - c1_f
     - 1.7217e-12
     - 1.9321e-12
     - 1.5224e-12
   * - rc_factor
     - 0.999
     - 1.232
     - 0.806
   * - int1_gain_db / int2_gain_db / sum_gain_db
     - 63.4 / 61.9 / 52.6
     - 64.4 / 62.7 / 54.3
     - 60.7 / 59.1 / 48.7
   * - int1_gbw_hz / int2_gbw_hz / sum_gbw_hz
     - 354e6 / 243e6 / 1123e6
     - 264e6 / 182e6 / 901e6
     - 460e6 / 314e6 / 1236e6
   * - int1_swing_v / int2_swing_v / sum_swing_v
     - 1.400 / 1.405 / 1.386
     - 1.294 / 1.296 / 1.270
     - 1.467 / 1.474 / 1.445
   * - sum_a0 / sum_a1 / sum_a2
     - 0.1628 / 0.3413 / 0.3475
     - 0.1628 / 0.3413 / 0.3474
     - 0.1625 / 0.3405 / 0.3467
   * - sum_rf_ohm
     - 80906
     - 86657
     - 75602
   * - sum_rfck0_s
     - 4.560e-9
     - 5.632e-9
     - 3.667e-9
   * - sum_tau_s
     - 1.393e-9
     - 1.772e-9
     - 1.120e-9
   * - dac_current_a
     - 49.98e-6
     - 45.35e-6
     - 54.97e-6
   * - dac_delay_s
     - 6e-12
     - 12e-12
     - 13e-12
   * - core_delay_s
     - 8.308e-9
     - 8.579e-9
     - 8.208e-9
   * - gm_curve_a at -0.89 V / +0.89 V
     - -3.01e-6 / 3.21e-6
     - -2.91e-6 / 2.97e-6
     - -2.90e-6 / 3.35e-6
   * - gm_offset_a / gm_cm_a
     - 92e-9 / 1.55e-6
     - 11e-9 / 0.96e-6
     - 223e-9 / 2.41e-6
   * - hold_memory / hold_feedthrough
     - 0.013 / 0.235
     - 0.041 / 0.192
     - 0.010 / 0.281
   * - hold_delay_s
     - 514e-12
     - 696e-12
     - 490e-12
   * - comp_offset_v (resolution 0.1 mV)
     - -0.10e-3
     - +0.10e-3
     - +0.10e-3
   * - noise_in_vrms
     - 274e-6
     - 426e-6
     - 275e-6
   * - noise_rin / rg1 / ota1 / dac
     - 36 / 8 / 9 / 271 uV
     - 34 / 7 / 9 / 424 uV
     - 40 / 8 / 10 / 272 uV
   * - noise_dac_flicker_vrms / noise_rest_vrms
     - 143 / 222 uV
     - 153 / 210 uV
     - 137 / 210 uV

The slope of the fast-loop curve over -0.45 V to +0.45 V is 3.50, 3.31 and
3.52 uS, which with sum_rf_ohm gives a fast-loop gain of 0.284, 0.287 and
0.266. core_delay_s over the clock reads 1.063, 1.098 and 1.051, the core
bench's loop delay, and sum_tau_s over the clock 0.178, 0.227 and 0.143, the
stab bench's tau_sum_clk.

4. Notes
========

**Hold feedthrough.** The drawn track-and-hold does not hold its output in
the low phase. A fifth to a quarter of the next input reaches thp and thn
before the edge that samples it, where the schematic core reads 0.001 in
the same deck. The extraction couples thp to attp by 7.1 fF, thn to attn by
8.0 fF and each output to the master's bottom plates by 2 to 5 fF, against
a held capacitance of a few tens of fF. The fast loop therefore also feeds
v back continuously during the low phase, and its current changes between
the phases of one clock, so a reading late in the clock (the core bench's
kf) and the clock average of gm_curve_a differ, most at ss_cold.

**Noise.** The noise is a .noise estimate with the bitstream held high. The
DAC's current sources and its reference dominate. In conversion the
bitstream moves each source's current from one side to the other, which
moves its low-frequency noise out of the band, so noise_dac_vrms is an upper
estimate. ota_int2 reaches x1 through the resonator in this open loop,
which the modulator's loop suppresses in the band, so it is left out of
noise_in_vrms and printed in noise_rest_vrms. The band starts at 1 kHz.

**Simulator settings.** The fastloop deck and the summer's step use Gear
integration with a 100 ps step limit. On edges 0 to 13 at tt the fastloop
figures lie within 0.3% of trapezoidal integration with a 10 ps limit, and
its delays within 10 ps. Trapezoidal integration rings on the currents into
the held virtual grounds. sum_tau_s reads 0.4% under trapezoidal with 20 ps.
The swing ramp reads within 0.4% of a DC sweep, which falls back to gmin
stepping at many points and took minutes.

**CPU time.** The whole bench took 90 s of CPU at tt on a lightly loaded
machine, 83 s of it in ngspice, and 117 s to 126 s at each corner with the
three corners run at once beside other jobs (``/usr/bin/time`` on
``signoff sim``). The fastloop deck takes 42 s to 63 s of that, and the
loop deck 18 s to 32 s, because its two operating points need gmin
stepping.
