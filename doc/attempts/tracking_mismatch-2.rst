DC tracking over mismatch: attempt 2
====================================

1. What was tried
-----------------

The loop's own DC error was removed. With a0 = 1 + kf the linearized STF(DC)
was 0.98, because the 1-bit quantizer's effective gain is about 0.2. The
coefficient script now chooses a0 for the least DC error averaged over input
levels near +-0.5 FS at nine RC and delay points, within 1 dB of peak SQNR,
and took a0 = 4.25 (Ra0 from 1.5 MOhm to 280 kOhm a side).

2. Run and figure
-----------------

The whole ``signoff run signoff/rotsa.toml`` of ``make test`` on the
schematic netlists: tracking at tt 0.52% FS (was 0.92%), at every corner
1.04% FS (was 1.45%), and over the 10 mismatch samples 0.25% to 2.21% FS,
one sample over 2% (sample 9). The remaining spread is an offset from the
fast-loop track-and-hold and transconductor, which reaches the input through
the resonator's finite DC gain (design notes, section 4.6).
