Peak SNDR row: analysis
=======================

1. Row and result
-----------------

The specification asks for a peak SNDR of at least 56 dB in 2 MHz, on the
model, at every corner, with the integrator time constants at 0.75, 1.00 and
1.25 of nominal. The loop as designed is expected to fall short of this row.
Its worst-case figure is 48.7 dB of peak SQNR, 7.3 dB under the limit. The
loop search alone reached 49.6 dB, and 0.9 dB of that was given up to set
the input feed-forward a0 for DC tracking. The limit is not eased. The row
stays printed as unmet with its best figure, and three recorded attempts on
the model go with this analysis.

2. Figures
----------

The table below gives the peak SQNR in dB of the realized loop at each RC
factor (rows) and loop delay (columns), with the input amplitude of the peak
in dBFS in parentheses. Each figure is the highest over -15 to 0 dBFS in 1 dB
steps of a 500 kHz tone, with a 32768-point 4-term Blackman-Harris FFT.

====  =========  =========  =========
RC    1.00T      1.15T      1.30T
====  =========  =========  =========
0.75  53.9 (-4)  49.9 (-6)  48.7 (-8)
1.00  52.6 (-3)  52.4 (-4)  54.6 (-6)
1.25  49.5 (-2)  50.1 (-2)  50.1 (-2)
====  =========  =========  =========

The figures come from the behavioural loop model (python/rotsa/loop.py),
with ideal integrators, an ideal 1-bit quantizer and no circuit noise, not
from transistors. They were made by `make coeffs`
(``python3 -m rotsa.coeffs``, seed 1, 1600 search evaluations and the
feed-forward stage), which also writes the loop coefficients document with
the same table. The search held a0 at 1 + kf and |kf| at 0.2 or more, and
reached 49.6 dB. The best loop at any kf (kf = -0.13) reaches 49.7 dB, so
the fast loop costs 0.1 dB here. The feed-forward stage then raised a0 from
0.79 to 4.25, which brings the ideal DC tracking error from up to 1.56% FS
to at most 0.39% FS (averaged over inputs of 0.48 to 0.52 FS) and costs
0.9 dB of the worst figure. Circuit noise at its budget (150 uVrms,
-73 dBFS) would take a further few hundredths of a dB off these figures.

3. Why the row is out of reach
------------------------------

The comparator and the retiming flip-flop get a whole clock, so the DAC pulse
for sample n starts at (n + 1)T + tau and the loop delay is 1.0T to 1.3T.
With a delay of one clock or more, the output y[n + 1] cannot depend on the
quantization error e[n]. Every realizable NTF therefore has h1 = 0, that is
NTF(z) = 1 + h2 z^-2 + ..., whatever the coefficients. The fast loop does not
change this (Rotsa design review, finding R1). It only adds an NTF zero at
-kf, and its inner loop must be stable by itself, so |kf| stays below one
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
