Lock bench: the locked run did not settle at slow_cold
======================================================

With the third pump, the locked run read 99.6 ps of static phase offset at slow_cold,
with 111.5 ps of drift over its last eight periods. It started from the mean control
voltage of a 0.3 us finding run, and that run had not settled, so its mean was still
1.7 mV off. Started from the VCO's static tuning instead, the 0.5 us run read 1.7 ps, but
with 83.7 ps of drift, so that figure was only a point on a phase that was still moving.

The cause is the pump's first event from an aligned start. Its inner nodes start from their
operating point, so the event takes about 6.5 fC more DN charge than an event in lock. Through R
this slows the first period, and fb arrives about 75 ps late at the next edge. The phase then
recovers by a ratio of about 0.73 a reference period. Leading the first reference pulse by
that charge over Icp did not shorten the recovery, so it was dropped.

The fix drops the finding run, starts the locked run from the tuned voltage and runs it for
1 us at every corner (commit b27df64). At slow_cold it settles at 41.07 ps, with 3.9 ps of
drift, in the clean-clone CI runs of b27df64 and 2971eb6 (extracted PFD and pump). The row
is still missed by 1.1 ps, which `doc/notes/pump-ripple-channel-charge.rst` records.
