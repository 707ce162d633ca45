Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases through it and recomputed its
budgets with event-driven loop estimates, without circuit simulation. A second review of
the same plan added cases C1 to C5. Each finding is listed with the test or run that
covers it in this project. "Pending" means that the covering row exists but is not met
yet, and the row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The 10 mV start of the lock row drains from C1 through a standing phase error, and
       its tail nears the 0.1 % band. With Kvco/f of 0.7 /V at slow_cold the lock time
       jumps from 0.25 to 0.55 us, and near that jump the model agreement swings past 20 %.
     - serious
     - Kvco/f held to 0.45 to 0.55 /V at the lock point. Filter of 28 kOhm, 14 pF and
       0.6 pF for a 1.7 MHz unity-gain frequency. Settling interpolated between window
       stamps.
     - ``lock.settle_us``, ``lock.model_error_pct``, calibration's
       ``kvco_over_f_min`` and ``kvco_over_f_max``
   * - R2
     - The phase offset taken just after lock reads about -300 ps with a perfect pump,
       because the loop is still draining the 10 mV start.
     - serious
     - The offset is the mean over the last four reference periods of a 2.2 us run.
     - ``lock.static_phase_offset_ps``; the bench also prints ``offset_drift_ps``, the
       change from the four periods before
   * - R3
     - Only ref passed an inverter pair in the PFD, so fb trailed ref at the pins by the
       pair's delay.
     - serious
     - Identical input buffers with identical loads on ref and fb.
     - ``lock.static_phase_offset_ps``; ``benches/unit/pfd.spice``
   * - R4
     - Releasing align at a reference edge restarts the divider one VCO edge plus its
       latency later, so the first fb edge lands 0.3 to 2 ns late and the lock row is
       timed from a skewed start.
     - serious
     - The lock bench finds the first fb edge in a short pre-run and places the first
       reference edge on it.
     - ``lock.settle_us``; the bench prints ``residual_skew_ps``
   * - R5
     - hold and align fell together after a reference edge and raced it through the
       reference buffer.
     - serious
     - align falls just after a rising reference edge and hold on the following falling
       edge. The acquire bench drives both from the kit's flip-flops clocked by the
       buffered reference.
     - ``acquire.frequency_error_pct``; the release check in ``benches/logic_tb.sv``;
       acquire prints ``release_gap_ns``
   * - R6
     - A VCO that never starts counts 0, keeps every bit and releases the loop at code 15
       with UP held on.
     - serious
     - 64 periods of wait after hold rises, a confirming count, three searches and then
       ``error`` with ``done`` low. The divider is checked at code 15 with vctrl at vdd.
     - ``benches/logic_tb.sv`` (fb stuck low); ``calibration.divider_errors``; the
       measurement tests of a stopped divider
   * - R7
     - The hold divider gives vdd/2, not 0.6 V, so the code is searched 3.3 % off at the
       supply corners.
     - serious
     - None possible without a reference. The hold level is stated in the datasheet and
       the acquisition row starts literally from 0.6 V.
     - ``calibration.model_acquisition_us``, ``calibration.coverage_margin_mv``
   * - R8
     - The CPU estimates did not add up, and lock and acquire repeated the whole
       calibration sweep.
     - serious
     - lock and acquire simulate only the codes that the search tries. Run times are
       measured and recorded in the README.
     - The run-time table in the README
   * - R9
     - The first count started while C1 still charged through a 25 kOhm divider, 3.5 %
       low.
     - minor
     - 64 periods of wait, and a hold divider of at most 10 kOhm Thevenin resistance.
     - ``benches/unit/vco.spice`` prints the Thevenin resistance
   * - R10
     - The offset budget assumed 3 % mismatch on a 300 ps reset pulse while the plan
       allowed 4 % on 450 ps.
     - minor
     - Reset pulse 250 to 350 ps, systematic mismatch budgeted at 2 %.
     - ``benches/unit/pfd.spice`` (reset pulse), ``pump.mismatch_pct``
   * - R11
     - At the resistor crossings the loop-gain spread reaches 0.47 to 2.07 and the phase
       margin 48 to 49 degrees.
     - minor
     - The crossings are run once outside CI and then mended or listed.
     - ``calibration.model_phase_margin_deg``; the resistor crossings are listed in
       ``signoff/pending`` (resistor_crossings)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Frequency is taken from fb edges, so a divider that divides by 47 instead of 48
       still reads 960 MHz once fb locks, and the closed loops only ever exercise the last
       cell's swallow. A first cell that misses its swallow at the top speed passes every
       frequency row.
     - serious
     - The calibration bench counts VCO periods between fb edges for N = 32, 33, 34, 36,
       40, 47 and 63 with the VCO at its top speed (code 15, high range, vctrl at vdd),
       which is above 1.2 times the top of the high range, at every corner.
     - ``calibration.divider_errors`` (row ``division_ratio``)
   * - C2
     - The code searched at power-up is kept while the die warms from -40 to 105 C. A
       ring that drifts 14 % at a fixed code moves the locked control voltage out of 0.4
       to 0.8 V. Every row searches again at its own temperature and cannot see it.
     - serious
     - A bench searches at each temperature extreme and locks at the other, same process
       and supply, for every ratio of both ranges. At tt and 1.2 V the least margin is
       76 mV (CI run, schematic), so the case holds there. It is not run at the slow and
       fast process corners, where the search itself does not release yet.
     - ``drift.drift_coverage_margin_mv`` (row ``drift_coverage``)
   * - C3
     - A VCO that starts late keeps a wrong MSB, and the confirming count of 56 to 72 then
       accepts a band that needs the control voltage below 0.4 V.
     - serious
     - The confirming count accepts 60 to 67 only, which holds every correct search
       (-4.4 % to +3.1 % with one count of quantisation) and rejects the late-start band,
       so the search starts again.
     - ``benches/logic_tb.sv``, case "late start N=38": the same code as a normal
       search
   * - C4
     - The bias current comes through rppd from the supply, so Icp and the VCO's fixed
       current move with supply and resistor corners, while the plan's budgets assumed a
       fixed current.
     - serious
     - The feed is defined once (``benches/ibias_feed.spice``) and every bench uses it.
       The spread it causes is measured, not budgeted away: Icp runs 28.5 to 52.9 uA over
       the corners (pump bench, schematic), and the VCO's frequency moves about -32 % and
       +34 % at a fixed code (VCO block bench at those corners, schematic). The budgets
       in the README say so. The acquisition budget waits for the model.
     - ``calibration.icp_ua``; ``calibration.coverage_margin_mv`` at every corner
   * - C5
     - A four-stage pseudo-differential ring can latch in common mode, with pairs
       alternately both low and both high, and only the keepers can break it. Runs from a
       balanced operating point never show it.
     - serious
     - Keepers are 0.6 of the drivers. A test at 0.3 stays latched, so the run does
       catch a weak keeper.
     - ``calibration.startup_failures`` (row ``latched_start``) at codes 0 and 15 of
       both ranges, every corner

