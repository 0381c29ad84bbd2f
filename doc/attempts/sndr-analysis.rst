Peak SNDR row: analysis
=======================

1. Row and result
-----------------

The specification asks for a peak SNDR of at least 56 dB in 2 MHz, on the
model, at every corner, with the integrator time constants at 0.75, 1.00 and
1.25 of nominal. The real-number model of the drawn circuit gives 47.33 dB
at its worst point (ff_hot, rc_spread 1.25, -2 dBFS), 8.7 dB under the
limit, and 51.3 to 52.8 dB at nominal RC. The coefficient study's
behavioural loop, with ideal blocks and the drawn core's summer pole, gives
49.1 dB at its worst. Three recorded attempts on the model (sndr-1 to
sndr-3, run before a fix of the model that moved single points by up to
0.8 dB) reached 48.72 dB at best, a change that is not built. The limit is
not eased. The row stays printed as unmet with the drawn circuit's figure.

2. Figures
----------

The table below gives the model's peak SNDR in dB at each corner (rows) and
rc_spread (columns), with the input amplitude of the peak in dBFS in
parentheses. Each figure is the highest over -15 to 0 dBFS in 1 dB steps of
a 500 kHz tone, with a 32768-point 4-term Blackman-Harris FFT after 1024
settling clocks, and includes the circuit noise estimated from .noise.

=======  ===========  ===========  ===========
Corner   0.75         1.00         1.25
=======  ===========  ===========  ===========
tt       51.18 (-7)   52.44 (-3)   47.95 (-2)
ss_cold  50.66 (-6)   51.33 (-6)   49.76 (-2)
ff_hot   50.76 (-7)   52.75 (-3)   47.33 (-2)
=======  ===========  ===========  ===========

The model is ``model/rotsa_model.sv`` at commit 9e507d0, run by
``PYTHONPATH=python python3 -m rotsa.model sndr --blocks BLOCKS
--rc-spread S`` with the block figures of ``signoff sim signoff/rotsa.toml
blocks --corner C`` (commit 9a94aac, drawn core extracted, other blocks
schematic). The sign-off run of the ``sndr`` row makes the same figures
with its own block runs. The model takes each OTA's gain, bandwidth and
swing, the summer's gains, k0 path, pole and swing, the fast loop's
measured curve, hold memory, coupling and timing, the comparator's offset,
the DAC's current and the loop delay from those runs, and adds the input
noise estimate as a seeded white source (274 uV at tt and ff_hot, 426 uV at
ss_cold, most of it from the DAC, ``doc/design_notes.rst``, 2.4).

The behavioural loop of the coefficient study (``doc/coefficients.rst``,
``make coeffs``) gives 49.1 dB at its worst RC and delay with the drawn
core's summer pole and 50.3 dB with an ideal summer, without circuit noise.
The two agree within about 1 dB. The figures at rc_spread 1.25 move by
about 1 dB between runs of one loop, because the noise and the 1-bit
quantizer change its limit cycles.

3. Why the row is out of reach
------------------------------

The comparator and the retiming flip-flop get a whole clock, so the DAC pulse
for sample n starts at (n + 1)T + tau and the loop delay is 1.0T to 1.3T.
With a delay of one clock or more, the output y[n + 1] cannot depend on the
quantization error e[n]. Every realizable NTF therefore has h1 = 0, that is
NTF(z) = 1 + h2 z^-2 + ..., whatever the coefficients. The fast loop does not
change this (Rotsa design review, finding R1). It only adds an NTF zero at
-kf, and its inner loop must be stable by itself, so the magnitude of kf stays below one
with margin. The model confirms h1 = 0 at every delay.

A second-order 1-bit loop at OSR 32 with h1 = 0 peaks at about 52 dB at
nominal RC, which the middle row of the table shows. The same loop with
less than half a clock of delay reaches about 59 dB (Rotsa architecture,
section 1). The RC spread costs a further 2.5 dB at RC 1.25, where the loop
gain in band is lowest. No choice of a1, a2, g1, k0 and kf in the bounded
search, with a0 = 1 + kf, moved the worst of the nine figures above 49.7 dB.
The larger a0 needed for DC tracking costs about 1 dB more, and the worst
figure then falls at RC 0.75 and 1.30T.

4. What would reach the row
---------------------------

The row needs about 7.5 dB more than the worst figure, and 4 dB more even at
nominal RC. Any one of the following would give it, and none is in the
present architecture:

* a loop delay under about half a clock, which needs a comparator that
  decides within half a clock at ss, -40 C and 1.62 V, the case the fast
  loop was chosen to avoid;
* a multi-bit quantizer with a calibrated DAC, planned for a later release;
* a third-order loop filter, or a higher clock rate for a larger OSR;
* tuning of the RC time constants, which recovers the 2.5 dB spread loss but
  not the 4 dB at nominal.

5. Attempts on the model
------------------------

Three changes aimed at the worst corner and spread were tried on the model,
each on top of the one before, and are recorded in sndr-1 to sndr-3. They
were run at commit c56683f, before the comparator's offset took its right
sign (``doc/design_notes.rst``, 5.2), when the design as drawn gave 48.07 dB
at its worst point. The table below gives the worst of the nine points
after each, from those runs.

=========================================  ==========  ================
Change                                     Worst (dB)  Where
=========================================  ==========  ================
Design as drawn                            48.07       ff_hot, 1.25
1. Track-and-hold without its coupling     48.72       ss_cold, 1.25
2. Summer time constant halved             47.58       tt, 1.25
3. Loop delay of exactly one clock         47.55       ff_hot, 1.25
=========================================  ==========  ================

None of them moves the worst point by more than the run-to-run spread of
about 1 dB, as section 3 expects. A fast-loop gain cut to 0.6 of its value
on top of attempt 1, the direction of the study's optimum near kf = 0, was
run as well (``--times GM_G1=0.6`` and the other curve terms, same blocks):
its worst of the nine is given in ``doc/design_notes.rst``, 4.13. The
drawn circuit stands at 47.33 dB with the present model, and the best of
the attempts is 48.72 dB.

