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
| VCO | `spice/vco.spice` | four pseudo-differential current-starved stages with keepers, ratiometric tuning (a fixed part from nbias plus a degenerated V-to-I), 4-bit binary bank, range pin, switched rppd hold divider |
| 2/3 cell, divider | `spice/divcell.spice`, `spice/divider.spice` | truly modular divider of five TSPC 2/3 cells, N = 32 + ratio, align resets every cell |
| Output buffer | `spice/clkbuf.spice` | three inverters into 50 fF |
| Top | `spice/pll.spice` | the blocks and the estimated wire loads between them |
| Band select | `rtl/band_select.sv` | successive approximation over the 4-bit code with a confirming count |

## Results

RESULTS_TABLE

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

Frequency is measured from divided-edge instants at the PFD's fb pin, as 4·N over the time of four reference periods, stamped at the end of the window. The settling time is the instant, interpolated between two stamps, after which every window stays within 0.1 %. These measurements live in `tools/pllmeasure.py` with their tests in `tests/`. The 20 uA bias enters through one rppd resistor from the corner's supply (`benches/ibias_feed.spice`) in every bench.

RUNTIME_TABLE

## Budgets that the first cut contradicts

BUDGET_NOTES

Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`.