Review of the landed core
-------------------------

The first landing was reviewed at typical from a clean-clone CI run and its lock and
acquire waveforms. These are its findings and where each is covered now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - At a fixed code the VCO moves -32 % at slow_cold and +34 % at fast_hot, so one
       4-bit bank cannot reach every ratio of a range at every corner, and 22 ratios do
       not release at fast_hot.
     - serious
     - The bank's fixed current comes from a threshold-referenced source inside the VCO
       instead of the supply-fed bias, and the pump's nbias leg is removed. Targets in
       the plan revision: spread within about ±10 %, step at most 6 %, Kvco/f 0.45 to
       0.55 /V at lock.
     - ``calibration.search_failures``, ``calibration.coverage_margin_mv`` and
       ``drift.drift_coverage_margin_mv`` at every corner
   * - L2
     - The operating point of the VCO runs at slow_cold ends in NaN at the pump's bias,
       so no slow_cold figure exists.
     - serious
     - See ``doc/notes/bench-slow-cold-operating-point.rst`` for the cause and fix.
     - every bench at slow_cold
   * - L3
     - In lock the DN current flows 0.35 ns before the UP current, so vctrl swings 72 mV
       peak to peak every reference period while the static phase offset reads 0.4 ps.
     - serious
     - UP and DN current pulses made to coincide inside the reset pulse.
     - ``lock.vctrl_ripple_mv`` (row ``vctrl_ripple``, at most 10 mV) at every corner
   * - L4
     - The lock row reads 0.594 us against 0.6 us at typical, and the 10 mV tail, which
       grows as 1/(Icp·R²·C1), would be about 1.7 times larger at slow_cold.
     - serious
     - Filter of 30 kOhm, 36 pF and 0.25 pF for a tail near 0.06 % at slow_cold.
     - ``lock.settle_us`` at every corner; the crossings run
   * - L5
     - With two corners stopping early CI took 83 minutes and 535 CPU minutes, and
       three full corners would not fit its 120 minutes.
     - serious
     - The VCO tuning runs are loaded by the first divider cell and the buffer, the lock
       row runs 0.8 us, the offset, power and ripple come from a separate 0.5 us run from
       the locked state, and acquire runs 1.2 us (1.7 us until the slow_cold run showed it
       settled 0.71 us after the release).
     - the CI run time recorded in the README
   * - L6
     - The pump's nbias sits 25 mV above the VCO block bench's own diode, so the core runs
       15 % faster than the block bench; the jitter bench copies one ring stage's sizes;
       the block benches write their own model lines; the search repeats its reset values
       in its restart branch; ``make sim`` takes over an hour.
     - minor
     - nbias is removed with L1. The restart is now a registered request that resets the
       sequencer, so the reset values are written once.
     - ``benches/logic_tb.sv``; the other items as listed in ``signoff/pending``

