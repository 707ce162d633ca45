# Merpace

Merpace is a clock-multiplying PLL hard macro for a 1.2 V microcontroller on IHP SG13G2. It multiplies a 20 MHz reference by N = 32 to 63 (640 MHz to 1.26 GHz), in two ranges chosen by a pin, and it picks its own coarse VCO band at power-up with SystemVerilog band-select logic. The whole loop is hand-written SPICE on sg13_lv devices and the kit's rsil, rppd and cap_cmim, and it is closed on transistors.

```
 ref ──► PFD (matched ref/fb buffers) ──upb,dn──► source-switched pump ──► vctrl ──► ring VCO ──┬──► clkbuf ──► clk (50 fF)
 (50 ohm, 100 ps)  ▲                              + bias mirror              │          4-bit bank, │
                   │                                                        loop filter range, hold │
                   └──────────────── fb ◄── divider, five TSPC 2/3 cells ◄──────────────────────────┘
 band_select.sv: ref, fb, ratio, range ──► band[3:0], hold, align, done, error
```

| Block | File | Circuit |
|---|---|---|
| PFD | `spice/pfd.spice` | identical two-inverter buffers on ref and fb, two resettable flip-flops with an AND reset, and the same switch drive on both sides: the buffered flip-flop output splits into an inverter and an always-on transmission gate that meet in a weak cross-coupled pair, UP takes the complement (upb) and DN the true output (dn), and each spare output carries a copy of the other switch's gate load; hold forces reset; drawn in `layout/pfd.py` |
| Charge pump | `spice/chargepump.spice` | 40 uA, switches in the sources of the mirror outputs (a 20u PMOS UP switch against an 8u NMOS DN switch, so that equal edges give equal charge), a short cascode on each output, park paths that hold the idle sources at vdd/2, and the bias mirror, drawn in `layout/chargepump.py` |
| Loop filter | `spice/loopfilter.spice` | 30 kOhm rsil, 36 pF and 0.25 pF cap_cmim |
| VCO | `spice/vco.spice` | four pseudo-differential current-starved stages with keepers, ratiometric tuning (a fixed part from its own threshold reference, Iref = Vgs/R, plus a degenerated V-to-I), 4-bit binary bank, range pin, switched rppd hold divider that weights vdd against a threshold diode |
| 2/3 cell, divider | `spice/divcell.spice`, `spice/divider.spice` | truly modular divider of five TSPC 2/3 cells, N = 32 + ratio, align resets every cell, and an fb buffer strong enough that fb's edge reaches the rail as the reference's does |
| Output buffer | `spice/clkbuf.spice` | three inverters into 50 fF |
| Top | `spice/pll.spice` | the blocks and the estimated wire loads between them |
| Band select | `rtl/band_select.sv` | successive approximation over the 4-bit code, then the nearer of the two codes around the target over 128 reference periods, and a confirming count |

## Results

The figures below come from one clean-clone run of `.ci/run` on 2026-12-24 (commit 6d77282, this landing), which passed and ended in SIGNOFF PASS for all three configurations. The PFD and the charge pump are simulated from their extracted layouts in every row of the core, and the loop filter, VCO, divider and buffer from their schematics with estimated wire loads; signoff labels such mixed rows "on the schematic". The model rows run the real-number model on parameters that the same bench takes from block runs at its corner. The stretch row jitter is missed and gates nothing. Items that are open outside the rows (the CI time, the jitter stretch and the crossings) are listed in `signoff/pending` with their reasons. The planted faults `fault_filter_value` and `fault_search_decision` of the core's configuration, and `fault_pump_sizing` and `fault_pump_layout` of the pump's, are all caught.

