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
     - within about ±10 % of typical
   * - Bottom step (code 0 to 1)
     - at most 6 % wherever a ratio is reached
   * - Kvco/f at the lock point of every corner
     - 0.45 to 0.55 /V, near 0.5 /V
   * - Each range at every corner
     - reaches its ratios (640 to 940 MHz low, 900 to 1260 MHz high) with the locked
       vctrl inside 0.4 to 0.8 V and 30 mV of margin
   * - Reference start-up
     - from zero current with the supply ramped in 100 ns, Iref within 5 % of its final
       value in at most 1 us at every corner (own row, ``reference_startup``)

Coverage budget, for every ratio and corner: half the step at the chosen code, plus the
final comparison's quantisation (0.8 %), plus 3 % of drift after the search, plus the
hold's offset from 0.6 V times Kvco/f, must fit in Kvco/f times the room from 0.6 V to
0.4 V or to 0.8 V, less 30 mV. At Kvco/f of 0.5 /V the room is 8.5 % each way, and a 6 %
step, 0.8 %, 3 % and 25 mV of hold offset (1.25 %) take 8.05 %. With f ~ I^0.65 a linear
bank with a 6 % bottom step spans 1.76 times, so the fixed-code spread must stay within
about ±10 %; a ring closer to f ~ I spans 1.9 times and allows about ±13 %.

Hold
----

The hold level must sit at 0.6 V within ±25 mV at typical, slow_cold and fast_hot, because
the acquisition row starts at 0.6 V and the coverage budget has no room for a hold that
wanders. A plain supply divider moves ±60 mV and a threshold-referenced level moves the
other way at those corners (high at ss and -40 C, low at ff and 105 C), so the hold is a
switched rppd divider that weights vdd against a threshold-referenced node of the VCO's
reference. Its Thevenin resistance is at most 10 kOhm, it draws nothing and leaks at most a
few nA into vctrl while hold is low, and its level at the crossings is recorded.

With C1 at 36 pF the hold needs about 6 time constants of (10 kOhm + R)·C1 from a cold
start, so the logic waits 256 reference periods (12.8 us) after hold rises.

Search
------

A trial bit is kept while the count over 64 reference periods is below 64, so the four bits
end at the highest code that runs below the target. The logic then counts at that code and
at the code one above it (when there is one) over 128 reference periods each, and keeps the
code whose count lies nearer 128, the lower one on a tie. The confirming count at the final
code is then taken over 64 periods and must lie between 60 and 68, symmetric about 64 and
wider than half the largest step plus two counts, yet narrow enough to reject the code that
a late-starting VCO leaves (+10 % and more). The restart and error rules are
unchanged. The chosen code lies within half a step plus 0.8 % of the target at the hold.

Loop filter
-----------

The lock tail from the 10 mV start is about 10 mV / (Icp·R·(R·C1)·fref) in relative
frequency, and acquisition from a start ΔV away takes about R·C1·ln(ΔV / (0.1 %·Icp·R·R·C1·fref)).
The filter is sized at slow_cold (Icp 28.5 uA, rsil wcs at -40 C about 0.9 of nominal)
for a tail near 0.06 %, and checked at fast_hot (Icp 52.9 uA) for phase margin with the
20 MHz sampling delay:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - R (rsil)
     - 30 kOhm
   * - C1 (cap_cmim)
     - 36 pF
   * - C2 (cap_cmim, plus about 0.2 pF of pump, VCO and wire)
     - 0.25 pF

Linear estimate at Kvco/f of 0.45 /V (phase margin with a half-period sampling delay):

.. list-table::
   :header-rows: 1

   * - Corner
     - R·C1
     - Lock tail
     - Unity gain
     - Phase margin
     - Acquisition from 60 / 80 / 100 mV
   * - typical
     - 1.08 us
     - 0.039 %
     - 1.68 MHz
     - 62 deg
     - 0.91 / 1.22 / 1.46 us
   * - slow_cold
     - 1.02 us
     - 0.064 %
     - 1.10 MHz
     - 67 deg
     - 1.37 / 1.66 / 1.89 us
   * - fast_hot
     - 1.10 us
     - 0.027 %
     - 2.35 MHz
     - 54 deg
     - 0.53 / 0.84 / 1.09 us

Acquisition at slow_cold therefore needs a start within about 65 mV of the locked
control voltage. With Kvco/f of 0.5 /V that is 3.3 % of frequency, which the hold
accuracy, the step and the 128-period comparison must share.

Benches and CI time
-------------------

- The VCO tuning runs are loaded by the first divider cell and the output buffer, their
  real load. The division_ratio row alone runs the whole divider.
- lock first runs 0.3 us of closed loop from the VCO's tuned lock voltage and takes the
  mean vctrl over its last two reference periods as the loop's own locked value, because
  the pump's pulses move it a few mV off the VCO's static tuning (5.8 mV with the first
  pump). It then runs, side by side, 0.8 us from 10 mV above that value for ``settle_us``,
  and 0.5 us from that value for ``static_phase_offset_ps``, ``power_mw`` and
  ``vctrl_ripple_mv`` over the last four reference periods, with ``offset_drift_ps`` over
  the last eight. A residual error δ on C1 leaves a standing phase error of about
  δ/(Icp·R)·Tref (40 ps per mV) that decays with R·C1, so the drift figure shows whether
  the start was close enough.
- acquire runs 1.7 us from the release, and its hold starts at the hold circuit's own level.
- The VCO's reference gets a start-up deck at every corner.
- Every bench runs at every corner. The whole ``.ci/run`` must fit 60 minutes on 8 cores,
  aiming at 30.
