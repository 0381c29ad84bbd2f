Peak SNDR: attempt 2
====================

1. What was tried
-----------------

The summer's closed-loop pole lies inside both the loop and the fast loop
(0.14T to 0.23T at the corners' own RC). On top of attempt 1, the summer's
time constant was halved at every corner and spread, as a faster ota_sum
with a smaller input pair would give, by ``--times SUM_TAU=0.5`` after the
rc_spread scaling.

2. Run and figure
-----------------

Each point is ``PYTHONPATH=python python3 -m rotsa.model sndr --blocks
BLOCKS --rc-spread S --set HOLD_FEEDTHROUGH=0 --times SUM_TAU=0.5`` at
the model of commit c56683f with the blocks figures of attempt 1. The table
below gives the peak SNDR in dB with its amplitude in dBFS.

=======  ===========  ===========  ===========
Corner   0.75         1.00         1.25
=======  ===========  ===========  ===========
tt       51.77 (-6)   51.70 (-4)   47.58 (-2)
ss_cold  50.65 (-6)   51.79 (-3)   49.07 (-2)
ff_hot   51.00 (-7)   52.23 (-3)   48.02 (-2)
=======  ===========  ===========  ===========

The worst of the nine is 47.58 dB at tt and 1.25, 1.1 dB under attempt 1.
The coefficients were searched with the summer's pole in the loop, so a
faster summer moves the loop away from its design point without raising the
ceiling. The figures at rc_spread 1.25 also move by about 1 dB from run to
run of one loop, because the noise estimate and the quantizer change the
limit cycles; the change is within that spread. The row is not met.
