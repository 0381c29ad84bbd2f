Peak SNDR: attempt 1
====================

1. What was tried
-----------------

The model's worst point of the nine is ff_hot at rc_spread 1.25, with
48.07 dB at -2 dBFS (the design as drawn). The blocks bench found that the
drawn track-and-hold couples 19% to 28% of the next input onto its held
output in the clock's low phase, against 0.1% for the schematic core
(``doc/design_notes.rst``, 3.9). A track-and-hold redrawn without that
coupling was tried on the model by setting HOLD_FEEDTHROUGH to 0 at every
corner, with every other block figure as measured.

2. Run and figure
-----------------

Each point is ``PYTHONPATH=python python3 -m rotsa.model sndr --blocks
BLOCKS --rc-spread S --set HOLD_FEEDTHROUGH=0`` at the model of commit
c56683f, where BLOCKS is the blocks.json of ``signoff sim
signoff/rotsa.toml blocks --corner C`` (commit 9a94aac, drawn core
extracted, other blocks schematic). The table below gives the peak SNDR in
dB with its amplitude in dBFS, against the design as drawn in the same
runs.

=======  ===========  ===========  ===========  ==============
Corner   0.75         1.00         1.25         As drawn, 1.25
=======  ===========  ===========  ===========  ==============
tt       50.69 (-6)   52.27 (-4)   49.02 (-2)   48.17 (-2)
ss_cold  50.47 (-6)   51.76 (-3)   48.72 (-3)   49.34 (-2)
ff_hot   51.03 (-6)   52.06 (-3)   49.45 (-2)   48.07 (-2)
=======  ===========  ===========  ===========  ==============

The worst point rose by 1.4 dB to 49.45 dB, and the worst of the nine is
now 48.72 dB at ss_cold and 1.25, 0.65 dB above the design as drawn and
7.3 dB under the row. The row is not met.
