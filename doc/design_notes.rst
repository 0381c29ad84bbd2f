=====================
Rotsa design notes
=====================

Each design failure met while building the first cut is listed below with
its cause and fix. Figures come from schematic simulations in ngspice; the
bench that made each one is named.

1. Analog front end
===================

1.1 OTA output stage headroom
-----------------------------

A PMOS common-source output stage driven from the first stage needed a
source-gate voltage of 1.23 V (tt) to 1.34 V (ss_cold) at 5 uA/um, which left
the first stage in triode at 1.62 V. pfet_01v8_lvt fixes the headroom but
leaks 0.6 uA/um at ff_hot with its gate at vdd, so the output devices alone
would have spent the power-down limit. The output stage was turned over to
an NMOS common source with a pfet_01v8 (L 0.5) current-source load, which
leaks about 1 pA/um when off.

1.2 First integrator input pair at ss_cold
------------------------------------------

At 125 uA per device an lvt pair of W 160, L 0.35 still needed a Vgs of
0.62 V at ss_cold with the input at vdd/2 - 50 mV. The pair of ota_int1 was
widened to W 320 at 100 uA each and runs in weak inversion, which gives
0.578 V (``benches/stab.sp``) with no loss of GBW.

1.3 Common-mode loop probe
--------------------------

A break at the OTA outputs misses the CMFB loop, which closes inside the
cell. A gate stopper (res_high_po_0p35, L 1) between the common-mode sense
node and the CMFB gate gives two named nets, and the stab bench places its
probe across it, adding back the stopper's current from a replica resistor.
Without that correction the common-mode loop gain read 10 instead of 600.

1.4 Summer phase margin
-----------------------

The k0 capacitor and the input-pair capacitance on the summer's virtual
ground put a pole near 60 MHz in the feedback factor, and pm_sum was 27
degrees at 1.3 GHz GBW with stand-in networks. A capacitor across each Rf
cancels it. It was sized 50 fF for a 25 kOhm Rf, and 25 fF once the realized
Rf became 51 kOhm, to hold the same time constant.

1.5 Summer common-mode loop
---------------------------

A wide CMFB pair (W 40, L 0.35) in ota_sum put the common-mode loop at
270 MHz against the 240 MHz pole of the large load gates, 41 degrees. A
W 4, L 1 pair gives 51 degrees.

1.6 Model bins
--------------

pfet_01v8_lvt at L 0.25 has no valid model bin (the lvt PMOS bins start at
L 0.35), and nfet_01v8 at W 4, L 1 with nf = 2 stops ngspice with a negative
Dsub. Both sizes were avoided.

1.7 Summer closed-loop time constant
------------------------------------

In the first cut the summer's time constant was 0.44T at tt and 0.54T at
ss_cold (stab, ``tau_sum_clk``). The W 200, L 0.35 input pair put most of
0.5 pF on each virtual ground, and the 60 fF needed across the 51 kOhm Rf
for margin made Rf Cf alone 3 ns. The ota_sum pair is now W 40, L 0.15,
whose noise and offset are shaped by both integrators, and 12 fF sat across
each Rf. The time constant was 0.161T at tt, 0.205T at ss_cold and 0.129T at
ff_hot, with 55, 57 and 52 degrees of margin (stab bench, schematic). The
coefficient study carries it as a first-order lag. The step still rings and
takes 10 to 17 ns to settle to 1%.

1.8 Summer margin with the drawn core
-------------------------------------

With the core extracted, pm_sum fell to 47.4 degrees at tt and 44.5 at
ff_hot, under the 45-degree row. The virtual-ground nets iop and ion run
side by side on the core's port bus and couple by 15.5 fF, with about 20 fF
more to the supplies each, which the 12 fF across Rf no longer cancelled.
14 fF across Rf gives 52.3, 54.0 and 49.3 degrees at tt, ss_cold and ff_hot,
and raises the time constant to 0.179T, 0.227T and 0.144T (stab bench,
drawn core extracted). 17 fF gave 56.5 degrees at ff_hot but a 30% larger
time constant. Separating iop and ion in the drawn core would let Cf come
back down.

1.9 Summer tail headroom
------------------------

The short pair needs a Vgs of 0.73 V at ss_cold, above the 0.60 V of the
integrator pairs, and with the virtual grounds held at vcm by the new gm
its tail kept only 0.04 V above Vdsat there (stab, ``tail_margin_sum_v``).
The first-cut gm had hidden this, because its uncontrolled common-mode
current lifted the virtual grounds to about 0.98 V. gm's common-mode loop
now balances its twelve-to-one sense pairs (W 0.5 on the outputs, W 6 on
vcm) with the outputs n Vt ln 12 above vcm, 60 mV at -40 C to 100 mV at
125 C. The tail margin is 0.11 V at ss_cold with the core extracted, and at
ff_hot the pair still has 0.11 V above its own Vdsat.

1.10 Summer margin at slow, cold and low passives
-------------------------------------------------

The crossed-corner run at ss_rc_low (ss, 1.62 V, -40 C, resistors and
capacitors low) gave pm_sum 44.0 degrees against 45 (``make crossed``, stab
bench, drawn core extracted). ota_sum's zero-nulling resistor was 1 um of
res_high_po_1p41, which with the slow second stage, the cold and the low
resistor leaves the Miller zero too near the crossover. It is now 2 um, as
in the integrators' OTAs. pm_sum is 48.0 degrees at ss_rc_low and 53.3 /
56.9 / 58.8 degrees at ff_hot / tt / ss_cold (was 48.7 to 49.3 at ff_hot),
and the summer's time constant did not move (0.1786T / 0.2271T / 0.1437T
at tt / ss_cold / ff_hot, ``signoff sim signoff/rotsa.toml stab``).

2. DAC and reference
====================

2.1 Reference master in triode
------------------------------

The first DAC reference used a W 4, L 2 PMOS master and a W 0.5, L 4
cascode-bias diode. The master could not carry 25 uA at ss_cold, the error
amplifier railed and vr settled at 0.29 V instead of 0.5 V. The master and
the DAC sources were widened to W 16, L 1, and the cascode-bias diode to
W 2, L 1, so that it sits one overdrive below the master's saturation.

2.2 DAC switch pinning the cascode
----------------------------------

pfet_01v8 switches with their gates at 0 V hold their sources one threshold
above the virtual ground, 1.18 V at ss_cold, which pushed the PMOS cascode
into triode. lvt switches (W 4, L 0.35) and lvt cascodes leave the source
about 0.4 V of drain headroom. The DAC current now lies within 0.9% of
vref/Rref at the three corners, most of it the error amplifier's
systematic offset.

