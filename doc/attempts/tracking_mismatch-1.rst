DC tracking over mismatch: attempt 1
====================================

1. What was tried
-----------------

The first fixed-seed mismatch run of the dc bench at tt gave 0.91% to 3.78%
FS over 10 samples, four of them over the 2% FS limit. In the worst sample
the PMOS and NMOS DAC units lay 1.3% and 2.2% under the reference master. The
DAC sources and their masters were enlarged nine times in area at the same
W/L (PMOS W 48, L 3; NMOS W 12, L 3), and the reference amplifier's pair and
mirror sixteen times (PMOS W 16, L 4; NMOS W 8, L 4).

2. Run and figure
-----------------

``signoff sim signoff/rotsa.toml dc --corner tt --samples 10`` on the
schematic netlists: worst 2.98% FS (sample 6), six of 10 samples over 2%.
The systematic part at tt without mismatch stayed at 0.92% FS, and the
spread turned out to be dominated by the loop's STF(DC) of 0.98 and by
offsets rather than by the DAC, so the row stayed unmet.