| Row | Limit | typical | slow_cold | fast_hot | From | Status |
|---|---|---|---|---|---|---|
| loop_typical, loop_corners: frequency error 0.65 us after the release, N = 48 | at most 0.1 % | 0.0421 % | 0.0373 % | 0.0855 % | extracted PFD and pump | met |
| acquisition: N = 48 from 0.6 V on the searched code | at most 1.5 us | 0.222 us | 0.904 us | 0.305 us | model | met |
| lock: settling from 10 mV above lock | at most 0.6 us | 0.241 us | 0.366 us | 0.220 us | extracted PFD and pump | met |
| static_phase_offset: mean fb - ref over the last four periods of the locked run | at most 40 ps | 14.88 ps | 17.78 ps | 8.09 ps | extracted PFD and pump | met |
| offset_settled (own row): movement of the skew over the locked run's last eight periods | at most 1 ps | 0.41 ps | 0.63 ps | 0.44 ps | extracted PFD and pump | met |
| offset_agreement (own row): locked run against the offset bench's balance | at most 5 ps | 0.09 ps | 1.75 ps | 4.81 ps | extracted PFD and pump | met |
| settled_phase_error (own figure, no limit): mean skew over the four periods after the lock row's window | none | 373 ps | 628 ps | 250 ps | extracted PFD and pump | printed |
| vctrl_ripple (own row) | at most 10 mV | 5.57 mV | 7.48 mV | 5.74 mV | extracted PFD and pump | met |
| coverage: margin of the locked vctrl inside 0.4 to 0.8 V | at least 0 mV | 156.3 mV | 109.3 mV | 157.3 mV | schematic | met |
| pump_mismatch: worst of 20 samples | at most 8 % | 2.70 % | 4.53 % | 3.04 % | extracted pump | met |
| phase_margin: least over every ratio of both ranges | at least 50 deg | 76.35 deg | 75.59 deg | 72.43 deg | model | met |
| filter_margin (own row): least over every ratio, Kvco/f 0.30 and 0.60 /V | at least 50 deg | 75.6 deg | 75.3 deg | 72.3 deg | model | met |
| power in lock at 960 MHz | at most 1.6 mW | 0.908 mW |  |  | extracted PFD and pump | met |
| model_agreement: model settling against the lock row's | at most 20 % | 2.92 % | 19.53 % | 3.01 % | model against extracted PFD and pump | met, with 0.5 % to spare at slow_cold |
| jitter (stretch), .noise estimate | at most 0.5 ps | 2.22 ps | 2.37 ps | 1.98 ps | schematic, estimate | not met, gates nothing |
| logic_search: band_select around the model, every ratio of both ranges | 0 failures | 0 | 0 | 0 | RTL and model | met |
| logic_bench, logic_reset | 0 failures, 0 unknown bits | 0, 0 |  |  | RTL | met |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 13.909 ns, 0.0947 ns |  |  | routed band select | met |
| logic_violations | 0 | 0 |  |  | routed band select | met |
| division_ratio, band_search_release, latched_start (own rows) | 0 | 0 | 0 | 0 | schematic | met |
| drift_coverage (own row, tt and 1.2 V) | at least 0 mV | 57.8 mV |  |  | schematic | met |
| reference_startup (own row) | at most 1000 ns | 260 ns | 374 ns | 209 ns | schematic | met |
| pfd.toml: static_phase_offset at the balance of UP and DN charge | at most 40 ps | 14.98 ps | 16.02 ps | 12.90 ps | extracted PFD and pump | SIGNOFF PASS |
| pfd.toml: drive_skew (own row) | -5 to 5 ps | -1.4 ps | -3.1 ps | 0.9 ps | extracted PFD and pump | SIGNOFF PASS |
| chargepump.toml: pump_mismatch at every corner, DRC, LVS, faults | at most 8 % | 2.70 % | 4.53 % | 3.04 % | extracted pump | SIGNOFF PASS |

The searched code for N = 48 is 4 at typical, 7 at slow_cold and 3 at fast_hot, and the locked run's mean control voltage is 0.6068, 0.5751 and 0.5648 V, equal to the VCO's static tuning to 0.1 mV, with Kvco/f of 0.49, 0.42 and 0.56 /V there.