2.3 Reference loop that could not be broken
-------------------------------------------

With Rref inside dac_ref the whole loop closed inside the cell, so no probe
could measure its gain. Rref now sits beside Rin in the upper level, with
the cascode output (rtop) and the amplifier input (rsense) as separate
ports, and the stab bench injects current at the resistor node.

2.4 DAC noise over its budget
-----------------------------

The blocks bench (``python/rotsa/blocks.py``, .noise on the first
integrator with the DAC, its reference and Rref, the bitstream held high)
estimates 274 uV / 426 uV / 275 uV referred to the input over 1 kHz to
2 MHz at tt / ss_cold / ff_hot, of which 271 uV / 424 uV / 272 uV come from
the DAC and its reference (143 uV to 153 uV of it flicker), against 150 uV
in all and 100 uV for the DAC in the noise budget. The input resistors give
36 uV and ota_int1 9 uV. The figure is an upper estimate, because in
conversion the bitstream chops the DAC's low-frequency noise out of band,
but the thermal part alone is over the budget. At -3 dBFS it is still
about 20 dB under the quantization noise, and the model carries it in the
sndr row. The DAC's sources and the reference amplifier need a lower gm/I
and larger devices (``signoff/pending``, ``noise-dac``).

3. Fast-loop core
=================

3.1 Transconductor input common mode
------------------------------------

With its gates at vdd/2 the gm lvt pair's tails sat at 0.09 V at ss_cold, in
triode, and GM was off by 12%. The track-and-hold now holds its output around
vb, about 0.2 V above vdd/2, by sampling on the top plates of its master
capacitors, which are reset to vb.

3.2 Followers in the track-and-hold
-----------------------------------

An NMOS lvt follower from vdd/2 leaves 0.07 V at ss_cold, and a PMOS
follower leaves no room for its current source. The held value is buffered
by a degenerated pair with resistor loads to vb instead.

3.3 Comparator hysteresis
-------------------------

A NAND SR latch loaded the two StrongARM outputs differently depending on
its state, so a 1 mV input never flipped it. Each output now drives one
inverter, and the latch is made of NOR gates.

3.4 Flip-flop overwrite and clock-to-Q
--------------------------------------

A second slave path taken straight from the master node overwrote the master
through charge sharing, so the flip-flop never changed state. A buffered
path fixed that, and with q and qb each one inverter from a transmission
gate the clock-to-Q at ss_cold fell from 0.53 ns to 0.29 ns.

3.5 Sampling skew and kf memory
-------------------------------

The master opened on an inverted clock and lagged the comparator by 54 ps at
ss_cold. The top-plate switch is now driven by clk_th directly. A 50 fF
master on 10 kOhm attenuator units kept 1% to 5% of the previous sample
(kf deviation 5.8% at ss_cold), which a 28 fF master and 7.5 um units cut to
1.6% (``benches/core_blocks.sp``).

3.6 Offset of the drawn comparator
----------------------------------

The first extracted core gave no loop_delay_clk at tt, because the
comparator decided one way at +-1 mV: its offset was about 2 mV. x1 and x2
differed by up to 15% in wiring capacitance and a and b by 7%, and the clock
bus ran beside vinp (10 fF); about 1% of x1 and x2 imbalance is 1 mV of
offset. The StrongARM is now mirrored about its tail, with a cross-quad input
pair and the latch split into mirrored halves, fixed mirrored track orders
in its channels, and the inputs' bus lines between static bias lines. The
extracted comparator decides correctly at +-0.5 mV at the three corners
(``signoff run signoff/core.toml``, with decks derived from its run).

3.7 Decision time of the drawn comparator
-----------------------------------------

The extracted comparator first took about twice the schematic's decision
time, from wiring on a and b (8.6 fF each), q (16 fF), sa and sb (5 fF) and
the input lines. Without a and b's wiring it decided in 1.02 ns at ss_cold
instead of 1.58 ns. The a and b tracks now lie beside their rows, the latch
shares tracks, att is stacked above th and the port bus lines stop at their
own spans. It decides in 1.498 ns at ss_cold, 2 ps inside the 1.5 ns goal
(core bench, extracted).

3.8 Layout cells read back from the kit
---------------------------------------

Magic loaded a kit cell named dff from the kit's memory macros, and the
flip-flop was drawn over it, and cells left in the build folder were
painted over too. Every drawn cell is now named rotsa_*, and make layout
empties build/layout before it runs. Tcl integer division also drew gm's
pair at W 8 instead of 10, which the sign-off lvs caught; unit widths are
now computed in floating point.

3.9 Held output of the drawn track-and-hold
-------------------------------------------

The blocks bench found that 24% / 19% / 28% of the next input reaches the
drawn track-and-hold's held output in the clock's low phase at tt /
ss_cold / ff_hot, against 0.1% for the schematic core in the same deck. The
extraction couples attp to thp by 7.1 fF and attn to thn by 8.0 fF, and
the outputs to the master's bottom plates by 2 fF to 5 fF. The late-clock
kf of the core bench (0.303 / 0.372 / 0.254 at tt / ss_cold / ff_hot) and
the clock-averaged slope of the blocks bench (0.284 / 0.287 / 0.266)
differ for that reason, most at ss_cold. The model carries the coupling
(HOLD_FEEDTHROUGH), and without it the model's worst peak SNDR rises by
0.65 dB (``doc/attempts/sndr-1.rst``). The att and th outputs need shielded
tracks apart from each other (``signoff/pending``, ``th-coupling``).

4. Loop
=======

4.1 Summer resistors too long
-----------------------------

With the measured th gain of 0.379 in place of the 0.9 first assumed, kf
needs Rf = 51 kOhm, and the input feed-forward resistor grew to 1.5 MOhm,
124 um a unit in 12 units. It is now 27 units of 55 um, and a1 and a2 use 3
units each.

4.2 Reference amplifier conducting in power-down
------------------------------------------------

The first pd run at ff_hot drew 32 uA against the 25 uA limit. With vbp
pulled to vdd in power-down, the reference amplifier's input device on vref
conducted backwards from vbp into the pair and through the mirror diode to
vss, 26 uA. An NMOS footer under the amplifier's mirror, off in power-down,
removes the path. The two control inverters were lengthened to L 0.5 for
their leakage at 125 C. The pd bench now reads 5.5 uA at ff_hot, most of it
leakage of the core's logic (``benches/pd.sp``, schematic).

4.3 Transient run twice
-----------------------

