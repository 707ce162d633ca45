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

The figures below come from one clean-clone run of `.ci/run` on 2026-12-24 (commit 2971eb6, this landing). The PFD and the charge pump are simulated from their extracted layouts in every row of the core, and the loop filter, VCO, divider and buffer from their schematics with estimated wire loads; signoff labels such mixed rows "on the schematic". The model rows run the real-number model on parameters that the same bench takes from block runs at its corner. Rows that are not met are listed in `signoff/pending` with their reasons. The planted faults `fault_filter_value` and `fault_search_decision` of the core's configuration are both caught.

| Row | Limit | typical | slow_cold | fast_hot | From | Status |
|---|---|---|---|---|---|---|
| loop_typical, loop_corners: frequency error after acquisition, N = 48 | at most 0.1 % | 0.0228 % | 0.0789 % | 0.0528 % | extracted PFD and pump | met |
| acquisition: N = 48 from 0.6 V on the searched code | at most 1.5 us | 0.212 us | 0.915 us | 0.308 us | model | met |
| lock: settling from 10 mV above lock | at most 0.6 us | 0.238 us | 0.353 us | 0.212 us | extracted PFD and pump | met |
| static_phase_offset | at most 40 ps | 1.76 ps | 41.07 ps | 15.16 ps | extracted PFD and pump | not met at slow_cold, attempt 3 of 3 |
| vctrl_ripple (own row) | at most 10 mV | 3.97 mV | 4.46 mV | 7.43 mV | extracted PFD and pump | met |
| coverage: margin of the locked vctrl inside 0.4 to 0.8 V | at least 0 mV | 156.4 mV | 109.8 mV | 152.7 mV | schematic | met |
| pump_mismatch: worst of 20 samples | at most 8 % | 2.65 % | 3.74 % | 3.10 % | extracted pump | met |
| phase_margin: least over every ratio of both ranges | at least 50 deg | 76.3 deg | 75.6 deg | 72.4 deg | model | met |
| filter_margin (own row): least over every ratio, Kvco/f 0.30 and 0.60 /V | at least 50 deg | 75.6 deg | 75.3 deg | 72.3 deg | model | met |
| power in lock at 960 MHz | at most 1.6 mW | 0.899 mW |  |  | extracted PFD and pump | met |
| model_agreement: model settling against the lock row's | at most 20 % | 0.0 % (0.238 us) | 15.0 % (0.300 us) | 2.1 % (0.217 us) | model against extracted PFD and pump | met |
| jitter (stretch), .noise estimate | at most 0.5 ps | 2.22 ps | 2.37 ps | 1.98 ps | schematic, estimate | not met, gates nothing |
| logic_search: band_select around the model, every ratio of both ranges | 0 failures | 0 | 0 | 0 | RTL and model | met |
| logic_bench: directed tests around the model | 0 failures | 0 of 23 |  |  | RTL | met |
| logic_reset: unknown output bits after reset | 0 | 0 |  |  | RTL | met |
| logic_setup_slack, logic_hold_slack: worst of the kit's slow and fast Liberty corners, 5 % derate | at least 0 ns | 13.909 ns, 0.0947 ns |  |  | routed band select | met |
| logic_violations: router, KLayout deck, antennas, placement, electrical limits | 0 | 0 |  |  | routed band select | met |
| division_ratio (own row) | 0 errors | 0 | 0 | 0 | schematic | met |
| band_search_release (own row) | 0 failures | 0 | 0 | 0 | schematic | met |
| latched_start (own row) | 0 failures | 0 | 0 | 0 | schematic | met |
| drift_coverage (own row, tt and 1.2 V) | at least 0 mV | 57.9 mV |  |  | schematic | met |
| reference_startup (own row) | at most 1000 ns | 260 ns | 374 ns | 209 ns | schematic | met |
| pfd.toml: static_phase_offset at the balance of UP and DN charge | at most 40 ps | 0.49 ps | 23.52 ps | 13.64 ps | extracted PFD and pump | SIGNOFF PASS |
| chargepump.toml: pump_mismatch, DRC, LVS, faults |  | 2.65 % at typical, both faults caught |  |  | extracted pump | SIGNOFF PASS |

