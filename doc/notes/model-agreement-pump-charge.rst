Lock bench: the model settled too fast at slow_cold
===================================================

In the clean-clone CI run of 6d77282 the lock bench's core (extracted PFD and pump) settled
in 0.2414, 0.3657 and 0.2198 us at typical, slow_cold and fast_hot, and the loop model from
the same start in 0.2344, 0.2943 and 0.2132 us. The model was 19.5 % fast at slow_cold,
against the row's 20 %. It took its pump gain from the pump's DC currents, 40.2, 28.3 and
53.5 uA, and gave the first event no charge of its own.

What was seen
-------------

The charge of each event in the CI run was read from its vctrl: C1's voltage follows from
vctrl through the fitted R and C1, and C1·v1 + C2·v2 just before each reference edge gives
the charge of the period. The same reading of a block run with a current probe in the pump's
output agreed with the probe within 0.25 fC. At slow_cold the transistor events from the third
on took 22.0 uA per unit of skew (a straight line through periods 2 to 24), against 25.9 uA
that the offset bench's deck prints (``icp_ua``) and 28.3 uA at DC. At typical and fast_hot
they took 36.8 and 48.5 uA. The first event, with ref and fb coincident, took -0.85, -10.2 and
-4.8 fC, where a steady event at that skew takes less than 0.7 fC either way.

fb in the core is the divider's first-cell modulus output, high for 1.09, 1.11 and 1.08 ns at
the pins in that run, about one VCO period. The offset bench and the PFD pulse run hold fb
high for 25 ns. Block runs of the PFD driving the pump at slow_cold, fb through a copy of the
divider's output buffer and the output held at 0.5751 V, gave for the third event:

.. list-table:: Charge per event against fb - ref at the pins, slow_cold (block runs, extracted PFD and pump)
   :header-rows: 1

   * - Skew
     - fb high for 1.1 ns
     - fb high for 25 ns
   * - 0 ps
     - +0.47 fC
     - +0.46 fC
   * - -100 ps
     - -2.21 fC
     - not run
   * - -200 ps
     - -4.72 fC
     - not run
   * - -300 ps
     - -7.42 fC
     - not run
   * - -400 ps
     - -9.26 fC
     - not run
   * - -500 ps
     - -11.11 fC
     - -12.47 fC
   * - -637 ps
     - -14.70 fC
     - -16.05 fC
   * - -800 ps
     - -19.05 fC
     - not run

With fb held high the charge is linear at 25.9 uA. With the divider's pulse it follows the same
line down to about -300 ps, loses 1.5 fC between -300 and -500 ps, and then runs parallel to
the line again. The transistor loop's events at -402, -495 and -637 ps took -9.37, -10.95 and
-14.64 fC, which the short pulse reproduces and the long one does not. With the pump's output
on the loop filter, and with the running VCO on vctrl as well, the probed charges were the
same as with the output held, so neither the output's swing nor the VCO takes part.

Cause
-----

At a lead of 637 ps at slow_cold, fb_clk inside the PFD falls 610 ps after the reference edge
and reset_b falls at 745 ps. The DN flip-flop's set input is then already released when the
reset comes, and dn_q falls 954 ps after the reference edge instead of 996 ps, so DN at the
pump's pin ends 43 ps sooner. UP is unchanged. Once fb leads by more than the time from its
fall to the reset, every event takes about 1.5 fC less DN charge. The lock row's start holds a
phase error of several hundred picoseconds for most of its settling (loop-filter-tail note),
so at slow_cold its events lie across this step, and the pump's gain over them is lower than
both its DC current and the slope near the balance. At typical and fast_hot the gain over the
start's phase error is also below the slope near the balance, by 3 and 7 %. The cause there
was not looked into.

The pump also starts idle, as in the lock bench, and its bias nodes give the first event a
charge of its own, which the earlier lock-bench notes saw as well. That charge depends steeply
on the output voltage: in block runs at slow_cold it was -12.3, -10.7 and -3.2 fC beyond a
steady event with the output at 0.5751, 0.5851 and 0.6 V. The cause of that dependence was not looked into.

Each term
---------

Each term was measured at each corner by a block run of this revision, outside CI, in ngspice
through ``tools/spicerun`` with the corner's header and netlist from the CI build above
(extracted PFD and pump). The model was then rerun in Icarus from the CI run's parameter
files with that one term changed. The error is the model's settling time less the CI run's
transistor settling time, over the latter.

