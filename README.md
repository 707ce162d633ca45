# Merpace

Merpace is a clock-multiplying PLL hard macro for a 1.2 V microcontroller on IHP SG13G2. It multiplies a 20 MHz reference by N = 32 to 63 (640 MHz to 1.26 GHz), in two ranges chosen by a pin, and it picks its own coarse VCO band at power-up with SystemVerilog band-select logic. The whole loop is hand-written SPICE on sg13_lv devices and the kit's rsil, rppd and cap_cmim, and it is closed on transistors.

```
 ref ──► PFD (matched ref/fb buffers) ──upb,dn──► source-switched pump ──► vctrl ──► ring VCO ──┬──► clkbuf ──► clk (50 fF)
 (50 ohm, 100 ps)  ▲                              + bias mirror (nbias)      │          4-bit bank, │
                   │                                                        loop filter range, hold │
                   └──────────────── fb ◄── divider, five TSPC 2/3 cells ◄──────────────────────────┘
 band_select.sv: ref, fb, ratio, range ──► band[3:0], hold, align, done, error
```

| Block | File | Circuit |
|---|---|---|
| PFD | `spice/pfd.spice` | identical two-inverter buffers on ref and fb, two resettable flip-flops with an AND reset, upb through an inverter and dn through a matched transmission gate; hold forces reset |
| Charge pump | `spice/chargepump.spice` | 40 uA, switches in the sources of the mirror outputs, park paths for the idle sources, DN cascode, bias diode and the nbias output for the VCO |
| Loop filter | `spice/loopfilter.spice` | 28 kOhm rsil, 14 pF and 0.4 pF cap_cmim |
| VCO | `spice/vco.spice` | four pseudo-differential current-starved stages with keepers, ratiometric tuning (a fixed part from its own threshold reference, Iref = Vgs/R, plus a degenerated V-to-I), 4-bit binary bank, range pin, switched rppd hold divider that weights vdd against a threshold diode |
| 2/3 cell, divider | `spice/divcell.spice`, `spice/divider.spice` | truly modular divider of five TSPC 2/3 cells, N = 32 + ratio, align resets every cell |
| Output buffer | `spice/clkbuf.spice` | three inverters into 50 fF |
| Top | `spice/pll.spice` | the blocks and the estimated wire loads between them |
| Band select | `rtl/band_select.sv` | successive approximation over the 4-bit code with a confirming count |

## Results

The figures below come from one clean-clone run of `.ci/run` (`signoff run signoff/merpace.toml`) on the sources of this landing, on 2026-12-23, except where a row names another run. Every figure is from the schematic with estimated wire loads: nothing is drawn or extracted yet, and the real-number model is not written yet. Rows that are not met are listed in `signoff/pending` with their reasons.

| Row | Limit | typical | slow_cold | fast_hot | From | Status |
|---|---|---|---|---|---|---|
| loop_typical: frequency error after acquisition, N = 48 | at most 0.1 % | 0.0002 % | | | schematic | met |
| loop_corners: the same at every corner | at most 0.1 % | 0.0002 % | not measured | no release | schematic | not met |
| acquisition: settling from 0.6 V with the searched code | at most 1.5 us | | | | model | not built |
| lock: settling from 10 mV above lock | at most 0.6 us | 0.594 us | not measured | no release | schematic, not extracted | not met |
| static_phase_offset | at most 40 ps | 0.36 ps | not measured | no release | schematic, not extracted | not met |
| coverage: margin of the locked vctrl inside 0.4 to 0.8 V | at least 0 mV | 97.3 mV | not measured | 22 ratios do not release | schematic | not met |
| pump_mismatch: worst of 20 samples | at most 8 % | 2.98 % | 5.23 % | 3.75 % | schematic, not extracted | met on the schematic |
| phase_margin | at least 50 deg | | | | model | not built |
| power in lock at 960 MHz | at most 1.6 mW | 0.887 mW | | | schematic | met |
| model_agreement | at most 20 % | | | | model | not built |
| jitter (stretch): period jitter, .noise estimate | at most 0.5 ps | 1.31 ps | 1.13 ps | 1.46 ps | schematic, estimate | not met, gates nothing |
| logic_search, logic_bench, logic_reset | 0 failures | | | | RTL | not built |
| logic_setup_slack, logic_hold_slack, logic_violations | | | | | flow | not built |
| division_ratio: N = 32, 33, 34, 36, 40, 47, 63 at the VCO's top speed (own row) | 0 errors | 0 at 1.75 GHz | not measured | 0 at 2.29 GHz | schematic | not met |
| band_search_release: the search releases every ratio (own row) | 0 failures | 0 | not measured | 22 | schematic | not met |
| latched_start: start from the ring's common-mode latch (own row) | 0 failures | 0 | not measured | 0 | schematic | not met |
| drift_coverage: searched at one temperature extreme, locked at the other, tt and 1.2 V (own row) | at least 0 mV | 76.3 mV | | | schematic | met |