In batch mode ngspice runs a ``.tran`` line of the netlist even when the
``.control`` block also calls ``run``, so every loop bench first ran twice
and its ``param`` measures failed on the second pass. Benches that measure
with ``.meas`` keep the ``.tran`` line and no ``run``; benches that post-process
in ``.control`` call ``tran`` there and have no ``.tran`` line.

4.4 DC tracking over mismatch
-----------------------------

The first fixed-seed mismatch run of the dc bench at tt (10 samples) gave
0.91% to 3.78% FS, four samples over the 2% limit. In the worst sample the
PMOS and NMOS DAC units were 1.3% and 2.2% under the reference master, which
alone is a 1.8% gain error, and an offset of 1.4% FS came from the fast-loop
path, which reaches the input through the resonator's finite DC gain. The DAC
sources, their masters and the reference amplifier's pair and mirror were
made nine and sixteen times larger in area at the same W/L.

4.5 Input feed-forward for DC tracking
--------------------------------------

With a0 = 1 + kf the loop's STF(DC) was 0.98, because with the resonator the
loop has finite DC gain and the 1-bit quantizer's effective gain is about
0.2, not one. The dc bench read 0.91% (tt) to 1.45% FS (ff_hot) with no
mismatch, and mismatch took it past 2%. The coefficient script now chooses
a0 after the search, for the least DC error averaged over input levels near
+-0.5 FS at every RC and delay point, within 1 dB of peak SQNR. It chose
a0 = 4.25, which took the ideal error from 1.56% to 0.39% FS at 0.9 dB of
SQNR, and Ra0 from 1.5 MOhm to 280 kOhm (``doc/coefficients.rst``).

4.6 Offsets of the fast loop
----------------------------

With a0 chosen for DC tracking, the mismatch run of the dc bench gave 0.25%
to 2.21% FS, one sample of ten over 2%, and the spread is now an offset.
Offsets inserted one at a time into the tt loop (10 mV each) moved the
tracking error by about 1.2% FS at the first integrator's input, 0.2% FS at
the second integrator, the summer and the comparator, and 0.4% FS at the
transconductor's input. An offset current into the summer's virtual ground
shifts v, x2 must move to cancel it, and x2 reaches the input through Rg1,
so each uA of gm output offset costs about 0.8% FS. A fixed-seed run of ten
track-and-hold and gm instances gave about 9 mV of th output offset and
0.4 uA of gm offset current (1 sigma), with the gm's output common-mode
current spread over +-6 uA. Longer (L 2) gm current sources halved the gm
offset, but with their L = 1 diodes the mirror ratio moved and left a
systematic -4.7 uA of output common-mode current, so the change was not
kept. The gm needs its own common-mode control and larger matched sources,
and the th buffer matched loads, to close the mismatch row.

4.7 Transconductor current and common mode
------------------------------------------

The first-cut gm carried 50 uA a side for about +-2 uA of signal, and
nothing held its output common mode. A fixed-seed run of 20 cells alone at
tt (outputs into a common-mode resistance of 26.5 kOhm, the summer's) gave
0.92 uA of output offset current and -1.2 to +11.5 uA of common-mode current
(one sigma, and range), which moved the virtual grounds by up to 0.15 V. The
standing current is now 10 uA a side, with tails of W 24, L 5 and fixed
loads of W 14, L 4 (7 uA). A sense-pair loop compares the outputs with vcm
and trims the other 3 uA of each load. Its PMOS diode is wide (W 20, L 2)
because a long one left the sense pairs' drains 0.14 V above their tails at
tt and the loop could not close. The same run now gives 0.19 uA of offset
and -0.6 to +0.2 uA of common-mode current.

4.8 Track-and-hold slowed by the transconductor pair
----------------------------------------------------

A W 20, L 1 input pair for gm halves its Vt mismatch, but its gate
capacitance on the track-and-hold's slave made th settle in 1.92 ns at
ss_hot (ss, 1.62 V, 125 C) against its 1.5 ns budget. This corner is not one
of the locked three and was found by the crossed-corner runs. The pair was
returned to W 10, L 0.5, the same W/L, and th settles in 1.13 ns there
(``make crossed``, core_blocks bench, schematic).

4.9 Coefficient search with the summer pole
-------------------------------------------

The pole depends on Rf, which depends on the searched kf, so it was measured
before and after each stage. The search with the pole of the first-cut loop
(0.157T) returned kf -0.329, which needs an 81 kOhm Rf in 2 units, with Ra0
in 9 units, Ra1 in 4, Ra2 in 5 and Rg1 in 8. The capacitor across Rf was cut
to 12 fF to hold the margin. With the pole measured on that loop (0.167T)
the state scales were reset and the feed-forward stage was rerun, which gave
a0 = 2.80. A second search with 0.167T moved kf to -0.387 and found no a0
within both the SQNR allowance and the loop-delay bound. Its loop-delay
costs ran from 0.9 to 19 dB over a0 steps of 0.05, from limit cycles of the
noiseless model, so the first search was kept (``doc/coefficients.rst``).

4.10 Simulator settings and the dc bench
----------------------------------------

Against a converged reference (reltol 1e-4, 125 ps step limit; KLU gives
the same figures), the default settings moved err_pos_pct_fs at mismatch
sample 9 by 0.56% FS (2.213 against 2.764), and the reference puts sample 6
at 2.089% FS. A 1 ns step limit with KLU, with or without reltol 3e-3, cut
the dc bench's CPU time by 40% to 60% but moved tracking figures by up to
0.60% FS. The loop's bitstream is chaotic and carries any numerical error
into the 512-clock means, so no setting was changed
(``doc/cpu_time.rst``, decks of the first cut).

4.11 Coefficient search with the drawn core's pole
--------------------------------------------------

With the drawn core extracted and 14 fF across Rf, the summer's pole is
0.179T / 0.227T / 0.144T at tt / ss_cold / ff_hot (stab bench), 16% above
the 0.157T the coefficients were searched with. With the coefficients
unchanged and that pole, the study's worst peak SQNR of the nine is 49.1 dB
against 50.3 dB with an ideal summer, and its loop-delay cost at tt is
3.0 dB against the search's 2 dB bound (``make coeffs`` stage
``--no-search``, model, ``doc/coefficients.rst``). A full search with the
new pole (``make coeffs``, seed 1, 40.1 CPU minutes) returned kf -0.255 and
a0 3.60, a worst of 49.4 dB (48.5 dB after the feed-forward stage) and a
loop-delay cost of 0.6 dB. Its kf needs Rf = 62.9 kOhm at the fixed GM,
23% less than now, and since the pole is mostly Rf times the capacitance
across it, that Rf would shorten the very pole the search assumed by about
as much. The result is not consistent with its own summer, so it was not
taken. The search has to model the pole as proportional to Rf (to the magnitude of kf at
fixed GM) before the next search is taken; until then the coefficients of
the schematic-pole search stand (``signoff/pending``, ``coeffs-pole``).

