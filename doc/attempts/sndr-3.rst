Peak SNDR: attempt 3
====================

1. What was tried
-----------------

The loop delay is 1.05T to 1.10T from the drawn core plus the DAC's
switching. On top of attempt 2, the delay was set to exactly one clock at
every corner (``--set LOOP_DELAY=7.8125e-9``), the shortest that a
whole-clock retiming flip-flop allows, as a faster flip-flop and DAC switch
would give.

2. Run and figure
-----------------

Each point is ``PYTHONPATH=python python3 -m rotsa.model sndr --blocks
BLOCKS --rc-spread S --set HOLD_FEEDTHROUGH=0 --times SUM_TAU=0.5 --set
LOOP_DELAY=7.8125e-9`` at the model of commit c56683f with the blocks
figures of attempt 1. The table below gives the peak SNDR in dB with its
amplitude in dBFS.

=======  ===========  ===========  ===========
Corner   0.75         1.00         1.25
=======  ===========  ===========  ===========
tt       50.64 (-7)   51.91 (-3)   47.99 (-2)
ss_cold  50.14 (-8)   52.35 (-3)   49.18 (-2)
ff_hot   50.83 (-7)   51.55 (-3)   47.55 (-2)
=======  ===========  ===========  ===========

The worst of the nine is 47.55 dB at ff_hot and 1.25. Shortening the
delay by 0.05T to 0.10T gives nothing measurable, as the analysis expects:
with one clock or more of delay every realizable NTF has h1 = 0, and the
ceiling of 52 dB at nominal RC stays. The row is not met, and its best
figure over the three attempts is 48.72 dB (attempt 1).