.. list-table:: Terms measured at each corner
   :header-rows: 1

   * - Term
     - typical
     - slow_cold
     - fast_hot
   * - Pump gain, the offset bench's charge slope (CI run)
     - 37.31 uA
     - 25.90 uA
     - 51.89 uA
   * - Pump gain over the start's standing skew, fb high for one VCO period
     - 36.28 uA over -415 ps
     - 24.01 uA over -650 ps
     - 48.12 uA over -291 ps
   * - VCO control input with its hold path, ac at the locked point, 1 MHz
     - 69.9 fF
     - 70.0 fF
     - 74.0 fF
   * - Kvco/f over the start's 10 mV, against the tuning chord the model used
     - 0.4975 against 0.4948 /V
     - 0.4265 against 0.4218 /V
     - 0.5721 against 0.5615 /V
   * - First event's charge beyond a steady one, output at the start voltage
     - -0.28 fC
     - -10.66 fC
     - -4.15 fC

.. list-table:: Model settling time and error against the transistors with one term changed (model against extracted PFD and pump)
   :header-rows: 1

   * - Model
     - typical
     - slow_cold
     - fast_hot
   * - As in the CI run
     - 0.2344 us, -2.90 %
     - 0.2943 us, -19.53 %
     - 0.2132 us, -3.01 %
   * - Gain from the offset bench's slope
     - 0.2396 us, -0.75 %
     - 0.3107 us, -15.05 %
     - 0.2136 us, -2.83 %
   * - Gain over the standing skew
     - 0.2418 us, +0.16 %
     - 0.3249 us, -11.15 %
     - 0.2155 us, -1.97 %
   * - C2 with the VCO's control input
     - 0.2348 us, -2.74 %
     - 0.2948 us, -19.40 %
     - 0.2132 us, -2.98 %
   * - VCO point at the start voltage
     - 0.2344 us, -2.92 %
     - 0.2941 us, -19.57 %
     - 0.2136 us, -2.80 %
   * - First event's charge
     - 0.2349 us, -2.68 %
     - 0.3248 us, -11.18 %
     - 0.2136 us, -2.82 %
   * - Gain over the standing skew and first event's charge
     - 0.2424 us, +0.42 %
     - 0.3517 us, -3.83 %
     - 0.2201 us, +0.16 %

The capacitance and the Kvco terms move the figure by less than 0.2 %, so they are left out.
The two pump terms each move slow_cold by about 8 %, and together by 15.7 %. Per period the model now follows the transistors closely. At slow_cold fb - ref at
reference edges 1, 2, 4, 6, 8 and 10 read -96, -274, -495, -606, -637 and -626 ps on the
transistors, -209, -349, -494, -536, -528 and -497 ps on the old model and -87, -265, -484,
-579, -604 and -591 ps on the new one.

Fix
---

``modelparams.pump_charges`` runs the PFD driving the pump from idle for three events, fb
through 50 ohm and high for one VCO period at the target frequency, the output held at the
run's start voltage. One run has coincident edges and one the standing skew
-(v_start - v_lock) · 50 ns / (Icp · R), the phase error whose mean pump current holds the
start's offset across R. The gain is the difference of the two third events' charges over
their skews, and it sets both ``icp_up`` and ``icp_dn``. The first event's charge less the
third's in the coincident run is the new model parameter ``first_charge``. The model adds it to
C2 at the reset that ends its first event after a start or a hold (``rtl/pll_model.sv``, one
more scalar in the file and a flag in the event loop). The lock bench runs the two decks beside the PFD
pulse run, about 80 s of CPU each, and the calibration bench does the same for its start from
0.6 V. The calibration bench's phase margin keeps the DC currents.

The lock bench's model step of this revision, run at each corner against the CI build's blocks
and tuning, gives 0.2424, 0.3517 and 0.2201 us, 0.42, 3.83 and 0.16 % from the CI run's
transistors (model against extracted PFD and pump, outside CI). The remaining 3.8 % at
slow_cold is the linear pump. The transistors' gain is 25.9 uA near the balance and falls
across the step, and a single gain over the standing skew cannot follow the 22.0 uA that the
loop's own events show between -274 and -637 ps. The lock bench's settling run is 1.25 times
the model's settling and one window more, so it grows by about 72 ns at slow_cold.

The calibration bench's model acquisition from 0.6 V, with the CI run's parameters and these
two terms from block runs at 0.6 V, reads 0.2281, 1.0885 and 0.2414 us against 0.2215, 0.9042
and 0.3054 us (model, outside CI), inside the 1.5 us row.
