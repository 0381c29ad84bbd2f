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

3. Netlist the benches simulate
===============================

Magic's extraction splits every wide device into its fingers and keeps the
shorted dummies: 196 MOSFETs against the schematic's 125, each a BSIM4
instance with five internal nodes. ``make merged`` takes that netlist
(``signoff extract signoff/core.toml core``), merges the parallel fingers
into one instance with ``m`` and ``mult`` (same model, gate, bulk, width and
length, and drain and source on the same two nets, the diffusion figures
averaged with a reversed finger's drain and source exchanged), drops the six
devices whose drain and source share a net, and keeps every capacitor,
resistor and MIM capacitor as extracted (``python/rotsa/fingers.py``). The
result, ``build/merged/core.spice``, has the schematic's 125 MOSFETs and all
685 wiring capacitors, and the core's cell names it with ``extracted``, so
every bench simulates it. ``signoff run signoff/core.toml`` passes with it
(drc, lvs, pex, ``core_delay``, the decision-time goal and the planted
layout fault). The kit's mismatch scales as 1/sqrt(l w mult), so a merged
device keeps its statistics, but the fixed seeds of a mismatch run now draw
other samples than they drew on the split netlist.

The core bench at the three corners gave the same figures on both netlists,
to every printed digit, as the table below shows (``signoff sim
signoff/core.toml core --corner tt,ss_cold,ff_hot``, once with the split
and once with the merged netlist, commit b589510). The bias points were
compared by adding an operating point ahead of the bench's transient in a
copy of the deck: the 88 analog nodes of the core and its load (the
track-and-hold, transconductor and attenuator nodes, the DAC switches'
sources and the virtual grounds) agree within 1.5 uV at every corner. The
comparator's and flip-flop's latches settle in either state at an operating
point with no clock edge, and did so differently on the two netlists, which
the bench's first clock edges clear. The three runs took 112.6 s of CPU on
the split netlist and 75.5 s on the merged one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Loop delay, clocks
     - 1.0634
     - 1.0984
     - 1.0503
   * - Comparator decision at 1 mV, ns
     - 0.71968
     - 1.4979
     - 0.53487
   * - DAC switch delay, ns
     - 0.05514
     - 0.09899
     - 0.05884
   * - Fast-loop transconductance, uS
     - 3.728
     - 4.2745
     - 3.3414
   * - kf
     - 0.30309
     - 0.37238
     - 0.25441
   * - Largest bias-point difference, uV
     - 0.8
     - 0.0002
     - 1.5