The specification's static phase offset is a static figure. A start within 10 mV of the locked value includes the start at the locked value itself, so the offset is read on the locked run, which starts there with the reference at the offset bench's balance and the pump's slow nodes as they stand between events, and lasts ten reference periods (`doc/notes/lock-bench-equilibrium-start.rst`). The lock row's own run is no static figure: after its 0.1 % settling the 10 mV step still leaves several hundred picoseconds of phase error, which the filter's wide pole-zero spread makes slow to decay, and the table prints it as settled_phase_error. Both UP and DN now drive the pump through one circuit, and the pump's wider UP switch balances the charge of the two switches at equal edges (`doc/notes/pfd-drive-edge-skew.rst`, `doc/notes/pump-switch-charge-balance.rst`). The closed loop and the offset bench had disagreed by 18 ps at slow_cold, because the PFD's fb input stage tripped late on the rounded top of the divider's fb edge. The fb buffer is now three times stronger, and the offset bench drives fb through a copy of it (`doc/notes/bench-offset-fb-edge.rst`). The offset misses the 10 ps aim at typical and slow_cold, and its agreement row has 0.2 ps to spare at fast_hot.

![Lock at typical](doc/lock_typical.png)

The lock bench at typical in the clean-clone run of 6d77282 (extracted PFD and pump): output frequency over four-period windows above and vctrl below, from 10 mV above the tuned control voltage.

![Acquisition at slow_cold](doc/acquire_slow_cold.png)

The acquire bench at slow_cold in the same run: the loop settles within 0.1 % 0.48 us after the release.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at the typical, slow_cold and fast_hot corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are open, the run ends in SIGNOFF OPEN, and every open row and every part not built yet is listed in `signoff/pending`, which CI prints. Three configurations are run: `signoff/merpace.toml` (kind models, every row of the core), `signoff/pfd.toml` and `signoff/chargepump.toml` (kind analog, the drawn blocks).

## Using it