4.12 Transistor spectrum at ss_cold
-----------------------------------

``make main`` at commit 6c812ee (drawn core extracted, other blocks
schematic, -6 dBFS 500 kHz, 4096-point record) estimates 48.4 / 41.0 /
49.9 dB SNDR at tt / ss_cold / ff_hot. As a first split of the ss_cold
figure, the coefficient study's loop (``rotsa.loop.simulate`` with the
realized coefficients of ``python/rotsa/loop.toml``, the same record length
after 80 settling clocks and the same SNDR estimator) was run at each
corner's own RC factor (1.00 / 1.24 / 0.80), its loop delay and kf from the
extracted core (1.063 / 1.098 / 1.050 clocks; 0.303 / 0.372 / 0.254,
``doc/core.rst``) and its summer lag and hold (``python/rotsa/summer.toml``),
at amplitudes of 0.47 to 0.53 FS. The script was a one-off and is not kept.
It gives 49.2 to 50.9 dB at tt, 45.1 to 48.9 dB at ss_cold and 50.8 to
52.9 dB at ff_hot. So most of the fall at ss_cold belongs to the loop at
that corner (slow integrators, a slow summer pole and a longer delay
together), and the transistor figure lies a further 4 to 8 dB below the
loop there against 1 to 3 dB at the other two corners. That remaining part
is not explained yet; the real-number model is to take it apart
(``signoff/pending``, ``spectrum-ss-cold``).

4.13 Model against the transistor spectra
-----------------------------------------

The model's spectrum run (``python3 -m rotsa.model spectrum``, the record
of the main bench: -6 dBFS at 500 kHz, 4096 points after 64 settling
clocks, each corner's own RC, block figures of ``signoff sim
signoff/rotsa.toml blocks`` at commit 9a94aac, model of commit 9e507d0)
estimates 48.8 / 46.5 / 51.6 dB SNDR at tt / ss_cold / ff_hot against the
transistors' 48.4 / 41.0 / 49.9 dB (``make main``, commit 6c812ee). The
model lies 0.4 dB, 5.5 dB and 1.7 dB over the transistors at tt, ss_cold
and ff_hot. With 32768 points the model gives 49.6 / 45.3 / 51.0 dB, so a
4096-point estimate moves by about 1 dB. The model now
explains most of the fall at ss_cold (slow integrators, slow summer and a
longer delay, as 4.12 found), and 5 dB of it remain. The transistor
spectrum at ss_cold shows its second harmonic near 1 MHz at about
-50 dBFS, which the model's does not. The model carries the even terms of
the fast loop's measured curve, so an even-order error elsewhere, such as
unequal rising and falling DAC edges, which the blocks bench does not
measure apart, is the first candidate (``signoff/pending``,
``spectrum-ss-cold``).

A fast-loop gain of 0.6 times the measured one, in the direction of the
coefficient study's optimum near kf = 0, was run on the model of commit
c56683f on top of ``doc/attempts/sndr-1.rst`` (``--times`` on every term of the curve). Its
worst of the nine is 46.16 dB at ff_hot and rc_spread 1.25, 2.6 dB under
that attempt, so the drawn fast loop's gain is kept.

4.14 Bitstream mean read from the waveform
------------------------------------------

The dc bench took the bitstream mean as the average of the v(bs) waveform
over each window, and the agree bench compared that with the model's bits.
The retiming flip-flop's output rises 412 ps and falls 496 ps after the
clock at tt, 597 ps and 764 ps at ss_cold, so every high run of the
bitstream lasts 84 ps or 167 ps longer than its bits, and with 0.125
rising transitions a clock at +-0.5 FS the waveform's mean stood 0.26%
and 0.53% FS above the bits' at both signs. Reading the bits of the same
runs at mid-period gave exactly +0.5 and -0.5 at tt and at ss_cold, at
any phase from a quarter to 0.95 of the period, while the waveform gave
0.50259 / -0.49741 and 0.50535 / -0.49465, the figures that the sign-off
printed (dc bench of benches/dc.sp as in commit 64e0cfd, run again here
with v(bs) written out; drawn core extracted). The model agreement row had
0.93% FS of its 1% at ss_cold mostly from this. The dc and wake benches now
write v(bs) and read their bits in a post script
(``python/rotsa/tracking.py``), the agree bench reads its transistor run's
bits the same way, and the waveform means are still printed as
wave_mean_pos and wave_mean_neg for comparison. The dc deck's transient
and measures moved into its control section, as in the wake bench, so that
wrdata can follow the run; a first version that kept its .meas lines beside
a control-section tran measured twice, and the second pass printed "failed"
for every param measure.

The transient run from the control section does not follow the old one
exactly: at tt the waveform mean of the first window moved in its sixth
digit (0.502586 against 0.502584) and that of the second from -0.49742 to
-0.49519, and one bit of the second window changed. The loop is chaotic,
so a run that differs in its last digits is a second trajectory of equal
worth (``doc/cpu_time.rst``, 4). In the clean-clone run of commit 8c75c8b
the bits give 0.39% / 0% / 0.78% FS of DC tracking at tt / ss_cold /
ff_hot, 0% to 1.17% FS over the ten mismatch samples (sample 4, three bits),
0% / 0% / 0.39% FS of tracking after ready, and 0.39% / 0.39% / 0.78% FS of
model agreement, against 0.26 / 0.54 / 0.83, 0.26 to 1.22, 0.26 / 0.56 /
0.19 and 0.26 / 0.93 / 0.83 from the waveform in the run of 9e507d0. The edges stay as drawn:
no figure of the specification depends on the output's edge timing, and
a decimation filter reads the bits.

The DAC's own edges are nearly equal. In the blocks bench's fast-loop
deck (clean-clone run of commit 9e507d0, edges 1 to 5), the midpoint of
the DAC current's step comes 457 ps after the clock for a +1 decision and
443 ps for a -1 at tt, 681 ps and 669 ps at ss_cold, and 383 ps and 358 ps
at ff_hot, because d and db switch with opposite asymmetries. A 12 ps
difference at ss_cold, smaller than at ff_hot, does not single out
ss_cold, so the second harmonic of the ss_cold spectrum
(``spectrum-ss-cold``) needs another cause.

