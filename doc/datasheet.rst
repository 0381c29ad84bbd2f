==========================================================
Rotsa: continuous-time delta-sigma modulator, 128 MS/s
==========================================================

Rotsa is a hard macro for the receive path of a powerline modem. It is a
second-order, 1-bit continuous-time delta-sigma modulator on SKY130 1.8 V
devices that turns a differential input into a bitstream at 128 MS/s for a
2 MHz band. The comparator and its retiming flip-flop get a whole clock,
and fast-loop excess-loop-delay compensation holds the loop over 1.0 to 1.3
clocks of quantizer delay.

1. Features
===========

* Second-order CIFF loop with two active-RC integrators and a resonator
  zero near 1.2 MHz
* 1-bit quantizer at 128 MS/s: StrongARM comparator with SR latch and a
  retiming flip-flop, a whole clock for both
* Fast loop: a track-and-hold samples the summer's output on the
  comparator's edge and a degenerated transconductor feeds it back into
  the summer (kf about -0.28), and a capacitor that differentiates the
  first integrator sets k0
* Cascoded NRZ current-steering DAC whose unit current is vref across a
  resistor matched to the input resistors, so the loop gain is a resistor
  ratio
* 1.62 V to 1.98 V, -40 C to 125 C, 7.4 mW at typical
* Power-down to about 8 uA with the clock running, and a wake-up sequencer
  that raises ready 0.88 us after pd falls

2. Block diagram
================

The signal paths are shown below. Sign inversions are made by crossing the
differential pairs.

::

  inp ─Rin─┐  ┌──────┐ x1  ┌──────┐ x2
           ├─►│ int1 ├──┬─►│ int2 ├──┬──── a2 ────►┌──────────┐  v   ┌──────┐   ┌─────┐
  inn ─Rin─┘  └──▲───┘  │  └──┬───┘  │             │  summer  ├──┬──►│ comp ├──►│ dff ├──┬─► bs
    │            │ ▲    ├─ a1 ┼──────┼────────────►│ ota_sum  │  │   └──▲───┘   └──▲──┘  │
    │            │ └ g1 ┼─────┼──────┘     k0 ────►│  + Rf    │  │      clk        clk   │
    │            │      └─ Ck0 (d/dt) ─────┘  -kf ►│          │  │                       │
    └──── a0 ────┼───────────────────────────────►└──────────┘  │                       │
                 │                               gm ◄── th ◄── att ◄┘ (clk)              │
                 └────── dac ◄── dac_ref (vref / Rref) ◄───────────────────── d, db ◄────┘

The fast-loop core (att, th, gm, comp, dff and clkbuf) is one drawn cell.
The other blocks are xschem schematics and hand-written SPICE upper levels,
and the wake-up sequencer rotsa_seq is SystemVerilog, placed and routed by
the kit's stock OpenROAD flow.

3. Pins
=======

The macro's pins are listed in the table below.

=========  =========  ================================================================
Pin        Direction  Description
=========  =========  ================================================================
inp, inn   in         Differential input. Full scale (FS) is 1.0 V differential peak
                      at vref = 0.5 V. Common mode vdd/2 +- 50 mV
vref       in         Reference voltage, 0.5 V, high impedance
clk        in         128 MHz CMOS clock, 50% +- 5% duty, running through power-down
                      and wake-up
pd         in         Power-down, active high, asynchronous to clk
bs         out        Bitstream, retimed on the rising edge of clk (1 means the input
                      is positive)
ready      out        High while bs is valid
vdd, vss   supply     1.62 V to 1.98 V
=========  =========  ================================================================

4. Operation
============

4.1 Conversion
--------------

The input drives the first integrator through Rin (20 kOhm a side), and the
DAC steers 25 uA a side into its virtual grounds, so the bitstream's mean
over a DC input u is u / FS. Both integrators feed the summer, together
with the input (a0), the derivative of x1 (k0) and the held sample of the
summer's own output (kf). The comparator samples the summer's output v on
the rising edge of clk, the flip-flop retimes its decision on the next
rising edge, and the DAC switches about 0.05 to 0.10 clocks later. The
loop is designed for the worst of the integrator time constants at 0.75 to
1.25 of nominal, since RC is not tuned. The coefficients are in
``doc/coefficients.rst``.