The searched code for N = 48 is 4 at typical, 7 at slow_cold and 3 at fast_hot, and the locked run's mean control voltage is 0.6068, 0.5751 and 0.5648 V, equal to the VCO's static tuning to 0.1 mV, with Kvco/f of 0.49, 0.42 and 0.56 /V there. The hold level is 0.593, 0.593 and 0.604 V. Icp is 40.1, 28.3 and 53.6 uA (calibration). The pump with both output paths cascoded alike and both idle sources parked on vdd/2 brings the ripple under 10 mV and the offset to 1.8 ps at typical and 15.2 ps at fast_hot. At slow_cold the loop settles at 41.1 ps, 1.1 ps over the row, while the offset bench balances the same drawn PFD and pump at 23.5 ps (`doc/notes/pump-ripple-channel-charge.rst`). The locked run now lasts 1 us from the tuned voltage, and its offset moves by 0.07, 3.9 and 0.13 ps over its last eight reference periods. At slow_cold the acquire run's error at its end, 0.079 %, is close to the 0.1 % limit, though the loop is within 0.1 % from 0.54 us after the release.

![Lock at typical](doc/lock_typical.png)

The plot shows the lock bench at typical from the clean-clone run of commit b4780ca, before the skewed ring (extracted PFD and pump): output frequency over four-period windows above and vctrl below, from 10 mV above the loop's own locked control voltage.

![Acquisition at slow_cold](doc/acquire_slow_cold.png)

The acquire bench at slow_cold in the run of commit b4780ca, which ran 1.7 us: the loop settles within 0.1 % 0.71 us after the release.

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
| `calibration` | every code of both ranges at the hold level, the band search of `rtl/band_select.sv` in Icarus for every ratio, each returned code at 0.4 and 0.8 V, with its hold-level point between them (the bench fails on a tuning that is not monotonic), the divider at the VCO's top speed for 3.2 divided periods, a start from the ring's common-mode latch; the tuning runs load the VCO with the first divider cell and the buffer, the divider runs with the whole divider; then the loop model on this corner's block runs: acquisition at N = 48 on its searched code from 0.6 V, the phase margin of every ratio with the Kvco of its searched code at its lock voltage, and band_select around the model from power-up for every ratio of both ranges | `coverage_margin_mv`, `search_failures`, `divider_errors`, `startup_failures`, `icp_ua`, `kvco_over_f_min`, `kvco_over_f_max`, `model_acquisition_us`, `model_phase_margin_deg`, `logic_failures` |
| `lock` | the search's trial codes, the VCO's tuned lock voltage on the first divider cell and the output buffer, the loop model from 10 mV above it, the offset bench's own deck at the corner, and the pump's inner nodes after six events at that balance; then side by side the settling run from 10 mV above the tuned voltage (reference on the first fb edge, lasting 1.25 times the model's settling and one window more) and the locked run (nine reference periods from the tuned voltage, reference at the bench's balance, pump nodes as they stand between events); a pre-run of the VCO and divider alone finds each run's first fb edge | `settle_us`, `settled_phase_error_ps`, `static_phase_offset_ps`, `locked_skew_ps`, `bench_balance_ps`, `offset_gap_ps`, `offset_movement_ps`, `vctrl_ripple_mv`, `power_mw`, `residual_skew_ps`, `model_settle_us`, `model_error_pct` |
| `margin` | the pump's Icp and the loop filter's R, C1 and C2 from block runs at the corner, then the loop model's phase margin for every ratio of both ranges at Kvco/f of 0.30 and 0.60 /V | `phase_margin_deg`, `crossover_mhz` |
| `acquire` | the search's trial codes, then the closed loop from the release with C1 at the hold level, hold and align driven by the kit's flip-flops clocked by the buffered reference, released one reference period after the start and run for 0.65 us after the release | `frequency_error_pct`, `settle_us`, `hold_level_v` |
| `drift` | the search at -40 C and at 105 C, and each code locked at the other extreme (typical process and supply) | `drift_coverage_margin_mv` |
| `jitter` | an estimate from .noise of one ring stage and of the reference at the bank gate at the 960 MHz operating point | `period_jitter_ps` |
| `vcostart` | the supply ramped from zero in 100 ns with every node at zero, the VCO's threshold reference and ring after it | `reference_start_ns` |
| `flow` | `rtl/band_select.sv` through the kit's OpenROAD flow (`flow/config.mk`, `flow/band_select.sdc`) on a 140 um die with two threads: repair at the slow and fast Liberty corners, fillers placed before detailed routing; then on the final layout OpenSTA at both corners with the extracted SPEF and a 5 % derate, and the router's violations, the kit's KLayout deck without its global density rules, antennas, placement, unrouted nets and Liberty's slew, capacitance and fanout limits | `setup_slack_ns`, `hold_slack_ns`, `violations` |
| `logic` | `rtl/band_select.sv` around the loop model in Icarus, at typical only, one run for each VCO table in `tests/cases/logic_*.params`: the reset test (rst_n asserted at power-up, in lock, in a count and with the VCO stopped, with fb undriven and ratio and range unknown or changing during reset, every output checked 1 ns after every reference edge) and 19 directed tests (typical, slow and fast tables, code 15, code 0, a VCO too fast for any code, fb stuck low, a start 13.5 us late, counts past 255 in a trial and in the final comparison, ratio and range changes during and after the search, reset during the search) | `failures`, `unknown_outputs`, `tests` |
| `offset` (`signoff/pfd.toml`) | the drawn PFD driving the drawn pump with the core's 4 fF route loads, out held at 0.6 V, ref through 50 ohm and fb through a copy of the divider's output buffer; three runs: coincident sources, coincident pins, and the skew at which the net pump charge per period is zero | `static_phase_offset_ps`, `balance_skew_ps`, `drive_skew_ps`, `release_skew_ps`, `input_skew_ps`, `icp_ua`, `reset_pulse_ps` |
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

