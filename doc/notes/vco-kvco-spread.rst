VCO: Kvco/f follows the reference over the corners
==================================================

With the fixed part of the tuning current taken from the threshold reference, Kvco/f at
range 1, code 4 and 0.6 V is 0.40 /V at slow_cold, 0.52 /V at typical and 0.59 /V at
fast_hot (block bench on the VCO's real load), against 0.45 to 0.55 /V at every corner.

Cause: Kvco/f is the ring's exponent times the V-to-I slope over the total current. The
slope is set by the rppd degeneration and moves little, while the fixed part rises by
about a fifth at ss and -40 C and falls by about a quarter at ff and 105 C, because it is
what cancels the ring's own speed change. The slow_cold figure is further lowered by the
bank's headroom (vco-slow-cold-headroom.rst). Making the V-to-I device larger, which makes
its slope closer to 1/R, narrowed the spread only from 0.37 to 0.57 /V to 0.35 to
0.53 /V and lowered every corner.

Fix: not made in this cut. A V-to-I slope that scales with the reference current (for
example a transconductor biased from Iref) would hold Kvco/f over the corners.

With the skew ring of the slow-cold headroom fix and a tuning resistor of 47 kOhm, the
figures at range 1, code 4 and 0.6 V are 0.44 /V at slow_cold, 0.50 /V at typical and
0.56 /V at fast_hot (block bench). The spread is narrower because the bank no longer
compresses at code 4, but the cause above still holds.