bs changes 0.41 ns (rising) and 0.50 ns (falling) after the rising edge of
clk at tt, and 0.60 ns and 0.76 ns at ss_cold (dc bench at commit 64e0cfd
run again with v(bs) written out, drawn core extracted). Read bs in the
second half of the clock period, or on the next rising edge. The unequal
edges put the average of the bs waveform 0.26% to 0.53% FS above the mean
of its bits at +-0.5 FS, so the bits, not the waveform, carry the
conversion (``doc/design_notes.rst``, 4.14).

4.2 Power-down
--------------

With pd high every bias gate goes to its rail, the OTAs' output stages are
turned off, the comparator's, track-and-hold's and flip-flop's clocks stop
at the first gate, the sequencer's clock stops, and the flip-flop and the
sequencer are held in reset. bs and ready are low. The DAC and its
reference's masters are switched off, while small keepers hold the
reference's filter nodes near their operating point. The clock may keep
running and the driver may stay at its common mode.

4.3 Wake-up
-----------

The sequencer counts clocks from the falling edge of pd. The release is
synchronized in 2 clocks, int_rst holds both integrators in reset for 80
clocks, and ready rises after 32 more clocks of loop settling, 112.5 to
114 clocks after pd falls depending on where pd falls in the clock. ready
is therefore a fixed count of clocks, 0.88 us at 128 MHz, and the
bitstream tracks the input from then on.

While int_rst is held the bias, the summer and the DAC's reference settle.
After the supply ramp the reference's filter capacitors start at the
rails, and a precharge that runs only while int_rst is held and pd is low
pulls them near their operating point, so the first wake-up after power-up
takes the same 0.88 us. The DAC current is within 0.04% of its final value
when the integrators are released, after a power-down of any length and
after the supply ramp (wake and powerup benches, every corner).

4.4 Power-up rule
-----------------

pd must be held high while vdd rises and until vdd is within its range.
pd is the sequencer's only reset, so a sequencer powered up with pd low
starts in an arbitrary state and ready can be high before the loop has
been reset. Any interval with pd high after that clears it.

5. Electrical characteristics
=============================

The table below gives every row of the specification with its minimum,
typical (tt) and maximum over the corners tt (1.8 V, 25 C), ss_cold
(1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C,
resistors and capacitors low), beside its limit. Every figure comes from
one ``signoff run signoff/rotsa.toml`` (``make test`` on a clean clone at
commit d358b2a), except the core's loop delay, which comes from ``signoff
run signoff/core.toml`` in the same run. Every loop bench feeds the macro
through 1 nH and 0.5 Ohm a rail. In the transistor benches the
fast-loop core is its extracted layout and every other block is its
schematic (source "extracted core"); the model's figures take their
parameters from block simulations of the same kind at the same corner.
The last column names the source and the bench of ``signoff/rotsa.toml``.
The tracking and agreement figures are means of the bits, read at
mid-period, so they move in steps of one bit of the 512-clock window,
0.39% FS.