Measured in the clean-clone run above on 8 cores with nothing else running: 61 min 41 s of wall time and 466 CPU minutes (user and system time of the whole `.ci/run`), with every bench and corner running. That misses the 60 minutes by 1 min 41 s, and the 30 aimed at. The runs of b27df64 and of the landing's first try, aefffc9, before its unit slip in model_error_pct was mended, with the same closed loops, took 50 min 32 s and 53 min 44 s, so the wall time varies by some minutes from run to run. The CPU time is about twice what a machine with two cores could give in 120 minutes. The core's configuration asks for 12 jobs so that its nine closed loops start at once, and the sweeps of calibration and drift run their ngspice processes at a lower priority beside them. The PFD's and the pump's configurations run beside the core's, one job each.

| Bench at typical, in the clean-clone run of 2971eb6 | Wall time | Of which |
|---|---|---|
| lock | about 39 min | 4 trial codes 28 s in parallel, 3 tuning runs on the first divider cell 81 s, the model's block runs 55 s, then 0.8 us settling (1920 s with its pre-run) beside the 1 us locked run (2164 s with its pre-run) |
| acquire | about 50 min | 4 trial codes 28 s in parallel, 1.2 us of closed loop 2904 s |
| calibration, drift | the rest of the run | niced sweeps, 4 ngspice processes each |
| flow (`signoff sim` outside CI, 2ae1afb) | 2 min 38 s | 2.8 CPU minutes on two threads: the flow from synthesis to the final report about 1.5 min, the KLayout deck 65 s, the final timing and checks a few seconds |
| logic, measured alone with `signoff sim` at typical, outside that run | 9 s | 8 Icarus runs in turn, the longest 4.0 s (the typical table's 10 tests), and 9 s of CPU time |

Alone on one core a closed loop runs at about 1 s for each ns simulated (1830 s for the acquire run at typical, outside CI). A 36 ns VCO run on the whole divider took about 50 s; on the first divider cell it takes 10 to 13 s.

## Budgets that the design still contradicts

- **Icp follows the supply.** With the bias fed through rppd from the supply, Icp is 28.3 uA at slow_cold, 40.1 uA at typical and 53.6 uA at fast_hot (calibration, extracted pump, clean-clone run of b27df64). The filter is sized for it (`doc/notes/loop-filter-tail.rst`).
- **VCO at slow_cold.** Skew devices in the ring let the high range reach 1222 MHz at code 15 and the hold level at slow_cold, with vr at 0.94 V, and the calibration bench releases every ratio at every corner (clean-clone run of 60979e8, schematic VCO). The bank still compresses at the top codes there, where Kvco/f falls to 0.31 /V, and at range 1, code 4 Kvco/f is 0.44 /V at slow_cold and 0.56 /V at fast_hot, against 0.45 to 0.55 /V (VCO runs on the schematic, outside CI) (`doc/notes/vco-slow-cold-headroom.rst`, `doc/notes/vco-kvco-spread.rst`).
- **Pump offset at slow_cold.** With both output paths cascoded alike the ripple is met at every corner, but the loop settles at 41.1 ps at slow_cold, about 18 ps more than the offset bench gives for the same drawn blocks, and the cause of that gap was not found (`doc/notes/pump-ripple-channel-charge.rst`).
- **PFD reset pulse.** 338 ps at typical, 534 ps at slow_cold and 249 ps at fast_hot on the extracted PFD, against 250 to 350 ps.
- **Pump mismatch.** The row's 8 % is met, the plan's 4 % budget is not at slow_cold.

The Merpace datasheet gives the pins, the calibration procedure for each range and the results for a chip that instantiates the macro. The VCO's design and its corner tables are in `doc/vco.rst`. The plan revision of this landing is in `doc/plan_revision.rst`. Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`.