5. Model
========

5.1 Model builds that disagreed
-------------------------------

The first model gave different bitstreams in Icarus and in Verilator (46.7
against 53.1 dB on one record). Three causes were found and fixed. A
nonblocking assignment with an intra-assignment delay held up the whole
stepping process in the Verilator build, so the bitstream output is now
set in the step in which the DAC switches. A product with $realtime reads
0 in the Verilator build, so the time is read into a variable first. And
the record bench's clock edges and input updates shared time slots with
the model's steps, so the order of the processes decided which value a
step saw. The steps now lie half a step off the clock's grid (25 steps a
clock, whole femtoseconds), the input changes on the grid and the bench
samples three quarters of a clock after the edge. Both builds now give the
same bits, and the model benches use Verilator, about 40 times faster.

5.2 Sign of the comparator's offset
-----------------------------------

The blocks bench gives the comparator's offset as the input at which its
decision flips, and the model of commit c56683f decided on v plus that
offset, so it flipped at minus the offset. The offset is about 0.1 mV, at
the bench's resolution, but the loop is chaotic, and the fix (commit
9e507d0) moved the model's peak SNDR by up to 0.8 dB at single points, as
the limit cycles change (worst of the nine 47.33 dB against 48.07 dB).
The attempts on the sndr row (``doc/attempts/``) were run before the fix,
and their tables are kept as run.

5.3 A bench run near its time-out
---------------------------------

The project's CI ran ``.ci/run`` on commit 64e0cfd for 6322 s and ended
with ``SIGNOFF FAIL`` for ``signoff/rotsa.toml``, its spec check failed,
while the same clean-clone run here, on commit 9e507d0 with the same code,
ended ``SIGNOFF OPEN`` in 5040 s. The part of CI's output that was kept
does not name the failed item. The figures do not move between the two
machines: the core's comp_decision, a transistor figure, printed the same
seven digits in both runs. What does change with the machine is the time a
run takes, and the pd run, which simulates the routed sequencer's standard
cells, took 1595 s of wall time here against the 30 minutes that a deck
run gets when its bench sets none; with CI's run about 25% longer in all,
it would pass 30 minutes. Every other run had at least twice its time in
hand (dc 1491 s of 60 minutes at most). The pd bench now gets 60 minutes.
A check that times out fails, so this is the cause that the evidence
points to, not one that was seen.

6. Sign-off run time
====================

6.1 The flow hung with TERM unset
---------------------------------

A clean-clone ``.ci/run`` started without TERM stopped for 21 minutes at
Yosys's abc step in the flow bench, until it was ended. ``flow/run.sh``
gave the tools a temporary folder inside the run folder, and under
signoff's run folders that path is over 45 characters long, which abc does
not survive when TERM is unset or dumb. The script now makes a short
temporary folder under /tmp for each run and removes it on exit. The flow
bench ran to its end with TERM unset in 101 s of user time (``env -u TERM
signoff sim signoff/rotsa.toml flow --corner tt``, commit 1f44544) with
the same figures as before.

6.2 Magic's netlist doubled every loop transient
------------------------------------------------

The extracted core has every wide device as its fingers and keeps its
shorted dummies, 71 BSIM4 instances more than the schematic, and each loop
transient took about twice the schematic core's time at the same time
points and iterations. The benches now simulate the core's extraction with
parallel fingers merged and dummies dropped (``doc/core.rst``, section 3),
which gives the same core figures to every printed digit and the same bias
points within 1.5 uV.

6.3 The sequencer's cells on a replayed clock
---------------------------------------------

The pd bench runs the loop with the sequencer in Icarus, then the routed
sequencer's standard cells alone on the clk_seq and pd that the macro
delivered (``python/rotsa/powerdown.py``). The first replay, a smooth source
with a 2 ns step limit, stepped over the clock edges: the cells' flip-flops
never saw them, int_rst stayed high and ready never rose, and the bench's
check that the cells follow the sequencer within half a clock failed. The
replay is now a PWL source whose corners are breakpoints. Its corners are
kept within 20 mV of the recorded waveform; at 1 mV every ripple of the
recorded clock became a breakpoint and the cells' run took 379 s of CPU at
ff_hot against 125 s.

6.4 The agree bench's copy of the dc deck
-----------------------------------------

The first clean-clone run with the CPU lines (commit 9ce86b3) failed the
model_agreement row at all three corners with no value. Every deck now
ends with ``shell sh $ROOT/benches/cputime.sh``, and signoff replaces
$ROOT with the project's folder in the decks it runs, but the agree bench
inlines benches/dc.sp itself, so ngspice met $ROOT as an unknown variable
after the transient and the log check failed the run. The decks that
python/rotsa runs outside signoff's benches (the agree bench's dc run, the
pd bench's two runs and the settings replay) are now assembled by one
function, ``ngspice.corner_deck``, which replaces $ROOT as signoff does.

7. Repairs of the drawn circuit
===============================

7.1 Summer ringing
------------------

The summer's virtual grounds carried about 190 fF each (Ck0 57 fF, the
two-stage ota_sum's input pair 55 fF, the extracted core's gm port 82 fF,
wires 5 fF) against 14 fF across Rf, so the feedback factor fell from
0.54 at DC to about 0.07 at high frequency. Against the Miller amplifier's
1.15 GHz that put the crossover near 100 MHz, between the pole and the zero
of the feedback network, and the step rang with a damping near 0.5: 16%
overshoot at ss_cold and 1% settling in 12.2 ns to 17.2 ns (stab bench).
ota_sum became a single folded-cascode stage compensated by its load, and
the capacitor across Rf went from 14 fF to 8.5 fF (Rf Cf 0.69 ns). The step
now settles to 1% in 2.87 / 3.34 / 2.88 ns at tt / ss_cold / ff_hot with
at most 0.36% overshoot, fitted natural frequency 255 / 223 / 290 MHz and
damping 0.85 / 0.86 / 0.90 (``signoff sim signoff/rotsa.toml stab``, commit
60d6523, drawn core extracted).

7.2 Common-mode range of the folded cascode
-------------------------------------------

The first folded cascode mirrored its fixed top current from an
uncascoded PMOS diode at 1.2 V of drain-source voltage against 0.25 V on
the copies, and came 11% to 30% short at ss_cold. The common-mode loop ran
out of range, the outputs sat up to 0.4 V low, pulled the virtual grounds
down with them through Rf, and the tail went into triode. The top and
common-mode diodes are now cascoded, the NMOS mirrors run at L 1, and the
common-mode loop steers a small share of the top current from its own
160 uA tail.

