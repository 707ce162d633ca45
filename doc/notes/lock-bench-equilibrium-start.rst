Lock bench: the locked run starts at its equilibrium
====================================================

The locked run used to start from the VCO's tuned voltage with the first reference edge on
the first divided edge, and it lasted 1 us. At slow_cold its first pump event took about
6.5 fC more DN charge than an event in lock, fb arrived about 128 ps late at the next edge,
and the phase then took some 15 reference periods to recover. Most of the locked run's
simulated time served that recovery.

Cause: the pump's bias and park nodes (pgate, vcasc, vpcasc, vhalf and the mirror sources,
with their cap_cmim) keep part of each event for longer than a reference period. A loop that
starts from their operating point sees a first event unlike every later one, whatever the
starting phase. Placing the reference alone does not remove the kick.

Fix: the lock bench now runs the offset bench's own deck at its corner and takes the skew at
which the pump's charge balances. It then runs the PFD and the pump alone for six events at
that skew with the output held at the tuned voltage, and reads every inner node of the pump
3 ns after the last event. The locked run starts with C1 and C2 at the tuned voltage, the
reference placed at the balance, and the pump's inner nodes at those values, and it lasts
eleven reference periods.

On the old PFD and the extracted pump at slow_cold (lock bench of this change, outside CI)
the first skew is -23.8 ps, at the bench's balance of -23.52 ps, with no kick. The skew then
moves by a factor of about 0.7 a period to the loop's own equilibrium near -38 ps: -27.0,
-30.0, -32.4, -34.1, -35.3, -36.1, -36.7, -37.1, -37.4, -37.6 and -37.7 ps. The mean control
voltage over the last four periods is 0.5751 V, equal to the tuned voltage. What remains of
that transient is the gap between the loop and the offset bench, which the note on that gap
explains.