Review of the plan revision
---------------------------

The plan revision for the VCO bias, the hold, the search and the filter was reviewed
before any of it was simulated, by a reviewer who had only the specification, the
architecture and the revision. The reviewer worked by arithmetic and short linear loop
estimates. The findings changed the revision as listed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - A hold taken from a replica of the V-to-I follows the threshold: about 0.70 V at
       slow_cold and 0.50 V at fast_hot. The room to 0.8 V falls to 3.2 % of frequency,
       and the acquisition row, which starts at 0.6 V, begins 0.1 V further away. A
       same-resistor replica also has a Thevenin resistance above 28 kOhm.
     - serious
     - The hold is 0.6 V within ±25 mV at the three corners, from a switched divider
       that weights vdd against a threshold-referenced node (they move in opposite
       directions there), with at most 10 kOhm. The wait after hold rises grows to 256
       reference periods for the larger C1.
     - ``calibration.coverage_margin_mv``; the hold level printed by ``acquire``
   * - V2
     - Half a 7 % step, one count of 64 (1.6 %) and 3 % of drift take 8.1 % against
       7.6 % of room at 0.45 /V, and the worst start error of 113 mV gives 1.67 us of
       acquisition at slow_cold.
     - serious
     - The final choice compares the two codes around the target over 128 reference
       periods (0.8 %), the step target is 6 % and Kvco/f 0.5 /V.
     - ``calibration.coverage_margin_mv``; ``calibration.model_acquisition_us`` (model);
       every ratio in the own row acquisition_every_ratio (see L15)
   * - V3
     - The nearest-of-two choice can leave the code 5 % off, a count of 67 or 68, which
       the confirming window of 60 to 67 rejects every time, so the search ends in error.
     - serious
     - The confirming window is 60 to 68, symmetric about 64. A window as wide as 57 to 71
       was tried and accepts the late-start code at +10.5 %, so it was not taken.
     - ``benches/logic_tb.sv``: "code 0 fast" (+5.9 %, released), "too fast" (+16 %,
       error), "late start" (restarts to the right code)
   * - V4
     - With 36 kOhm and 26 pF the phase margin with the 20 MHz sampling delay is 42
       degrees at fast_hot, and the rsil bcs crossing at -40 C has a tail of 0.11 %.
     - serious
     - Filter of 30 kOhm, 36 pF and 0.25 pF: 54 degrees at fast_hot with the delay at
       0.45 /V, tail 0.064 % at slow_cold. The crossing is run outside CI.
     - ``calibration.model_phase_margin_deg`` (model, sampled loop since L13);
       ``lock.settle_us``; the crossings run
   * - V5
     - Correcting C1 in the middle of the offset run cannot be done without losing the
       loop's state, and 0.1 mV of start accuracy is below what the tuning runs resolve.
       Nine closed loops on eight cores put the wall time near 75 minutes at load.
     - serious
     - The locked run starts from the tuning estimate to 0.2 mV without a correction,
       and prints ``offset_drift_ps`` so that a start too far off shows. The run time is
       measured in the CI run.
     - ``lock.static_phase_offset_ps`` with ``lock.offset_drift_ps``; the README's run
       time table

