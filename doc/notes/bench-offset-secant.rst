Offset bench: secant on nearby skews
====================================

The first offset bench searched the balance skew by a plain secant through the last two
runs. At typical it went from -30 ps and +30 ps to 2.24 ps, 2.82 ps and 2.42 ps, and
printed 2.48 ps with a slope of 106 uA, while the pump gives about 40 uA.

Cause: the net charge per period near the balance is a few hundredths of a femtocoulomb,
close to the integration noise of the transient (about 0.02 to 0.05 fC at a 5 ps step).
Over a skew step of 0.6 ps the secant slope is mostly that noise.

Fix: the slope comes from the runs at -30 ps and +30 ps only, and a third run at the
estimate refines the balance with that slope. The bench needs three runs instead of
five, and the figure is good to about 1 ps.