7.3 Reference amplifier starved at ss_cold
------------------------------------------

dac_ref's pfet_01v8 pair, its gates at vref = 0.5 V, left its tail 2.8 mV
at ss_cold, so the reference loop's gain collapsed (unity-gain frequency
1.5 MHz) and the amplifier gave most of the input noise (426 uV over 1 kHz
to 2 MHz at ss_cold against the 150 uV budget). The pair is now
pfet_01v8_lvt in weak inversion, body at vdd, into lvt NMOS diodes, which
leaves the tail at least 0.17 V over its vdsat at every corner, crossed ones
included (stab, tail_margin_ref_v), and a unity-gain frequency of 12.5 MHz
to 19.8 MHz. Its output is a mirrored node, since vbp spans 0.30 V
(ss_cold) to 0.88 V (ff_hot), which a five-transistor stage with lvt inputs
cannot reach at ff_hot.

7.4 DAC and reference noise
---------------------------

An RC filter on a DAC gate adds about 0.6 kT/C in band, and each DAC source
multiplies its gate noise by gm Rin (3.7 on the PMOS side, 4.5 on the NMOS
side). The filter capacitors are 46 pF of MIM per side, which keeps the
filters near 40 uV at the input. The masters' noise reaches the DAC one to
one in band, so they run at four times the DAC current into Rref = Rin/4,
which halves it, and the NMOS sink's area went up four times (W 24, L 6)
for its flicker noise. The input noise is 138 / 138 / 142 uV at tt / ss_cold
/ ff_hot (blocks bench, commit a4e6677), against 274 / 426 / 275 uV before,
and the DAC's own sources (102 uV) are now its largest share.

7.5 Filter nodes after a long power-down
----------------------------------------

The first filter left the loop node and the filter capacitors floating in
power-down, so leakage through the off lvt cascodes set their voltage, far
from the operating point after a long power-down. The wake bench starts
from that state, and at int_rst release the NMOS sink read 78% high at tt,
18% at ss_cold and 9% at ff_hot. The bypass of the filter resistors while
int_rst is held cannot recharge 46 pF from the amplifier's 20 uA to 40 uA
in the 0.1 us between the bias's start and the release. The held masters,
blocked only by off lvt cascodes, also raised the power-down current at
ff_hot from 6 uA to 15.3 uA.

7.6 Supply impedance in the loop benches
----------------------------------------

The loop benches now feed the macro through 1 nH and 0.5 Ohm in each rail.
Placing the macro's vss behind its inductor gave every NMOS source and bulk
a node off ground, and the 2 us cut of the dc deck took 22% more analysis
time for the same circuit. The macro's vss is now the reference node and
the SoC's ground moves against it (``doc/cpu_time.rst``, section 13). The
transistor spectrum at tt (``signoff sim signoff/rotsa.toml main --corner
tt`` on the circuit of commit bc39fd1, with the impedance in its first form,
the macro's vss behind its inductor, which is the same circuit) reads
48.47 dB with it and 48.44 dB without, so the 69 mV of ringing on the
macro's pins does not show in band.

7.7 Comparator against the retiming flip-flop
---------------------------------------------

At ff_hot a large input makes the comparator's decision fastest, and the
flip-flop, clocked on the same edge, must still take the decision before
it. The race bench (``benches/race.sp``, extracted core with the DAC
switches as its load, +-0.4 V alternating at every edge) finds q moving
213 ps after the flip-flop's clock at ff_hot (266 ps at tt, 383 ps at
ss_cold) and no bit taken a clock early. Its kickback into v, through the
bench's 200 Ohm, averages 0.13 mV to 0.18 mV over the 200 ps after the
comparator's clock edge while it decides +1 mV, and differs by -11 / -10 /
+5 uV at ff_hot / tt / ss_cold between a previous decision high and low,
so the comparator carries no memory into v worth modelling.

7.8 Coefficients searched with the second-order summer
------------------------------------------------------

The coefficient study and the model now carry the summer as a second-order
response fitted to its step at each corner (``python/rotsa/summer.toml``),
referred to RC 1.00 and taken at the slowest corner on the grid (f_n0 =
1.813 per clock, zeta 0.904, ff_hot, for the summer of commit 60d6523).
With it the realized coefficients gave 48.5 dB worst of the nine RC and
delay points, a loop-delay cost of at most 1.2 dB and 0.23% FS of averaged
DC error (``make coeffs`` stage ``--no-search``). With the summer as it
now stands (f_n0 = 1.741 per clock, zeta 0.889) they give 49.1 dB, 1.9 dB
and 0.23% FS (``doc/coefficients.rst``). The whole search was run again
with the first of these responses (``python3 -m rotsa.coeffs``, seed 1, 1600 + 10
evaluations, 22.5 CPU minutes, the study of commit 2a3ca38). Its optimum,
a1 1.132, a2 0.324, g1 0.003656, k0 1.930, kf -0.293, reaches 49.7 dB
worst of nine with a loop-delay cost of 0.1 dB. Its feed-forward stage found
no a0 among its eight finalists that kept the SQNR allowance, the
loop-delay bound and the swings at once, so it fell back to a0 = 1 + kf,
which leaves 1.17% FS of DC error in the model, half the tracking limit
before any circuit error, and Ra0 could not be laid out in its nine units.
The realized coefficients are kept: the search's 1.2 dB at the noiseless
model's worst point does not pay for a fivefold DC error, and a new a0
stage would need its own rules first.

7.9 Model against the transistor spectra after the repairs
----------------------------------------------------------

``make main`` at commit a5bdcfe (folded-cascode summer, new reference
amplifier and filter, 40 fF hold capacitors with their shield and gm's
level shift, drawn core extracted, other blocks schematic, supply through
the package) estimates 48.75 / 45.77 / 52.63 dB SNDR at tt / ss_cold /
ff_hot. The model's spectrum run on the same record (``python3 -m
rotsa.model spectrum``, block figures of ``signoff sim signoff/rotsa.toml
blocks`` at the same commit and corner) gives 48.94 / 47.19 / 51.89 dB,
within 0.19, 1.42 and 0.74 dB. The second harmonic that the ss_cold
spectrum showed at about -50 dBFS now lies at -84.7 dBFS (model -78.2
dBFS). Between the summer's and reference's repair and the core's, the same
comparison at ss_cold gave 42.91 dB for the transistors and 42.89 dB for
the model, so the 5.5 dB that the model missed before came from the
summer's ringing, which the model took as a lag, and the starved
reference; the 3 dB gained since then came from the track-and-hold's
held-output error (hold_feedthrough 19.2% to -3.5% at ss_cold), which the
model carries.

