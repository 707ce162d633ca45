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
pump's inner nodes at those values, and the reference placed at the balance against the
first fb edge of a pre-run of the whole core from the same state. It lasts ten reference
periods.

A pre-run of the VCO and divider alone was tried first, because it is lighter. It placed the
reference 7 ps (typical) to 29 ps (fast_hot) away from the balance, because the pump's
state moves vctrl a little before the first edge, and the offset then still moved by 1.7 to
2.1 ps over the last eight periods. The pre-run on the whole core removed that error.

On the drawn PFD with its shared drive and the extracted pump (lock bench of this revision at
slow_cold and fast_hot, outside CI), the skew per period was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset bench's balance
     - Locked run, fb - ref per period
     - Movement over the last eight
   * - slow_cold
     - -16.02 ps
     - -16.29, -16.20, -16.78, -17.21, -17.48, -17.58, -17.65, -17.73, -17.78, -17.82,
       -17.85 ps
     - 0.64 ps
   * - fast_hot
     - 12.90 ps
     - 12.69, 9.33, 7.55, 7.67, 8.10, 8.11, 8.00, 8.04, 8.18, 8.03, 8.18 ps
     - 0.51 ps

The first skew lies within 0.3 ps of the balance and there is no kick. What moves after it
is the gap between the loop and the offset bench (1.8 ps at slow_cold, 4.8 ps at fast_hot),
which the note on the fb edge explains in part. The mean control voltage over the last four
periods equals the tuned voltage to 0.1 mV at both corners.
