DC tracking over mismatch: attempt 3
====================================

1. Error of the worst sample by block
-------------------------------------

Sample 9 of the fixed-seed run at tt (first cut, commit b740ed1) missed by an
offset alone: the bitstream means were 0.478 at +0.5 FS and -0.522 at
-0.5 FS, a shift of -2.2% FS with no gain error. The sample was rerun with
the mismatch of one block at a time. Its deck from
``signoff sim signoff/rotsa.toml dc --corner tt`` was copied, the global
``mismatch_factor`` was set to 0 and the one block's subcircuit was given
``mismatch_factor=1``, which keeps every random draw of the sample in place.
The table below gives the shift of the offset against the same deck with no
mismatch at all. A 512-clock mean resolves about 0.2% FS, and reruns with
no mismatch in any block moved by up to 0.4% FS, so small entries are at
the resolution of the run.

.. list-table::
   :header-rows: 1

   * - Block with mismatch
     - Offset shift, % FS
   * - gm
     - -0.48
   * - th
     - -0.39
   * - comp
     - -0.29
   * - dac, dac_ref, Rin and Rg1
     - -0.18
   * - ota_sum
     - -0.09
   * - ota_int1
     - +0.09
   * - ota_int2, att, bias, networks, clock and reset logic
     - 0.00
   * - every block (the sample itself)
     - -2.33

The fast-loop blocks that feed the summer's virtual ground and the
comparator (gm, th, comp and ota_sum) give 85% of the sum of the single
shifts, and together they shift more than their sum, because an offset at
v is held by the resonator's finite DC gain rather than removed. The DAC,
its reference and the first integrator, which set the loop's gain and its
input offset, give little.

2. What was tried
-----------------

The transconductor was rebuilt at the cause. Its standing current fell from
50 uA to 10 uA a side, six times the peak signal current, with the matching
area of its current sources kept or raised (tails W 24, L 5; loads W 14,
L 4), and its output common mode is now held at vcm by a sense-pair loop
that trims 3 uA of each 10 uA load. The input pair stayed at W 10, L 0.5,
because a W 20, L 1 pair loads the track-and-hold's slave so much that it
settled in 1.92 ns at ss_hot against its 1.5 ns budget. In a fixed-seed run
of 20 transconductors alone at tt (virtual grounds held at a common mode
through 26.5 kOhm, the summer's resistance, and compared with the same run
of the first-cut cell) the output offset current fell from 0.92 uA to
0.19 uA (one sigma), and the common-mode current from -1.2 to +11.5 uA to
within +-0.7 uA, which holds the virtual-ground common mode within 10 mV of
nominal.

3. Run and figure
-----------------

The whole ``signoff run signoff/rotsa.toml`` of ``make test`` on a clean
clone at commit 57f338b (schematic blocks with the drawn core extracted,
new coefficients and the fast summer in the loop as well) gave, over the
10 fixed-seed samples at tt, 0.26% to 1.27% FS (sample 4), with no sample
over 1.3% FS. The worst sample of the first cut, sample 9, reads 0.28% FS.
The summer's virtual grounds sit 65 to 82 mV above vcm in every sample, as
gm's common-mode loop sets them, and the summer's tail keeps 0.20 to
0.23 V above its Vdsat.

4. Result
---------

The row is met. The largest offset left is the track-and-hold's: a
fixed-seed run of 12 cells alone at tt gave 5.8 mV of output offset (one
sigma), 4.2 mV with four times the area in its current sources, and four
times the buffer pair's area would cut its gain.
