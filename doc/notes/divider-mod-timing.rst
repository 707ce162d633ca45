Divider: textbook cell timing failed at 2.4 GHz
===============================================

The first 2/3 cell sampled modin one input period after the next cell changed it, as in
the usual drawing of the truly modular divider, and the chain failed at 2.4 GHz at
typical on that path.

Fix: each cell clocks the next one on the falling edge of fout, the same edge on which
it samples modin, so the mod path has a whole output period. align now holds each cell
in the state that the chain passes through one edge after an fb edge (fout = not p,
modout = 0), which gives a latency of N - 1 edges at every ratio. A retiming flip-flop
releases align on a falling fin edge so that the first cell never sees a runt clock.