.. list-table::
   :header-rows: 1
   :widths: 24 24 7 7 7 13 6 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source, bench
   * - DC tracking error, +-0.5 FS
     - 512 clocks, every corner
     - 0
     - 0
     - 0.78
     - <= 2
     - % FS
     - extracted core, dc
   * - DC tracking error, mismatch
     - tt, 10 fixed-seed samples
     - 0
     - 
     - 0.78
     - <= 2
     - % FS
     - extracted core, dc
   * - First integrator swing
     - -6 dBFS 500 kHz, of linear swing
     - 30.3
     - 34.9
     - 47.2
     - <= 80
     - %
     - extracted core, conv
   * - Second integrator swing
     - -6 dBFS 500 kHz, of linear swing
     - 13.9
     - 17.9
     - 33.8
     - <= 80
     - %
     - extracted core, conv
   * - Power
     - converting, tt
     - 
     - 7.41
     - 
     - <= 16
     - mW
     - extracted core, conv
   * - Power-down supply current
     - ff_hot, clock running, with the sequencer's cells
     - 
     - 
     - 8.54
     - <= 25
     - uA
     - extracted core, pd
   * - pd falling to ready
     - every corner
     - 0.880
     - 0.880
     - 0.880
     - <= 2 (stretch 1)
     - us
     - extracted core and sequencer RTL, wake
   * - Tracking after ready
     - +0.5 FS, 512 clocks
     - 0
     - 0
     - 0.39
     - <= 2
     - % FS
     - extracted core, wake
   * - pd falling to ready, first wake-up
     - vdd ramped from 0 V, pd falling 0.3 us later
     - 0.880
     - 0.880
     - 0.880
     - <= 2
     - us
     - extracted core and sequencer RTL, powerup
   * - Tracking after ready, first wake-up
     - +0.5 FS, 512 clocks
     - 0
     - 0
     - 0.39
     - <= 2
     - % FS
     - extracted core, powerup
   * - Peak SNDR in 2 MHz
     - RC at 0.75, 1.00, 1.25 of nominal, noise estimated
     - 48.92
     - 52.10
     - 52.23
     - >= 56 (stretch 60), not met
     - dB
     - model, model bench
   * - Loop-delay cost, 1.0T to 1.3T
     - corner's own RC
     - -0.74
     - -0.18
     - -0.17
     - <= 3
     - dB
     - model, eld
   * - Model against transistors
     - bitstream mean at +-0.5 FS
     - 0
     - 0.39
     - 0.39
     - <= 1
     - % FS
     - model and extracted core, agree
   * - Phase margin, first integrator
     - in place
     - 88.9
     - 92.8
     - 98.8
     - >= 45
     - deg
     - extracted core, stab
   * - Phase margin, second integrator
     - in place
     - 88.8
     - 90.0
     - 90.0
     - >= 45
     - deg
     - extracted core, stab
   * - Phase margin, summer
     - in place
     - 80.6
     - 82.3
     - 85.7
     - >= 45
     - deg
     - extracted core, stab
   * - Phase margin, worst CMFB loop
     - in place
     - 67.0
     - 69.8
     - 74.4
     - >= 45
     - deg
     - extracted core, stab
   * - Phase margin, reference loop
     - in place
     - 79.8
     - 80.9
     - 85.3
     - >= 45
     - deg
     - extracted core, stab
   * - Bias start-up
     - 0.35 us after pd falls, from all-zero
     - 99.87
     - 99.98
     - 99.98
     - >= 90
     - %
     - schematic, start
   * - Core loop delay
     - 1 mV at the comparator, 45% duty
     - 1.05
     - 
     - 1.10
     - 1.0 to 1.3
     - clocks
     - extracted core, core (core.toml)
   * - Sequencer bench failures
     - around the model
     - 
     - 0
     - 
     - 0
     - 
     - RTL and model, logic
   * - Sequencer unknown outputs
     - reset test
     - 
     - 0
     - 
     - 0
     - 
     - RTL, logic
   * - Sequencer route violations
     - stock flow
     - 
     - 0
     - 
     - 0
     - 
     - routed, flow
   * - Sequencer setup / hold slack
     - slow / fast Liberty, 5% derate
     - 
     - 3.27 / 0.106
     - 
     - >= 0
     - ns
     - routed, flow

The peak SNDR row is not met (section 7.1). The mismatch row is judged on
the worst sample. The integrator swings are the peaks of one -6 dBFS
transient over each OTA's linear swing at its corner, read over the 512
clocks after ready with the macro woken from power-down, and x2 at ff_hot is
the peak of a chaotic transient, close to the coefficient study's scaled
figure at RC 0.80. The power-down current includes the routed sequencer's
standard cells. The two first wake-up rows are the project's own and
repeat the wake-up rows after a supply ramp from 0 V, with pd released
0.3 us after vdd is in range.

6. Typical curves
=================

6.1 Bitstream spectrum
----------------------

