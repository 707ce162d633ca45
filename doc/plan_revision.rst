Plan revision: VCO bias, hold, search and filter
================================================

The first landing locks at the typical corner on the schematic, but at a fixed code the
VCO moves -32 % at slow_cold and +34 % at fast_hot, its hold sits at vdd/2, and the loop
filter leaves a lock tail of about 0.1 %. This revision changes the VCO's bias and hold,
the search's final decision and the filter. The PFD, the pump's topology, the divider and
the ports of the top level are unchanged, except that the pump no longer supplies nbias.

Measured starting point (schematic, clean-clone CI run of the first landing)
----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow_cold
     - fast_hot
   * - VCO, low range, code 0 at the hold voltage
     - 658 MHz
     - about 450 MHz (-32 %)
     - 885 MHz (+34 %)
   * - Icp (bias through rppd from the corner's supply)
     - 39.9 uA
     - 28.5 uA
     - 52.9 uA
   * - Kvco/f at the lock point
     - 0.41 /V
     - not measured
     - 0.32 to 0.44 /V
   * - Hold voltage (vdd/2)
     - 0.60 V
     - 0.54 V
     - 0.66 V

About half of the fixed-code spread is the bias current, which follows the supply through
its rppd feed into the pump and reaches the VCO as nbias. The rest is the ring, whose swing
follows the thresholds, so it runs fast at ff and hot at a fixed current.

VCO bias
--------

The bank's fixed current comes from a threshold-referenced source inside the VCO: a
self-biased loop that forces the gate-source voltage of an NMOS across an rppd resistor,
so that Iref is about Vgs/R. Iref falls as the threshold falls (ff, hot), which cancels
most of the ring's speed-up, and it does not depend on the supply. rppd's +170 ppm/K is
small. The source has a start-up branch that injects current only while the loop sits at
zero current and draws none once it runs. nbias and the pump's nbias leg are removed.

The tuning stays ratiometric: the diode that feeds the bank sums a fixed part (a mirror of
Iref) and a degenerated V-to-I from vctrl (NMOS with an rppd source resistor). The 4-bit
binary bank and the range pin multiply that sum, so Kvco/f is the same for every code.

Targets for the VCO on its real load (first divider cell and output buffer):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
   * - Fixed-code spread at the hold voltage over typical, slow_cold, fast_hot and -40 to 105 C
     - within about ±18 % of typical (aim ±12 %)
   * - Bottom step (code 0 to 1)
     - at most 7 %
   * - Kvco/f at the lock point of every corner
     - 0.40 to 0.55 /V, near 0.45 /V
   * - Each range at every corner
     - reaches its ratios (640 to 940 MHz low, 900 to 1260 MHz high) with the locked
       vctrl inside 0.4 to 0.8 V and 30 mV of margin
   * - Reference start-up
     - from zero current with the supply ramped in 100 ns, Iref within 5 % of its final
       value in at most 1 us at every corner (own row, ``reference_startup``)

Coverage budget, for every ratio and corner: half the step at the chosen code, plus one
count of quantisation (1.6 %), plus 3 % of drift after the search, plus the hold's offset
from 0.6 V times Kvco/f, must fit in Kvco/f times the room from the hold to 0.4 V or to
0.8 V, less 30 mV. With the hold at 0.6 V and Kvco/f of 0.45 /V the room is 170 mV, or
7.6 % each way, so the step must stay below about 6 % wherever a ratio is reached, and the
hold must track the V-to-I closely. With f ~ I^0.65 and a fixed-code spread of ±12 %, a
linear bank that spans each range needs a bottom step near 7 %; at ±18 % it needs about 9 %.
Where the step is too large for the budget, Kvco/f is raised toward 0.55 /V before the
spread target is eased, and the ring is moved closer to f ~ I.

Hold
----

The hold divider is replaced by a replica of the V-to-I, fed by a mirror of Iref: a
diode-connected copy of the tuning NMOS with the same rppd source resistor. Its gate
voltage is the vctrl at which the tuning current equals the replica's share of Iref, about
0.6 V at typical, and it tracks the V-to-I's threshold over the corners instead of the
supply. It drives vctrl through a switch pair with a Thevenin resistance of at most
10 kOhm, and draws nothing and leaks at most a few nA into vctrl while hold is low.

Search
------

The keep decision is centred on the target: a trial bit is kept while the count over 64
reference periods is below 64. After the fourth bit the logic also counts at the code one
above the result (if there is one) and keeps whichever count lies nearer 64. The confirming
count (60 to 67 at the final code) and the restart and error rules are unchanged. The
chosen code then lies within half a step plus one count (1.6 %) of the target.

Loop filter
-----------

The lock tail from the 10 mV start is about 10 mV / (Icp·R·(R·C1)·fref) in relative
frequency, and acquisition from a start ΔV away takes about R·C1·ln(ΔV / (0.1 %·Icp·R·R·C1·fref)).
The filter is sized at slow_cold (Icp 28.5 uA, rsil wcs at -40 C about 0.9 of nominal)
for a tail of at most 0.06 %, with R·C1 short enough for acquisition from about 70 mV at
slow_cold:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - R (rsil)
     - 36 kOhm
   * - C1 (cap_cmim)
     - 26 pF
   * - C2 (cap_cmim, with about 0.2 pF of pump, VCO and wire)
     - 0.6 pF in all

Linear estimate with Kvco/f of 0.45 /V at every corner (no sampling delay in the phase
margin; the sampling delay of a 20 MHz PFD costs another 10 to 25 degrees):

.. list-table::
   :header-rows: 1

   * - Corner
     - R·C1
     - Lock tail
     - Unity gain
     - Phase margin
     - Acquisition from 50 / 70 / 100 mV
   * - typical
     - 0.94 us
     - 0.037 %
     - 1.96 MHz
     - 70 deg
     - 0.58 / 0.89 / 1.23 us
   * - slow_cold
     - 0.93 us
     - 0.058 %
     - 1.29 MHz
     - 73 deg
     - 0.99 / 1.30 / 1.64 us
   * - fast_hot
     - 0.90 us
     - 0.027 %
     - 2.70 MHz
     - 67 deg
     - 0.28 / 0.58 / 0.90 us

Benches and CI time
-------------------

- The VCO tuning runs are loaded by the first divider cell and the output buffer, their
  real load. The division_ratio row alone runs the whole divider.
- lock runs 0.8 us of closed loop from the 10 mV start for ``settle_us``. In parallel, a
  second run starts at the locked vctrl found to 0.1 mV from the VCO's tuning on the
  core's own load, with the first reference edge on the first fb edge. Because R·C1 is
  about 0.9 us, a residual error δ on C1 leaves a standing phase error of about
  δ/(Icp·R)·Tref (40 ps per mV) that decays only slowly, so after 0.3 us the bench
  corrects C1 and C2 by the current measured into C1 (C1·dV/dt, δ = R·C1·dV/dt) and runs
  0.3 us more. ``static_phase_offset_ps``, ``power_mw`` and ``vctrl_ripple_mv`` come from
  the last four reference periods of that run, and ``offset_drift_ps`` from the change
  over its last eight.
- acquire runs 1.6 us from the release.
- The VCO's reference gets a start-up deck at every corner.
- Every bench runs at every corner. The whole ``.ci/run`` must fit 60 minutes on 8 cores,
  aiming at 30.