"No release" means that the band search ends in `error` at that corner, because the VCO runs too fast at every code for the low ratios of each range, N = 48 among them. "Not measured" means that the operating point of the VCO runs at slow_cold ends in NaN (`doc/notes/bench-slow-cold-operating-point.rst`). The pump figures come from the pump bench's 20 samples at each corner in the same run. At typical the band search returns code 1 of the high range for N = 48, the loop locks at vctrl = 0.578 V with Kvco/f = 0.41 /V, and the supply power of 0.887 mW includes the 20 uA bias feed and the 50 fF clock load.

![Acquisition at typical](doc/acquire_typical.png)

The plot shows the acquire bench at typical from the release of the loop (`signoff sim signoff/merpace.toml acquire --corner typical`, schematic): output frequency over four-period windows above and vctrl below. The spikes on vctrl are the pump's reset pulses on the 0.4 pF of C2.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at the typical, slow_cold and fast_hot corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are open, the run ends in SIGNOFF OPEN, and every open row and every part not built yet is listed in `signoff/pending`, which CI prints.

## Using it

Two commands do all the work on a fresh machine with the tools of this workplace (ngspice, Icarus Verilog, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make sim` | runs the band search and the closed loop at N = 48 at the typical corner on transistors, and writes `build/acquire_typical.png` (output frequency and control voltage against time) |
| `make check` | runs the tests of the measurement code and of the band-select logic, then `signoff run` on `signoff/merpace.toml`, and prints `signoff/pending` |

`.ci/run` installs what these use (make from Debian, pytest, numpy and matplotlib from PyPI) and calls `make check`. `make unit` runs the block benches in `benches/unit/` at the typical corner, outside CI.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `pump` | pump deck, UP or DN held on, output swept 0.4 to 0.8 V, 20 mismatch samples | `mismatch_pct`, `icp_ua` |
| `calibration` | every code of both ranges at the hold voltage, the band search of `rtl/band_select.sv` in Icarus for every ratio, each returned code at 0.4, 0.5, 0.7 and 0.8 V, the divider at the VCO's top speed, a start from the ring's common-mode latch | `coverage_margin_mv`, `search_failures`, `divider_errors`, `startup_failures`, `icp_ua`, `kvco_over_f_min`, `kvco_over_f_max` |
| `lock` | the search's trial codes, the locked vctrl to 1 mV from the VCO's own tuning, a pre-run that finds the first fb edge, then 2.2 us of closed loop from 10 mV above lock with the first reference edge on that fb edge | `settle_us`, `static_phase_offset_ps`, `power_mw`, `residual_skew_ps` |
| `acquire` | the search's trial codes, then 2.2 us of closed loop from the release, with hold and align driven by the kit's flip-flops clocked by the buffered reference | `frequency_error_pct`, `settle_us` |
| `drift` | the search at -40 C and at 105 C, and each code locked at the other extreme (typical process and supply) | `drift_coverage_margin_mv` |
| `jitter` | an estimate from .noise of one ring stage and of the bank bias at the 960 MHz operating point | `period_jitter_ps` |
| `offset` (`signoff/pfd.toml`) | the drawn PFD driving the pump with the core's 4 fF route loads, out held at 0.6 V, ref and fb through 50 ohm; the skew at the PFD pins at which the net pump charge per period is zero, from runs at -30 ps, +30 ps and the estimate | `static_phase_offset_ps` (magnitude), `balance_skew_ps` (fb minus ref), `icp_ua`, `reset_pulse_ps` |

Frequency is measured from divided-edge instants at the PFD's fb pin, as 4·N over the time of four reference periods, stamped at the end of the window. The settling time is the instant, interpolated between two stamps, after which every window stays within 0.1 %. These measurements live in `tools/pllmeasure.py` with their tests in `tests/`. The 20 uA bias enters through one rppd resistor from the corner's supply (`benches/ibias_feed.spice`) in every bench.

## PFD layout

The PFD is drawn by `layout/pfd.py`, which places the kit's PCells one at a time and wires them on a fixed plan. PMOS devices sit in one row under an n-well and NMOS devices in a row below, each input of a gate being one PMOS and NMOS column joined by a poly strip. Strips are wired on Metal2 to Metal3 tracks in three channels (PMOS drains, gates, NMOS drains), and Metal4 spines join a net's channels. The UP half, with the ref buffer, is on the left and the DN half, with the fb buffer, is its mirror on the right, with every device, track and spine at the mirrored place. The reset logic sits between them. Wide devices are split into fingers of at most 2 um so that each row has one height. Build it with `make layout` (it writes `build/gds/pfd.gds`). To redraw the picture below, run `$PYTHON_EXE layout/pfd.py build/gds/pfd.gds doc/pfd_layout.png`.

![PFD layout](doc/pfd_layout.png)

`signoff run signoff/pfd.toml` checks the cell's DRC in the kit's KLayout deck, its LVS against `spice/pfd.spice` and its capacitance extraction, and runs the `offset` bench on the extracted PFD at the three corners. The pump in that bench is still its schematic. Use `signoff extract signoff/pfd.toml pfd` for a quick LVS check while you edit the script.

The table gives the offset bench at each corner (`signoff sim signoff/pfd.toml offset --corner NAME`, with `--schematic` for the schematic columns), with the pump as its schematic in every column. The balance skew is fb minus ref at the PFD pins, and the reset pulse is the mean of the upb low time and the dn high time at the balance.

| Corner | Balance skew, extracted | Balance skew, schematic | Reset pulse, extracted | Reset pulse, schematic | Icp from the slope, extracted |
|---|---|---|---|---|---|
| typical | +2.9 ps | -2.4 ps | 338 ps | 301 ps | 39.2 uA |
| slow_cold | -17.3 ps | -26.7 ps | 534 ps | 461 ps | 26.4 uA |
| fast_hot | -5.8 ps | -9.6 ps | 249 ps | 227 ps | 49.7 uA |

The row's limit of 40 ps is met at every corner. The offset at slow_cold is about what the pump's mismatch there (5.2 % in the pump bench) gives over a reset pulse of 0.5 ns. The extracted wiring lengthens the reset pulse by 12 to 16 %, so it leaves the 250 to 350 ps budget further at slow_cold and falls just under it at fast_hot. As a check of the bench, 10 fF added to the fb buffer's output in a scratch copy of the extracted netlist delayed the DN flip-flop's output by 24.1 ps against the UP one at a fixed pin skew, and moved the balance skew by -24.9 ps at typical.

## Run time

Measured in the first clean-clone run on 8 cores, with every bench and corner running at once (signoff runs them in parallel). The sweeps of calibration and drift run their ngspice processes at a lower priority so that the closed loops keep their cores.

| Bench, one corner | Wall time | Of which |
|---|---|---|
| pump, 20 samples | under 1 min | |
| calibration | 49 min | 32 hold runs, about 50 tuning runs, 7 divider runs and 4 start-up runs, 4 at a time; about 189 CPU minutes |
| lock | 48 min | closed loop of 2.2 us: 41 min |
| acquire | 55 min | closed loop of 2.3 us: 53 min |
| drift (typical only) | 45 min | about 180 CPU minutes |
| jitter | about 1 min | |
| whole `.ci/run` | 45 min | a first run that shared the machine with other simulations took 56 min |

At slow_cold and fast_hot, lock, acquire and the slow_cold calibration stop early, so a run in which every corner completes will take longer. The bench time-outs (`minutes`) are set to about twice these figures, within CI's 120 minutes.

## Budgets that the first cut contradicts

The first cut was built to the plan's budgets, and its block benches show where they do not hold. These are recorded here rather than bent into the circuits.

- **VCO drift at a fixed code.** The plan allows ±14 % over corners and temperature. At range 1, code 4 and 0.6 V the VCO block bench reads -32 % at slow_cold and +34 % at fast_hot (schematic, `benches/unit/vco.spice` run with those corners' models). About ±20 % comes from the ring itself and most of the rest from the bias current, which follows the supply through its rppd feed. Neither range covers its ratios at those corners, so the band search does not release there and every row at those corners is open. The threshold-tracking V-to-I that the plan asks for is not in this cut.
- **Bank ratio and range step.** The ring runs at about I^0.65, not in proportion to its current, so I0 is 9.6·Iu instead of 16·Iu and the range pin steps the current by 1.6 instead of 1.37 (see `doc/notes/vco-bank-ratio.rst`).
- **Icp is not fixed.** With the bias fed through rppd, Icp is 28.5 µA at slow_cold, 39.9 µA at typical and 52.9 µA at fast_hot (pump bench, schematic, nominal sample). The plan assumed that Icp moves only by mirror accuracy.
- **nbias.** The pump's nbias sits about 25 mV above the VCO block bench's own diode, because the PMOS leg that feeds it runs at a larger drain voltage. The VCO therefore runs about 15 % faster in the core than on its block bench, and Kvco/f at the lock point is 0.41 /V instead of 0.5 /V.
- **PFD reset pulse.** It is 328 ps at typical but 498 ps at slow_cold and 244 ps at fast_hot (PFD block bench, schematic), against 250 to 350 ps.
- **Pump mismatch.** The worst of 20 samples is 2.98 % at typical, 5.23 % at slow_cold and 3.75 % at fast_hot (pump bench, schematic). The row's limit of 8 % is met, the plan's 4 % budget is not at slow_cold.
- **Slow_cold operating point.** With the ring's start condition held, the operating point of about half of the VCO runs at slow_cold ends in NaN at the pump's bias. Those runs fail, and with them every slow_cold figure. Raising ngspice's iteration limits (itl1 and itl6 of 400) converged the one failing run that was tried; it is not applied in this landing.
- **Run time.** A 36 ns VCO run with its divider takes about 30 s, and a 2.2 µs closed loop about 45 minutes, against the plan's 3 to 15 s and 15 to 60 minutes. The divider is two thirds of the cost of a VCO run.

Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`.