The spectrum of a -6 dBFS 500 kHz input at tt, ss_cold and ff_hot is
plotted below, from the transistors (``make main``, drawn core extracted,
other blocks schematic, commit a5bdcfe) and from the model with the block
figures of that corner and commit (``python3 -m rotsa.model spectrum``,
same record). Both are 4096-point records after 64 settling clocks, so each
SNDR is an estimate that moves by about 1 dB with the record. The
transistors give 48.75 / 45.77 / 52.63 dB and the model 48.94 / 47.19 /
51.89 dB at tt / ss_cold / ff_hot, so the two agree within 1.5 dB at every
corner. The second harmonic lies at -77 to -85 dBFS. The plot is made by
``python3 -m rotsa.plots spectra``.

.. image:: spectrum.png
   :alt: Bitstream spectra of the transistors and the model at tt, ss_cold and ff_hot

6.2 Peak SNDR against amplitude
-------------------------------

The model's SNDR in 2 MHz against the input amplitude is plotted below at
tt with nominal RC and at ff_hot with the integrator time constants at 1.25
of nominal, the worst point of the ``sndr`` row at commit 9e507d0 (in the
run of section 5 it is ss_cold, 0.32 dB lower). The runs are ``python3 -m
rotsa.model sndr`` with the block figures of ``signoff sim
signoff/rotsa.toml blocks`` (model, commit 9e507d0). The plot is made by
``python3 -m rotsa.plots sndr``.

.. image:: sndr_amplitude.png
   :alt: Model SNDR against input amplitude

6.3 DC tracking
---------------

The bitstream mean less the input over 512 clocks after 64 is plotted below
against the DC input, from the model at tt (``python3 -m rotsa.plots
dc``), with the transistors' two points at +-0.5 FS from the dc bench at
tt in the sign-off run of section 5 (drawn core extracted). The specification holds the error within 2% FS at +-0.5 FS.
Above 0.8 FS the 1-bit loop nears overload.

.. image:: dc_tracking.png
   :alt: DC tracking error against input level

6.4 Wake-up
-----------

The wake-up at tt with a +0.5 FS input is plotted below from the wake bench
(``signoff sim signoff/rotsa.toml wake --corner tt``, drawn core extracted,
other blocks schematic, sequencer RTL in Icarus). pd falls at 0.32 us,
the integrators are released 82 clocks later and ready rises at 1.20 us.
The supply current is averaged over one clock. The plot is made by
``python3 -m rotsa.plots wake``.

.. image:: wake_tt.png
   :alt: Wake-up waveforms at tt

6.5 Layout of the fast-loop core
--------------------------------

The drawn core measures 111.0 um by 183.9 um, and is described in
``doc/core.rst``. The plot is made by ``layout/plot.py`` (``make
core-png``).

.. image:: core_layout.png
   :alt: Layout of the fast-loop core

7. Unmet and open items
=======================

7.1 Peak SNDR
-------------

The specification asks for at least 56 dB of peak SNDR in 2 MHz on the
model at the worst corner, and the modulator does not meet it. The model
gives 48.92 dB at its worst point (ss_cold, integrator time constants at
1.25 of nominal) and 52.07 to 52.23 dB at nominal RC (clean-clone run of
d358b2a). With a loop delay of one clock or more every realizable NTF of
this loop has h1 = 0, and a second-order 1-bit loop of that kind peaks at
about 52 dB at OSR 32, before the RC spread. Three attempts on the model
(track-and-hold without its coupling, a summer twice as fast, a loop delay
of exactly one clock, run before a fix of the model's comparator offset)
reached 48.72 dB at best. The analysis and the
attempts are in ``doc/attempts/sndr-analysis.rst`` and ``sndr-1`` to
``sndr-3``. The row stays printed as unmet in ``signoff/pending``.

7.2 Held output of the track-and-hold at ss_cold
------------------------------------------------

The drawn track-and-hold carries -1.30% / -2.63% / -0.89% of its next input
onto its held output at tt / ss_cold / ff_hot (blocks bench,
hold_feedthrough), against 2%, down from 19% to 28%. At ss_cold the slave
settles late in its track phase and the master picks up the attenuator's
outputs while it holds. The figure is in the model, and the row stands open
in ``signoff/pending`` with three recorded attempts (``doc/design_notes.rst``,
7.10).
