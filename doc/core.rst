=========================
Rotsa fast-loop core
=========================

1. Layout
=========

The fast-loop core (att, th, gm, comp, dff and clkbuf) is drawn as one cell,
``core``, by the Magic script ``layout/core.tcl`` (``make layout``) from the
kit's device generators. Each block is a strip of device rows between a
ptap rail on vss and an ntap rail on vdd, with metal2 tracks in channels
between the rows. Placement, risers and the comparator's track order are set
by hand in the script, and the other tracks of each channel are packed left
to right, one net to a track segment. The blocks are stacked (gm, th, att,
clkbuf, comp, dff), with a metal3 port bus on the left and the supply straps
on the right, and every port is labelled on metal3 in the top cell.

Matching is drawn where the loop needs it. The two halves of th mirror about
its shunt switch, with each pair of capacitors side by side. gm's input
pair, tails and common-mode devices are interdigitated ABBA with dummies.
The comparator's input pair is a cross-quad on two rows, and the StrongARM
and its latch are mirrored about the tail. att's two resistor strings
alternate. comp and th take their clocks from one clkbuf with wires of equal
length.

The core measures 111.0 um by 183.9 um (20285 um2) with 1320 fF of wiring
capacitance. Its plot, ``doc/core_layout.png``, is made by ``layout/plot.py``
(``make core-png``).

.. image:: core_layout.png
   :alt: Layout of the fast-loop core

2. Loop delay and fast-loop gain
================================

The table below gives the figures of the core bench (``benches/core.sp``)
on the extracted core at the three corners, from
``signoff run signoff/core.toml`` (SIGNOFF PASS: drc, lvs, pex, the
``core_delay`` row, the decision-time goal and the planted layout fault).
The bench clocks at 45% duty through 50 Ohm, drives v through 200 Ohm and
loads d and db with the DAC's switch and cascode devices. The loop delay
runs from the clock port's edge on which the comparator samples a 1 mV input
to the retimed output crossing mid-supply. The decision time runs from the
comparator's own clock to its latch output. The fast loop's
transconductance is the change of the current into the held virtual
grounds for v stepped from -0.4 V to +0.4 V, and kf is that times Rf (two
rf units at the corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Loop delay, clocks
     - 1.063
     - 1.098
     - 1.050
     - 1.0 to 1.3
   * - Comparator decision at 1 mV, ns
     - 0.720
     - 1.498
     - 0.535
     - 1.5 (goal)
   * - DAC switch delay, ns
     - 0.055
     - 0.099
     - 0.059
     -
   * - Sampling skew of comp and th, ps
     - 27.0
     - 30.6
     - 27.2
     - 50
   * - Fast-loop transconductance, uS
     - 3.73
     - 4.28
     - 3.34
     -
   * - Rf, kOhm
     - 81.3
     - 87.1
     - 76.1
     -
   * - kf
     - 0.303
     - 0.372
     - 0.254
     - 0.329 (coefficient study)

The decision time at ss_cold is 2 ps inside its goal. kf does not hold the
coefficient study's 0.329: it is 8% low at tt and spreads by +23% and -16%
over the corners, because the track-and-hold's gain moves with the corner
while gm and Rf only track each other. The model takes these figures,
measured again through the core's ports at each corner, and the spread is
to be checked against the eld and sndr rows there.