7.10 Held output of the drawn track-and-hold
--------------------------------------------

th's 5 fF slave capacitors sat beside the master's input switches and its
input and output port tracks ran side by side, so the held nodes carried
7 fF to the attenuator's output and 4.6 fF to the master's bottom plate,
and 19% to 28% of the next input reached the held output. The slave
capacitors are now 40 fF beside their switches at the port edge, with a
vss track between th's input and output ports that continues under the
core's bus between its taps. Two more couplings showed once the slave had
moved: the clkb riser of th's inverter lay beside thn only (0.89 fF
against 0.15 fF, a 16 mV differential step at every hold), fixed by
placing the inverter last in its group, and the held-output and
attenuator-output taps ran parallel under the bus, fixed by the shield's
continuation. At ss_cold the held output still moved late in the track
phase, a memory of 5.4% against 0.8% for the schematic: the held outputs
ran side by side through the bus with 14.2 fF between them, and the slave
NMOS has almost no overdrive at a 0.93 V output at 1.62 V and -40 C. rstb
now runs between thp and thn and the slave PMOS is W 6, which leaves 2.5%
of memory and an error of -2.63% at ss_cold (``doc/attempts/``,
th-coupling-1 to -3). The rest comes from the master's top plates, which
float while it holds and pick up the attenuator's outputs through 0.5 fF
to 2.9 fF while the slave still tracks.

7.11 Transconductor common mode
-------------------------------

gm held the summer's virtual grounds 60 mV to 100 mV above vcm with a
sense pair of W 0.5 against W 6, whose small device spreads its threshold
by about 11 mV against 0.11 V of summer tail margin at ss_cold. The sense
pairs are now equal (W 4, L 0.5, lvt) with 34 kOhm of res_high_po in their
sources setting the level shift. The diode-loaded common-mode loop has a
gain near one against the summer's virtual grounds, so the load devices
went to W 18 to hold about 80 mV. ``make mismatch`` (the dc bench at
ss_cold over its ten fixed-seed samples, commit e0c719e) reads the summer's
tail margin at 0.091 V to 0.114 V, with the virtual grounds' offset spread
by 6 mV. gm's two output tracks, which ran adjacent across the strip with
15.5 fF between them, now have an empty track between them, and each
virtual ground's wiring fell from about 47 fF to 39 fF.

7.12 Reference filter after a long power-down
---------------------------------------------

With the filter nodes left floating in power-down (7.5), vbl and vbp
drifted to their leakage balance (0.40 V against 0.571 V at tt) and vbd
and vbn to the supply, and the W 2 / W 4 bypass gates sat near cut-off at
mid-rail at 1.62 V, so vbn lagged vbd by up to 0.1 V. In power-down,
keepers now hold vbl at a small copy of m0's current density, fed with
0.3 uA to 0.5 uA, and vbd through a mirrored copy of mn0, and the bypass
gates are wide lvt devices. Switches in the masters' legs open in
power-down (an NMOS at mc0's drain outside the sensed node, a PMOS at m1's
drain), since with the masters held only by off lvt cascodes the
power-down current at ff_hot had risen to 15.3 uA. Switching the masters
off alone moved the leakage balance further (vbl to 1.86 V at ff_hot, over
1.5 us to recover), which is why the keepers are needed with them. A first
NMOS switch at vbd had its source at 0.79 V, stayed nearly off at 1.62 V
from body effect and cut the DAC's sink by 0.6%, so that switch is a PMOS
at m1's drain. The keepers' and switches' 0.5 pF of gates on the pd net
shared with the core moved the comparator's decision at 0.1 mV at ff_hot,
so a local pd inverter inside dac_ref drives them. At release the DAC
current is now within +0.25% / -0.32% / +0.48% of its final value at tt /
ss_cold / ff_hot (wake bench, commit 4305dd6, against +78% at tt before),
and the power-down current at ff_hot is 8.18 uA. The filter resistors went
from 10 um to 9.4 um, which puts the filter's corner between 1.04 MHz
(ff_rc_high) and 1.92 MHz (ss_rc_low) over all eight corners.

7.13 Summer linear swing
------------------------

The first folded cascode's cascode gates came from high-density diodes,
the PMOS one W 1 L 0.5 against cascodes of L 0.15, which left the top
sources 0.08 V (ss_cold) to 0.21 V (ff_hot) over their saturation voltage,
and the top sources and cascodes themselves had 0.13 V to 0.28 V of
saturation voltage. The summer's linear swing (blocks bench, sum_swing_v)
read 0.95 V at ss_cold and 0.86 V at ff_hot, under the 1.0 V of the plan
and near v's 0.8 V at ff_hot. The top sources and PMOS cascodes are now
twice as wide and the PMOS cascode bias is one W 0.42 L 0.15 finger at
about five times the cascodes' current density, which leaves 35 mV to
90 mV over the top sources' saturation voltage; the swing is 1.11 V at
ss_cold and 1.10 V at ff_hot (commit 7b3da20). Four such fingers left
20 mV and settled in 3.58 ns at ss_cold, and a lower NMOS cascode bias
lowered the ff_hot swing, since the gain at zero output falls with it.

7.14 Summer tail margin
-----------------------

At ss_cold the W 40 input pair needed 0.734 V of Vgs with the virtual
grounds at 0.878 V, which left the tail 0.088 V over its saturation
voltage. The pair is now W 52 (11 mV less Vgs), and the CMFB pair is
unequal (M11 twice M10) with the fixed top current cut to 58 times ib, so
the output common mode sits about 30 mV over vcm at ss_cold and about
90 mV at ff_hot, and Rf carries about half of it to the virtual grounds.
The margin is 0.111 V at ss_cold, and at least 0.084 V over the ten
fixed-seed samples of the stab bench there. The NMOS cascodes went from
W 24 to W 16, because at W 24 two of those samples settled in 4.3 ns to
4.6 ns.

7.15 Summer damping across the crossed corners
----------------------------------------------