These commands do the work on a fresh machine with the tools of this workplace (ngspice, Icarus Verilog, `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, and OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout):

| Command | What it does |
|---|---|
| `make sim` | runs the lock bench at the typical corner on transistors (band search, the loop's own locked control voltage, then the closed loop from 10 mV above it) and writes `build/lock_typical.png` |
| `make layout` | builds the PFD's and the pump's GDS from their scripts |
| `make check` | runs the tests of the measurement code and of the band-select logic, then `signoff run` on the three configurations, and prints `signoff/pending` |
| `make unit` | runs the block benches (PFD, divider, VCO) at the typical corner through `benches/blocks.toml`, outside CI |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, and the lock bench at the rsil extremes, outside CI, and writes `build/crossings/crossings.md` |
| `make datasheet` | draws the datasheet's plots (VCO against code, lock at typical, pump currents) into `doc/` with `tools/datasheet_plots.py` from the last sign-off run of the core, `build/signoff/merpace/spec` |

`.ci/run` installs what these use (make from Debian, pytest, numpy and matplotlib from PyPI) and calls `make check`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `pump` | pump deck, UP or DN held on, output swept 0.4 to 0.8 V, 20 mismatch samples, and each run keeps both sweeps in `pump_sweep.data` | `mismatch_pct`, `icp_ua` |
| `calibration` | every code of both ranges at the hold level, the band search of `rtl/band_select.sv` in Icarus for every ratio, each returned code at 0.4 and 0.8 V, with its hold-level point between them (the bench fails on a tuning that is not monotonic), the divider at the VCO's top speed for 3.2 divided periods, a start from the ring's common-mode latch; the tuning runs load the VCO with the first divider cell and the buffer, the divider runs with the whole divider; then the loop model on this corner's block runs: acquisition at N = 48 on its searched code from 0.6 V, with the pump gain and first-event charge measured for that start, the phase margin of every ratio with the Kvco of its searched code at its lock voltage and the pump's DC currents, and band_select around the model from power-up for every ratio of both ranges | `coverage_margin_mv`, `search_failures`, `divider_errors`, `startup_failures`, `icp_ua`, `kvco_over_f_min`, `kvco_over_f_max`, `model_acquisition_us`, `model_phase_margin_deg`, `logic_failures` |
| `lock` | the search's trial codes and the VCO's tuned lock voltage on the first divider cell and the output buffer, with the offset bench's own deck at the corner beside them; the loop model from 10 mV above the tuned voltage, its pump gain and first-event charge from two runs of the PFD driving the pump from idle with fb as the divider makes it (`doc/notes/model-agreement-pump-charge.rst`), and the pump's inner nodes after six events at the bench's balance; then side by side the settling run from 10 mV above the tuned voltage (reference on the first fb edge, lasting 1.25 times the model's settling and one window more) and the locked run (ten reference periods from the tuned voltage, reference at the bench's balance, pump nodes as they stand between events). Each run continues from a pre-run of the whole core with the reference held low, which stops on the first fb edge: the run starts 1 ns before it from every node's pre-run voltage | `settle_us`, `settled_phase_error_ps`, `static_phase_offset_ps`, `locked_skew_ps`, `bench_balance_ps`, `offset_gap_ps`, `offset_movement_ps`, `vctrl_ripple_mv`, `power_mw`, `residual_skew_ps`, `model_settle_us`, `model_error_pct` |
| `margin` | the pump's Icp and the loop filter's R, C1 and C2 from block runs at the corner, then the loop model's phase margin for every ratio of both ranges at Kvco/f of 0.30 and 0.60 /V | `phase_margin_deg`, `crossover_mhz` |
| `acquire` | the search's trial codes, then the closed loop from the release with C1 at the hold level, hold and align driven by the kit's flip-flops clocked by the buffered reference, released on the first reference edge, 10 ns after the start, and run for 0.65 us after the release; the flip-flops run only until 30 ns after the release, and the loop continues from every node's voltage there with align and hold held low by sources | `frequency_error_pct`, `settle_us`, `hold_level_v` |
| `drift` | the search at -40 C and at 105 C, and each code locked at the other extreme (typical process and supply) | `drift_coverage_margin_mv` |
| `jitter` | an estimate from .noise of one ring stage and of the reference at the bank gate at the 960 MHz operating point | `period_jitter_ps` |
| `vcostart` | the supply ramped from zero in 100 ns with every node at zero, the VCO's threshold reference and ring after it | `reference_start_ns` |
| `flow` | `rtl/band_select.sv` through the kit's OpenROAD flow (`flow/config.mk`, `flow/band_select.sdc`) on a 140 um die with two threads: repair at the slow and fast Liberty corners, fillers placed before detailed routing; then on the final layout OpenSTA at both corners with the extracted SPEF and a 5 % derate, and the router's violations, the kit's KLayout deck without its global density rules, antennas, placement, unrouted nets and Liberty's slew, capacitance and fanout limits | `setup_slack_ns`, `hold_slack_ns`, `violations` |
| `logic` | `rtl/band_select.sv` around the loop model in Icarus, at typical only, one run for each VCO table in `tests/cases/logic_*.params`: the reset test (rst_n asserted at power-up, in lock, in a count and with the VCO stopped, with fb undriven and ratio and range unknown or changing during reset, every output checked 1 ns after every reference edge) and 19 directed tests (typical, slow and fast tables, code 15, code 0, a VCO too fast for any code, fb stuck low, a start 13.5 us late, counts past 255 in a trial and in the final comparison, ratio and range changes during and after the search, reset during the search) | `failures`, `unknown_outputs`, `tests` |
| `offset` (`signoff/pfd.toml`) | the drawn PFD driving the drawn pump with the core's 4 fF route loads, out held at 0.6 V, ref through 50 ohm and fb from a 50 ohm source through a copy of the divider's output buffer; three runs: coincident sources, coincident pins, and the skew at which the net pump charge per period is zero | `static_phase_offset_ps`, `balance_skew_ps`, `drive_skew_ps`, `release_skew_ps`, `input_skew_ps`, `icp_ua`, `reset_pulse_ps` |
| `pump_ripple` (`signoff/chargepump.toml`, outside the rows) | the PFD driving the pump into the loop filter with aligned inputs | ripple, UP and DN charge and pulse starts |

Frequency is measured from divided-edge instants at the PFD's fb pin, as 4·N over the time of four reference periods, stamped at the end of the window. The settling time is the instant, interpolated between two stamps, after which every window stays within 0.1 %. These measurements live in `tools/pllmeasure.py` with their tests in `tests/`. The 20 uA bias enters through one rppd resistor from the corner's supply (`benches/ibias_feed.spice`) in every bench.

The logic bench (`benches/logic.py`, testbench `benches/logic_tb.sv`) takes the expected result of each directed test from the VCO table alone. It is the code whose frequency at the hold voltage is nearest N times 20 MHz, the lower one on a tie, or an error when that code's confirming count falls outside 60 to 68. A case in which one count of quantisation could change the result is refused, and it fails. The testbench gates the model's fb to make a VCO that is stuck or starts late, and it gives the model the last known value of each output of band_select, because the model stops on an unknown input. Run it with `make test-logic`, or with `signoff sim signoff/merpace.toml logic --corner typical`. The planted fault `fault_search_decision` (`tests/faults/search_decision.patch`) inverts the search's keep decision, and the logic_bench row must catch it.

The loop model (`rtl/pll_model.sv`, described in the Merpace loop model document, `doc/model.rst`) takes its parameters at each corner from block runs that the calibration and lock benches make themselves through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`tools/modelparams.py`): UP and DN currents with the output at 0.6 V, the reset pulse and the DN-after-UP skew of the extracted PFD driving the extracted pump, R, C1 and C2 fitted to the admittance of the loop filter with the pump's idle output and the route on vctrl, and the hold divider's voltage and Thevenin resistance. The VCO's table is the calibration's own: the searched codes' tuning at 0.4, 0.6 and 0.8 V, and every other code at the hold level with the mean Kvco/f. Benches share no results. The `margin` bench runs the same filter and pump fits and gives the own row filter_margin, the least phase margin over the VCO gain span that calibration measured at the three corners. It carries the planted fault `fault_filter_value` (`tests/faults/filter_value.patch`, C1 drawn a decade low), which must take the margin below 50 degrees.

## Layout

The PFD and the charge pump with its bias mirror are drawn by short KLayout scripts, `layout/pfd.py` and `layout/chargepump.py`, which place the kit's PCells one at a time and wire them on a fixed plan. `make layout` runs both with `$PYTHON_EXE` and writes `build/gds/pfd.gds` and `build/gds/chargepump.gds`. The GDS files are built in CI and never committed.

In the PFD, PMOS devices sit in one row under an n-well and NMOS devices in a row below. Strips are wired on Metal2 to Metal3 tracks in three channels, and Metal4 spines join a net's channels. The UP half, with the ref buffer, is on the left and the DN half, with the fb buffer, is its mirror on the right, with every device, track and spine at the mirrored place. Each half ends in the same switch drive, so only the load copies on the spare outputs differ between the halves. The reset logic sits between them. The cell is 115.0 um by 14.2 um.

![PFD layout](doc/pfd_layout.png)

In the pump, the NMOS mirror units (bias diode, reference leg, DN output and the PMOS cascode bias sink) sit in one common-centroid row and the PMOS mirror units in another, each with dummies at both ends. The UP and DN paths (park inverters, park switch, source switch, cascode) are placed in the same order at the right end of their rows, next to the spines, so that the drive wiring stays short. The out, upb and dn spines run only between the switch rows, with the vdd and vss spines between out and the drives. The five cap_cmim decoupling capacitors take most of the 83.7 um by 281.1 um.

![Charge pump layout](doc/chargepump_layout.png)

Each drawn cell has its own configuration of kind analog. `signoff run signoff/pfd.toml` checks the PFD's DRC in the kit's KLayout deck, its LVS and its capacitance extraction, and runs the `offset` bench on the extracted PFD and pump. `signoff run signoff/chargepump.toml` does the same for the pump and runs the pump bench with 20 mismatch samples on the extracted pump, and it holds the two planted faults: `fault_pump_sizing` (one DN mirror unit drawn and netlisted with a 1 um channel, caught by pump_mismatch) and `fault_pump_layout` (the DN park gate wired to dn in the layout script, caught by LVS). In `signoff/merpace.toml` both cells carry their layout keys, so every row of the core is simulated with the extracted PFD and pump. Use `signoff extract signoff/pfd.toml pfd` (or `chargepump`) for a quick LVS check while you edit a script.

## Crossings

`make crossings` (`tools/crossings.py`, configuration `benches/blocks.toml`) runs the pump deck and the PFD, divider and VCO block benches at four device crossings, and the lock bench at rsil bcs and -40 C and at rsil wcs and 105 C. Every figure below is from the schematic, outside CI, on 2026-12-23. The pump deck ran on the pump with both paths cascoded, and the PFD, divider and lock runs on commit 470cfdc's. The VCO ran on commit b127740's netlist, with the skewed ring.

| Crossing | ss, 1.08 V, -40 C | ff, 1.08 V, 105 C | ss, 1.08 V, -40 C, res and cap bcs | ff, 1.32 V, 105 C, res and cap wcs |
|---|---|---|---|---|
| pump: Icp, worst mismatch of the nominal sample | 30.8 uA, 1.93 % | 37.6 uA, 2.62 % | 33.9 uA, 2.01 % | 45.2 uA, 1.84 % |
| pump: UP headroom (1 % drop) | 280 mV | 319 mV | 284 mV | 357 mV |
| PFD with the pump: reset pulse (UP, DN) | 460, 457 ps | 310, 312 ps | 460, 457 ps | 225, 227 ps |
| PFD: switch skew at turn-on and turn-off | -4.1, -7.2 ps | 1.5, 3.1 ps | -4.1, -7.2 ps | 2.3, 3.7 ps |
| PFD: static offset at the balance of charge | 5.0 ps | 7.7 ps | 6.1 ps | 0.2 ps |
| divider: ratios 32, 33, 34, 36, 40, 47, 48 and 63 at 1.26 and 2 GHz | all exact | all exact | all exact | all exact |
| VCO: hold level | 0.600 V | 0.519 V | 0.608 V | 0.581 V |
| VCO: code 0 of the low range at the hold | 531 MHz | 506 MHz | 585 MHz | 501 MHz |
| VCO: code 15 of the low range, and of the high range, at the hold | 995, 1295 MHz | 938, 1279 MHz | 1082, 1367 MHz | 914, 1254 MHz |
| VCO: Kvco/f at range 1, code 4 and 0.6 V; latched start | 0.42 /V; starts | 0.58 /V; starts | 0.39 /V; starts | 0.61 /V; starts |

Every block works at every device crossing. Two cases missed there:

- At ff, 1.32 V, 105 C with res and cap wcs, the VCO's level shifter stopped toggling once the ring's swing fell below about 0.59 V, which happens at code 0 of the low range. It is mended (`doc/notes/vco-level-shifter-low-swing.rst`), and the runs above are the mended VCO. The case can't be kept as a row, because the configuration's corners are locked, so it stays a crossing run.
- At ff, 1.08 V and 105 C the VCO's hold level is 0.519 V, 81 mV below 0.6 V and outside the ±25 mV that the plan revision sets at the CI corners. Coverage was not run at the crossings, so its effect on the search is not measured. It is listed in `signoff/pending`.

The lock bench at rsil bcs and -40 C (tt, 1.2 V) settles in 0.251 us with a static phase offset of 25.5 ps and 89.4 mV of ripple, at code 0 with Kvco/f of 0.52 /V. At rsil wcs and 105 C its closed loop does not start: the operating point of the core with its whole divider fails ("trouble with node ibias"), while the same VCO on its first divider cell converges, and a nodeset on ibias or more gmin and source steps did not help. That crossing is listed in `signoff/pending` (`doc/notes/bench-rsil-wcs-operating-point.rst`).

## Run time

Measured in the clean-clone run of 6d77282 on 8 cores with nothing else running: 48 min 59 s of wall time and 371.1 CPU minutes (user and system time of the whole `.ci/run`). That misses both the 40 minutes and the 200 CPU minutes, which CI must keep so that it fits a machine with two cores, and `ci_time` stands in `signoff/pending` after three recorded attempts, with the analysis below. The best run is attempt 2, b00e798: 48 min 16 s and 361.0 CPU minutes. Attempt 1, 60d73f4, took 52 min 51 s and 400.7; the run of 2971eb6 before them 61 min 41 s and 466.

| Bench, CPU seconds from its own `cpu_s` figure | typical | slow_cold | fast_hot | Sum | Attempt 2, b00e798 | Attempt 1, 60d73f4 |
|---|---|---|---|---|---|---|
| lock (two closed loops of 0.51 us from their pre-runs, the offset deck, the pump state, tuning and model) | 3050 | 2958 | 3302 | 155 min | 140 min | 160 min |
| acquire (the release with the flip-flops for 40 ns, then the closed loop to 0.66 us) | 1566 | 1352 | 1703 | 77 min | 79 min | 87 min |
| calibration (32 + 38 VCO runs, 8 divider runs, the model) | 1594 | 1432 | 1769 | 80 min | 81 min | 90 min |
| drift (tt and 1.2 V only) | 1233 |  |  | 21 min | 22 min | 25 min |
| margin | 2 | 2 | 3 | under 1 min | under 1 min | under 1 min |
| the rest (pump samples, jitter, vcostart, flow, logic, the PFD's and the pump's configurations with their DRC, LVS and faults, tests) |  |  |  | about 38 min | about 39 min | about 38 min |

Attempt 3 (6d77282) changed one thing: the acquire bench runs the kit flip-flops that release the loop only for its first 40 ns, and the loop continues from every node's voltage there with align and hold held by sources. Alone at typical that took the bench from 1492 s to 1303 s of CPU with its figures unchanged (0.0421 against 0.0422 % and 0.3766 against 0.3765 us). In the CI run the gain did not show: the same lock decks as in attempt 2 took 1097 to 1206 s of CPU each against 949 to 1054 s there, so the CPU time of one deck varies by some 10 to 15 % from run to run with what else the machine is doing, more than this attempt saved.

What attempt 2 (b00e798) changed:

- Every simulation of the core's command benches takes a core from one pool as large as the machine (`tools/spicerun.py`), and the closed-loop benches go first. They may take a quarter as many slots again, so that none of the nine closed loops waits for a core; the sweeps never take more than the cores. The niced sweeps of attempt 1 are gone.
- Each closed run of the lock bench continues from its pre-run, which stops on the first fb edge, so the divider's first count (52 ns) is simulated once instead of twice (`doc/notes/lock-bench-equilibrium-start.rst`). The offset deck runs beside the tuning.
- The acquire bench releases the loop on the first reference edge, 10 ns after the start instead of 60 ns.
- Every simulation prints its own CPU time and any wait for a core in its bench's log.

Where the time goes. The lock bench alone at typical, with nothing else running, took 2545 s of CPU time on b00e798 (2981 s on 60d73f4), against 2780 s in attempt 2's CI run and 3050 s in attempt 3's: running the whole CI at once costs 9 to 20 % more, not twice as much as attempt 1 assumed. A closed loop of the core costs 1.8 to 2.1 s of CPU per simulated ns alone (the settling run at typical: 513 ns in 969 s), not the 1.2 s that attempt 1 quoted. In attempt 2's CI run the closed loops (pre-runs, lock, locked and acquire runs) took 188 of the 361 CPU minutes, 3720, 3446 and 4099 s at typical, slow_cold and fast_hot; in attempt 3's, 202 of 371 minutes. `make cost` runs 20 ns of the lock bench's pre-run at typical with blocks taken out, one at a time on an idle machine (on the pre-run deck that the lock bench of b00e798 left at typical, where `make sim` leaves it): the whole core 46.4 s, without the pump 35.4 s, without the PFD and the pump 22.0 s, the VCO and the first divider cell 9.3 s, the VCO alone 7.5 s; the PFD and the pump from their schematics instead of their extracted netlists 41.2 s, and without their wiring capacitance 40.5 s. So the extracted PFD and pump take about half of a closed loop's time, the divider's four slower cells about a quarter, and the VCO with the first cell the rest. Each of the kit's MOS devices brings three inner nodes (gate, source and noise), so the 546 devices of the core solve a matrix of about 1950 nodes at each of some 110 time points per ns. Runs side by side share the processor's cache: the same seven variants run at once gave CPU times up to 15 % away from these.

Why 200 CPU minutes cannot hold with every row running. Per corner the rows need a settling run of 1.25 times the model's settling and one window (0.49 to 0.59 us), a locked run of ten periods (0.51 us) and an acquisition run of 0.65 us after the release: about 1.7 us of closed loop, 3400 to 4100 s of CPU at the measured cost, or some 190 CPU minutes over three corners before any sweep, the offset decks, the drawn blocks' configurations and the logic flow. 200 CPU minutes would need a closed loop at about half its present cost per ns, and the profile shows no block whose removal would give that without changing the circuit: the extracted PFD and pump drawn with one gate per schematic device would save at most the 11 % between their extracted and schematic netlists. The 40 minutes on 8 cores needs about 300 CPU minutes or less, because the run cannot finish before its CPU time divided by the cores. In this run the load stood at 10 to 15 on the 8 cores while the closed loops ran (each deck's wall time was 1.3 to 1.7 times its CPU time), and the sweeps of calibration and drift, which waited for them, ended last, 48 minutes into the run; attempt 3's run took 49 minutes in the same way.

Levers left, each small against the gap: the calibration bench's divider runs (seven ratios, some 0.58 us of the VCO and the whole divider, about 750 s of CPU a corner alone) and the offset deck, which cost 274 to 306 s in the CI runs against 221 to 240 s alone. Attempt 3 took the release flip-flops out of most of the acquire run, after the acquire deck of attempt 2's run at typical, cut to its first 40 ns and run alone, had taken 88.6 s of CPU with them and 78.3 s with align and hold driven by sources.

## Budgets that the design still contradicts

- **Icp follows the supply.** With the bias fed through rppd from the supply, Icp is 28.3 uA at slow_cold, 40.1 uA at typical and 53.6 uA at fast_hot (calibration, extracted pump, clean-clone run of b27df64). The filter is sized for it (`doc/notes/loop-filter-tail.rst`).
- **VCO at slow_cold.** Skew devices in the ring let the high range reach 1222 MHz at code 15 and the hold level at slow_cold, with vr at 0.94 V, and the calibration bench releases every ratio at every corner (clean-clone run of 60979e8, schematic VCO). The bank still compresses at the top codes there, where Kvco/f falls to 0.31 /V, and at range 1, code 4 Kvco/f is 0.44 /V at slow_cold and 0.56 /V at fast_hot, against 0.45 to 0.55 /V (VCO runs on the schematic, outside CI) (`doc/notes/vco-slow-cold-headroom.rst`, `doc/notes/vco-kvco-spread.rst`).
- **Static phase offset aim.** The row's 40 ps is met at every corner, but the loop reads 14.9 ps at typical and 17.8 ps at slow_cold against an aim of 10 ps (clean-clone run of 6d77282). No size of the UP switch moved slow_cold without overshooting the other corners (`doc/notes/pump-switch-charge-balance.rst`).
- **PFD reset pulse.** 418 ps at typical, 659 ps at slow_cold and 289 ps at fast_hot on the extracted PFD (clean-clone run of 6d77282), against 250 to 350 ps. Only the lower bound, which the pump needs, is held. No fixed gate delay fits the window over the corners' 2:1 spread (`doc/notes/pfd-reset-pulse-fast-hot.rst`).
- **Pump mismatch.** The row's 8 % is met, the plan's 4 % budget is not at slow_cold.

The Merpace datasheet gives the pins, the calibration procedure for each range and the results for a chip that instantiates the macro. The VCO's design and its corner tables are in `doc/vco.rst`. The plan revision of this landing is in `doc/plan_revision.rst`. Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`.
