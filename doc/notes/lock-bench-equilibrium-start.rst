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

The closed loop continues from the pre-run
------------------------------------------

Both closed runs of the lock bench used to simulate the divider's first count twice: once in
the pre-run that finds the first fb edge, and again from time zero in the run itself, about
52 ns of the 0.56 us of each. The pre-run now stops on the first fb edge (``stop when``) and
writes every node of the core in binary; the run starts 1 ns before that edge with every node
that no source drives set by ``.ic`` to its pre-run value, align low, and the reference placed
as before against the pre-run's edge. The nodes inside the kit's device models (gate and
source resistance, noise) follow from the outer ones at the operating point.

Checked at typical on the settling run, outside CI: from 52 ns to 110 ns the continued run and
a run from time zero give fb - ref of -0.32 and -0.27 ps at the first reference edge,
-235.20 and -235.14 ps at the second, and vctrl within 4 uV at 60 ns and within 1 uV from
80 ns on. The lock bench of this revision at typical, outside CI, took 2545 s of CPU time
against 2981 s before, with settle_us, static_phase_offset_ps and vctrl_ripple_mv unchanged
to the last printed digit but one (0.2414 us, 14.88 against 14.89 ps, 5.573 against 5.579 mV);
the movement over the last eight periods read 0.41 ps against 0.30 ps, the per-period skews
differing by up to 0.15 ps in the middle of the run.