The summer's damping moves with the amplifier's output conductance (its
DC gain is 34 dB at ff against 40 dB at ss, and runs at tt's passives and
temperature gave zeta 0.76 with ss devices and 0.92 with ff) and with Cf,
a 1.9 um MIM square whose value changes by 1.51 times between the
capacitor corners because the edge allowance adds to its area (zeta 0.74
at cap_low, 0.90 at cap_high). ss_rc_low (zeta 0.67, 3.4% to 6.0%
overshoot) and ff_rc_high (zeta 1.08, 6.3 ns) are the two extremes, and
ss_hot settles in 4.0 ns to 4.4 ns. A larger Cf met ss_rc_low but took
ss_cold to 4.24 ns, extra load capacitance narrowed the spread by 6%, L
0.25 cascodes removed the device-corner effect but cut ss_rc_low's phase
margin to 54 degrees and the ff_hot swing to 0.94 V, and 20% more tail
current took ss_cold to 3.53 ns. An amplifier whose gain holds at the ff
corners, a Cf with less edge spread and more crossover at the slow
corners remain to be tried (``signoff/pending``, ``summer-step``).

7.16 The conv bench's swing on close time points
------------------------------------------------

The conv bench took each integrator amplifier's linear swing with deriv on
the loop transient's own time points. The clock breakpoints can leave two
of them almost on top of each other, deriv's fit then failed, and neither
swing nor the power was measured. With the second ota_sum this happened at
tt. The swing is now computed on a uniform grid made by linearize, which
moves the figures by under 15 uV on an identical circuit.

7.17 Common-mode margin of the summer over mismatch
---------------------------------------------------

The stab bench at ss_cold over its ten fixed-seed samples (``signoff sim
signoff/rotsa.toml stab --corner ss_cold --samples 10``, commit 7b3da20)
reads pm_cmfb as low as 38.9 degrees (the summer's common-mode loop,
sample 3) and 44.4 degrees (int2's, sample 1), against 67 to 74 degrees
without mismatch. The ota_sum of commit 2a3ca38 fell to 38.4 degrees on
the same seeds, so the weakness predates the second pass. The locked
pm_cmfb row has no samples and is met at every corner; the figure stands
in ``signoff/pending``.

8. Wake-up
==========

8.1 Reference filter after the supply ramp
------------------------------------------

The wake bench starts from an operating point with pd high, a power-down
of unlimited length in which the keepers of 7.12 have already set the
filter nodes. After the supply ramp the 46 pF capacitors start at the
rails instead, vbp at vdd and vbn at vss, and in power-down only the
keepers' 0.3 uA to 0.5 uA move them, over 140 us to 420 us. With pd
released 0.3 us after the ramp, the reference amplifier's 40 uA had moved
vbl and vbp from 1.80 V to 1.48 V (0.57 V at the operating point) when
int_rst fell 0.38 us later, vbn was still at 6 mV, the DAC was off, both
integrators ran into the rails, and ready rose on its count during the
overload. The powerup bench, added for this case, read 15.63% / 33.98% /
5.86% FS of tracking error at tt / ss_cold / ff_hot with the DAC 100% off
at release (``signoff sim signoff/rotsa.toml powerup``, commit b1af85b).

While int_rst is held and pd is low, dac_ref now pulls both filter nodes
from the rails. A 1/8 copy of m0 feeds a 96 kOhm res_high_po, which tracks
Rref, into an inverter, and an NMOS pulls vbl and vbp down at about
0.7 mA until m0 carries about 60% of its current; the reference loop
settles the rest. A 1/6 copy of mn0 against a 0.156 copy of m1 drives an
inverter with a threshold near 0.6 V, and a PMOS pulls vbd and vbn up at
0.6 mA to 1.9 mA until the sink is within about 6% of its current; mn0
settles the rest and takes back the overshoot. Both senses are off outside that window, so the power-down
current and the conversion see only their gates.

Three versions failed on the way. A trip that compared the copy of m0 with
a copy of the bias current fired after a settled power-down, because the
bias cell's lightly loaded outputs reach up to four times their current
during its start-up, and it pulled vbl 0.13 V under its operating point. An
NMOS source follower pulling vbd had too little headroom at ss_cold: vbd
stopped 40 mV low with the reference copy of m1 in triode. And with int_rst
held for 48 clocks the last approach of the sink master, whose time
constant is about 0.1 us at ss_cold (46 pF against mn0's gm), left the sink
0.6% to 5% low at the release there. The sequencer now holds int_rst for
80 clocks and raises ready 32 clocks after the release, at clock 114 as
before; with every block biased the loop tracks within a few clocks of the
release. The powerup bench then read 0 / 0.78 / 0.39% FS with the DAC
within 0.13 / 0.12 / 0.07% of its final current at release, and the wake
bench 0 / 0.39 / 0.39% FS and 0.11 / 0.13 / 0.05% (``signoff sim``,
commit 2edfcf0, drawn core extracted). A study of both benches at three
crossed corners, in a configuration outside the repository that adds them
to ``crossed/crossed.toml`` (schematic core, commit c50de52), put the DAC
within -0.15% (ss_hot), +0.34% (ff_rc_high) and -0.01% (ff_cold) of its
final current at release, where the wake bench had read -2.6% and +2.3%
at ss_hot and ff_rc_high with int_rst held 48 clocks.

8.2 Summer bias at the integrators' release
-------------------------------------------

ota_sum's ib line carried the gates of its W 2000 tail, its two W 400
sinks, its W 320 common-mode tail and their copies, W 3400 at L 1 in all.
pd pulls the line to 0 V and the bias cell's 10 uA recharged it, so the
summer's supply current reached 90% of its final value 0.68 us after pd
fell at tt and 0.99 us at ss_cold. At ss_cold the summer gave no output
when the integrators were released, v stayed near zero while x1 and x2 ran
to about 1.6 V, and the loop came out of the overload about 40 clocks after
ready. The conv bench did not show it, because it released int_rst from a
source long after pd had fallen. It now wakes the macro through pd and the
sequencer and reads its window from ready, and with int_rst held 80 clocks
it read 124.9% and 127.6% of linear swing for x1 and x2 at ss_cold against
80% (``signoff sim signoff/rotsa.toml conv``, commit 4177ee5).

The bias cell's output to the summer is now twenty times its core current,
100 uA, and ota_sum's ib diode is W 200, so every copy keeps its current
density while the line charges ten times faster. At ss_cold the macro's
supply current over the clock before the release is 2.94 mA against
2.93 mA late in the window, where it was 1.62 mA before (wake bench,
idd_release_ma and idd_end_ma), and the conv bench reads 34.9% / 30.3% / 47.2% for x1 and 17.9% / 13.9% / 33.8% for x2
at tt / ss_cold / ff_hot. The summer's step, tail margin and phase margins
read as before (stab: 3.23 / 3.79 / 3.09 ns, 0.104 V at ss_cold), and the
power at tt rises by 0.17 mW to 7.41 mW (``signoff sim``, the circuit of
commit c50de52, drawn core extracted).