Review of the drawn core
------------------------

A review of the landed core at three corners, with its PFD and pump drawn and extracted,
found the following cases. L11, L12, L17 and L18 were answered first, L13 to L16 and L19 in
the revision that followed, and L20 is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L11
     - upb came from an inverter and dn through an always-on transmission gate matched at
       typical only. At slow_cold dn rose 30.1 ps after upb fell, and this pump turns
       that skew into static phase offset (41.07 ps against 40 ps).
     - serious
     - Both sides drive the pump through one circuit, drawn mirrored. The charge that the
       PMOS and NMOS switches then deliver at equal edges is balanced in the pump (UP
       switch 20u, UP park switch 16u).
     - ``offset.drive_skew_ps`` (own row drive_skew in the PFD's configuration),
       ``offset.static_phase_offset_ps``, ``lock.static_phase_offset_ps``
   * - L12
     - The closed loop at slow_cold settled 18 ps away from the offset bench's balance on
       the same drawn PFD and pump.
     - serious
     - The divider's fb edge had a rounded top, on which the PFD's fb input stage tripped
       about 12 ps late. The fb buffer is three times stronger, the offset bench drives
       fb through a copy of it, and the lock bench starts its locked run at that balance
       with the pump's slow nodes as they stand between events.
     - own rows offset_agreement (``lock.offset_gap_ps``) and offset_settled
       (``lock.offset_movement_ps``); ``lock.settled_phase_error_ps`` is printed
   * - L13
     - phase_margin and filter_margin evaluated the continuous-time loop. The pump acts once
       per reference period, and a sampled evaluation was expected to give well under the 72
       degrees printed at fast_hot.
     - serious
     - Both figures are the sampled loop's: each period's charge is an impulse into the filter
       and the divided edge the sample (impulse-invariant loop gain in closed form). The
       half-period-delay estimate and the continuous-time margin are printed beside it. The
       filter is unchanged, because filter_margin stays above 50 degrees (55.9 at fast_hot in
       a margin bench run at this revision, model).
     - rows phase_margin (``calibration.model_phase_margin_deg``) and filter_margin
       (``margin.phase_margin_deg``); ``tests/test_model.py`` holds the closed form to the sum
       over every alias, which a factor of 2 in T or in the gain would fail
   * - L14
     - The model took Icp from DC currents. At slow_cold the transistors settled in 0.353 us
       and the model in 0.300 us, 15 % of the 20 % limit.
     - serious
     - Two causes were found: fb is a 1.1 ns pulse, which falls before the PFD's reset when it
       leads by some hundred picoseconds and shortens the DN charge, and the first event from
       idle carries extra charge. The model's pump gain is the charge per event over the
       start's standing skew and its first event's charge is measured, at the run's corner and
       start voltage. The VCO's gate on C2 and Kvco at the start moved the figure by less
       than 0.2 %.
     - row model_agreement (``lock.model_error_pct``); doc/notes/model-agreement-pump-charge.rst
   * - L15
     - Acquisition was run at N = 48 only, while the datasheet told the user to allow 1.5 us
       after done at any ratio. At slow_cold the ratio with the least coverage margin starts
       80 to 100 mV from its lock voltage.
     - serious
     - The own row acquisition_every_ratio times the model from the hold level on every
       ratio's searched code. It is missed at slow_cold (ratio 63, over 2 us) after three
       attempts (larger R, smaller C1, centred starts), and the datasheet states the time to
       allow at each corner.
     - own row acquisition_every_ratio (``calibration.model_acquisition_worst_us``), listed in
       ``signoff/pending``; doc/notes/acquisition-every-ratio.rst
   * - L16
     - drift_coverage ran at tt and 1.2 V only, while the datasheet said that the search need
       not be repeated when the temperature changes.
     - serious
     - The drift case runs at the process and supply of every corner. The hold tables at the
       other extreme order the ratios by their distance from the hold level, and only the
       codes that could lie nearest an edge are tuned there.
     - own row drift_coverage (``drift.drift_coverage_margin_mv``) at every corner
   * - L17
     - 466 CPU minutes in CI: a machine with two cores would need about four hours, over
       CI's 120 minutes.
     - serious
     - Closed loops cut to what their rows need (the locked run from its equilibrium,
       the settling run from the model's settling, acquisition 0.65 us after the
       release), table sweeps and divider runs shortened, and each returned code tuned
       at the window's edges with its hold-level point between them.
     - the README's run time table; ``ci_time`` in ``signoff/pending`` while it misses
   * - L18
     - The drawn pump's configuration judged pump_mismatch at typical only.
     - serious
     - The locked row lists every corner.
     - ``pump.mismatch_pct`` in the pump's configuration at every corner
   * - L19
     - Two README plots predated the landed pump and ring, pending lacked the CI-time miss,
       this table marked met rows as pending, and several figures named no run.
     - medium
     - The results tables of the README and the datasheet are written by
       ``tools/results_tables.py`` from the sign-off run's reports, the plots are drawn from
       that run, and pending lists only what fails or is not built.
     - ``make tables``, ``make datasheet``; ``tests/test_results_tables.py``
   * - L20
     - 2.14 of the 2.22 ps jitter estimate is the threshold reference's noise at the bank
       gate. The ring alone gives about 0.6 ps.
     - medium (stretch)
     - Not answered yet. The reference is to be filtered ahead of the fixed-current device
       and the V-to-I made quieter.
     - stretch row jitter; ``jitter_stretch`` in ``signoff/pending``

Review of the PFD's shared drive
--------------------------------

The change of L11 was reviewed before it was simulated, by a reviewer who had the
specification, the architecture and the change. The reviewer ran PFD and pump transients on
a bench of its own (ideal bias, out held at 0.6 V).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With equal edges the balance moved by +35, +54 and +19 ps (typical, slow_cold,
       fast_hot), to 51 and 60 ps at typical and slow_cold. The old drive's DN lag had
       hidden the pump's own imbalance.
     - serious
     - The charge is balanced in the pump: the PMOS switch filled its mirror's source
       more slowly than the NMOS switch filled its own.
     - ``offset.static_phase_offset_ps`` at every corner
   * - P2
     - The set edges were -1.9, -5.4 and +1.4 ps apart, and the reset edges -4.6, -9.3
       and -3.4 ps. No target covered the reset edge.
     - medium
     - The transmission gate and the inverter path were sized on the extracted layout.
       The reset edge is printed as ``release_skew_ps``.
     - own row drive_skew; ``offset.release_skew_ps`` (printed, no limit)
   * - P3
     - The cross-coupled pair drove the flip-flop outputs back through the always-on
       gate and lengthened clock-to-Q and the reset pulse by 44 to 75 ps. No fixed gate
       delay fits 250 to 350 ps over the corners' 2:1 spread.
     - medium
     - An inverter buffers each flip-flop output before the split. Only the pulse's
       lower bound is held, at fast_hot. The upper bound is missed at typical and
       slow_cold and stands in the README's budgets.
     - ``offset.reset_pulse_ps``
