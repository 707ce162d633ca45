# Merpace datasheet

Merpace is a clock-multiplying PLL hard macro for IHP SG13G2 on one 1.2 V supply. It multiplies a 20 MHz reference by N = 32 to 63, where N = 32 + ratio[4:0], and gives a 640 MHz to 1.26 GHz clock. A pin selects one of two VCO ranges. Range 0 covers N = 32 to 47 (640 to 940 MHz) and range 1 covers N = 45 to 63 (900 to 1260 MHz), so you can use either range for N = 45 to 47. The band-select logic chooses one of 16 VCO bands at power-up while the control voltage is held. The loop contains a tri-state PFD, a source-switched 40 uA charge pump, a passive second-order loop filter (30 kOhm rsil, 36 pF and 0.25 pF cap_cmim), a current-starved ring VCO with a 4-bit binary band bank, and a divider of five 2/3 cells. The VCO is tuned ratiometrically, so the loop gain changes little with N and one filter serves every ratio. The macro is the analog core (SPICE subcircuit `pll`, sg13_lv devices) together with the band-select logic (SystemVerilog module `band_select`, placed and routed with the kit's standard cells).

## Pins

| Pin | Direction | Description |
|---|---|---|
| `ref` | input | 20 MHz reference. It drives the PFD and clocks the band-select logic (`clk_ref`). |
| `rst_n` | input | Active-low reset of the band-select logic. Its release starts the band search. |
| `ratio[4:0]` | input | Division ratio, N = 32 + ratio. |
| `range` | input | VCO range, low for range 0 and high for range 1. |
| `ibias` | analog input | 20 uA bias current into the charge pump's bias diode. |
| `clk` | output | Output clock at N times the reference frequency, from a three-inverter buffer sized for a 50 fF clock-tree load. |
| `done` | output | High once the search has finished and the loop is released. |
| `error` | output | High when three searches in a row have failed. The loop stays held. |
| `vdd` | supply | 1.2 V (1.08 to 1.32 V). |
| `vss` | ground | |

The core and the logic are joined by the nets below. They are ports of the core's subcircuit, so you can probe them in simulation, but they are not meant to be driven from the chip.

| Net | Direction | Description |
|---|---|---|
| `band[3:0]` | logic to core | VCO band code, `band[3]` the most significant bit. |
| `hold` | logic to core | High holds the PFD in reset and connects the hold divider to `vctrl`. |
| `align` | logic to core | High resets every divider cell, with `fb` low. |
| `fb` | core to logic | Divided VCO clock, the PFD's feedback input and the clock of the search counter. |
| `vctrl` | analog | Control voltage at the loop filter. Leave it unconnected in the chip, because any load or leakage there moves the loop. |

The core's ports are, in order, `ref ibias range band0 band1 band2 band3 hold align ratio0 ratio1 ratio2 ratio3 ratio4 fb clk vctrl vdd vss`. The logic's ports are `clk_ref rst_n fb ratio[4:0] range band[3:0] hold align done error`.

The logic is timed with `rst_n`, `ratio` and `range` launched from registers on the rising edge of the reference, with 20 % of the reference period (10 ns) spent outside the macro. Drive them from such registers. `rst_n` is asserted asynchronously, but its release must follow the same timing, for example through a reset synchronizer clocked by `ref`.

## Supply and bias

The macro runs from one supply of 1.2 V, from 1.08 to 1.32 V, and from -40 to 105 C. The benches drive `ref` from a 50 ohm source with 100 ps edges and load `clk` with 50 fF.

`ibias` must be fed as the benches feed it, by one rppd resistor from `vdd`:

```
XR1 vdd ibias vss rppd w=1u l=148u sw_et=1
```

The resistor is about 38 kOhm and gives 20 uA at 1.2 V and the typical corner. The pump mirrors this current to 40 uA, so the pump current follows the supply and the resistor's corner, and the loop filter is sized for that spread. Every figure in this datasheet comes from benches that feed the bias this way. A bias from a fixed current reference has not been simulated.

## Operation

**Power-up.** Keep `rst_n` low while the supply ramps and until `ref` runs. While `rst_n` is low, `hold` is high, `band` is 0 and `align` is low. The VCO's threshold reference starts by itself after the supply ramp, which the reference_startup row below checks.

**Hold.** While `hold` is high, the PFD is held in reset, so the pump is idle, and a switched rppd divider holds `vctrl` near 0.6 V. Every count of the search is therefore taken at the hold level.

**Search.** After `rst_n` is released, the logic waits 256 reference periods for C1 to charge to the hold level and for the VCO to start. It then searches the 16 codes of the selected range, as the next section describes.

**Align and release.** Once a code is confirmed, `align` is high for 2 reference periods and resets every divider cell. `align` falls just after a rising reference edge, and `hold` falls on the following falling edge. The first reference edge that the PFD compares is therefore the next rising edge, with 25 ns of margin on either side, and the divider restarts in step with the reference. `done` rises one reference period after `align` falls.

**Lock.** The loop then acquires from the hold level. The macro has no lock detector, so `done` only tells you that the loop is released. The specification's acquisition limit is 1.5 us to within 0.1 % of the target (model, N = 48 from 0.6 V). At other ratios the start lies up to half a code step from the lock voltage, and at slow_cold ratio 63 starts about 100 mV below it on the top code of range 1. The row acquisition_every_ratio in the results below gives the slowest ratio at each corner (model, from the hold level). In the clean-clone CI run of c2881a7 it is 1.10 us at typical (N = 35), 2.45 us at slow_cold (N = 63) and 0.47 us at fast_hot (N = 48), so slow_cold misses the 1.5 us aimed at. Allow 3 us after `done` before you enable `clk` into the clock tree if your part can run at low supply and low temperature, and 1.5 us otherwise. You need not repeat the search when the temperature changes after power-up. The drift_coverage row checks this at the process and supply of every corner, with the code searched at -40 C and the loop locked at 105 C, and the reverse.

## Calibration procedure

The same procedure serves both ranges. The range pin only selects which set of 16 VCO bands is searched, and the counts compare `fb` with `ref`, so the search aims at N times the reference frequency in either range.

| Setting | range 0 | range 1 |
|---|---|---|
| `range` | low | high |
| `ratio[4:0]` | 0 to 15 | 13 to 31 |
| N | 32 to 47 | 45 to 63 |
| Output frequency | 640 to 940 MHz | 900 to 1260 MHz |

1. Hold `rst_n` low, and set `range` and `ratio` = N - 32 from the table for your range.
2. Release `rst_n` from a register clocked by `ref`.
3. Wait for `done`. When the first search succeeds, `done` rises 893 reference periods (44.65 us) after the release.
4. Allow 1.5 us after `done` before you use `clk`, or 3 us if the part can run at slow_cold (see Lock above).

If `error` rises instead of `done`, follow the advice under Error below.

### What the search does

The logic in `rtl/band_select.sv` does the following, counted in rising edges of `ref`.

1. **Wait.** With `hold` high and code 0, it waits 256 periods.
2. **Trial bits.** For bit 3 down to bit 0, it sets the trial bit on top of the bits kept so far, waits 4 periods, counts rising `fb` edges over 64 periods, and waits 4 more periods so that the count is static before it reads it. The bit is kept when the count is below 64, which means that the VCO at that code runs slower than N times 20 MHz.
3. **Neighbouring codes.** The code that the trial bits leave and the next code up are each counted over 128 periods, with the same 4 periods before and after. The logic keeps the code whose count is nearer 128, and the lower code on a tie. When the trial bits leave code 15, the upper count is skipped.
4. **Confirming count.** One more 64-period count at the chosen code must lie within 60 to 68, which is about 6 % either side of the target to within one count. If it does, the logic goes on to align. If not, the search starts again at the trial bits without the wait, and after the third failed search the logic raises `error`.
5. **Align and release.** `align` is high for 2 periods, `hold` falls half a period after `align` falls, and `done` rises one period after that edge.

The counter runs in the `fb` domain. Its window is synchronized into that domain by two flip-flops, and the counter saturates at 255. Because the window reaches the counter two `fb` periods late, the count is only sure to be static at the read if `fb` runs above 10 MHz during a count. The slowest `fb` that the search meets at the CI corners is about 15 MHz (code 0 of range 0 at N = 32, slow_cold, 486 MHz at the hold level, schematic VCO, from `signoff sim signoff/merpace.toml calibration --corner slow_cold` outside CI on 2026-12-24).

### Time to done

The times below follow from the constants in `rtl/band_select.sv` at a reference of 20 MHz (50 ns). The logic's change detector starts from ratio 0 and range 0 after reset, so for every setting other than N = 32 in range 0 it restarts the search once at the release of `rst_n`, which adds 2 periods.

| Step | Reference periods | Time |
|---|---|---|
| Restart after the release of `rst_n` (not for N = 32 in range 0) | 2 | 0.1 us |
| Wait | 256 | 12.8 us |
| Trial bits, 4 × (4 + 64 + 4) | 288 | 14.4 us |
| Lower and upper codes, 2 × (4 + 128 + 4) | 272 | 13.6 us |
| Confirming count, 4 + 64 + 4 | 72 | 3.6 us |
| Align | 2 | 0.1 us |
| `done` after `align` falls | 1 | 0.05 us |
| Whole calibration, first search succeeds | 893 | 44.65 us |

Each repeated search adds 632 periods (31.6 us), or 496 periods (24.8 us) when it ends at code 15. `error` therefore rises at most 2154 periods (107.7 us) after the release of `rst_n`, and `done` rises at most 2157 periods (107.85 us) after it.

### Error

`error` means that the confirming count failed in three searches in a row. The logic then stays in its failed state with `hold` high, so the loop is never released, and `clk` keeps running at the frequency of the last code at the hold level, which can be far from the target. Keep `clk` gated while `error` is high. The usual causes are these:

- The ratio lies outside the selected range's span. The search then ends at code 15 or code 0, but near a range's end that code can still pass the confirming count, so `done` can rise instead of `error` (N = 55 in range 0 does so at typical). Check the ratio and range against the table under Calibration procedure, because `error` does not catch every such setting.
- The reference is not at 20 MHz. The search aims at N times the reference frequency, which may then lie outside the VCO's bands.
- The supply is outside 1.08 to 1.32 V, or the VCO started late or not at all (a stuck `fb` counts 0).

Check the range and ratio against the table under Calibration procedure, then the reference and the supply, and start the calibration again by pulsing `rst_n` low or by changing the ratio or range. Every restart clears `error` and runs a whole search. Note that without a reference the logic does not run at all, so neither `done` nor `error` ever rises. If neither is high 2157 reference periods after the release of `rst_n`, check that `ref` is running.

### Change of ratio or range

`ratio` and `range` are compared with their previous values on every rising reference edge. On the first edge after a change, `hold` rises, `done` and `error` fall and the code returns to 0. The loop is held from then on, and the whole calibration runs again, with the same times as after reset (893 periods to `done`). The divider takes the new ratio at once, so `clk` is not locked during this time. Change the ratio or range only while you can keep `clk` gated, and wait for `done` and the acquisition time afterwards.

### Done

`done` rises one reference period after the loop is released and stays high until the next reset or change of ratio or range. It means that the search has finished and the loop is running from the confirmed code. It does not mean that the loop is locked, and it does not check the pump or its bias.

## Loop model

The real-number model of the loop (`rtl/pll_model.sv` with its package `rtl/pll_model_pkg.sv`, described in the Merpace loop model document) is meant for your chip's SystemVerilog simulation. It was run in Icarus Verilog 13.0 and in Verilator 5.046 (`verilator --binary --timing`), and both give the same search results, edges and margins on the same parameter file (`tests/test_model_verilator.py`). Both simulators lint it clean with all warnings on. The benches of this project run it in Icarus. Its phase margins are those of the sampled loop, in which each reference period's charge enters the filter as an impulse.

## Results

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors, capacitors and bipolars wcs) and fast_hot (ff, 1.32 V, 105 C, bcs). In the core's runs the PFD and the charge pump are simulated from their extracted layouts, and the loop filter, VCO, divider and output buffer from their schematics with estimated wire loads. Each row names the netlist that its figure depends on and the run that gave it. A cell marked n/a belongs to a row that is judged at typical only, for the reason given in its configuration.

### Rows of the specification

<!-- results table specification: generated by tools/results_tables.py from the clean-clone CI run of c2881a7; do not edit -->

| Row | Specification's limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| loop_typical: frequency error at N = 48 over the last four reference periods of the acquisition run, 0.65 us after the release | at most 0.1 % | 0.0422 % | n/a | n/a | extracted PFD and pump | clean-clone CI run of c2881a7, `acquire` bench |
| loop_corners: the same at every corner | at most 0.1 % | 0.0422 % | 0.0373 % | 0.0856 % | extracted PFD and pump | clean-clone CI run of c2881a7, `acquire` bench |
| acquisition: N = 48 from 0.6 V on the searched code, to 0.1 % | at most 1.5 us | 0.228 us | 1.089 us | 0.241 us | model | clean-clone CI run of c2881a7, `calibration` bench |
| lock: N = 48 from 10 mV off the locked control voltage on the side the model finds slower (start in mV beside), to 0.1 % | at most 0.6 us | 0.241 us from +10 mV | 0.366 us from +10 mV | 0.225 us from -10 mV | extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| static_phase_offset: magnitude of the mean fb - ref over the last four reference periods of the locked run | at most 40 ps | 14.72 ps | 17.77 ps | 8.10 ps | extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| coverage: least margin of the locked `vctrl` inside 0.4 to 0.8 V, every ratio of both ranges | at least 0 mV | 156.3 mV | 109.3 mV | 157.3 mV | schematic VCO | clean-clone CI run of c2881a7, `calibration` bench |
| pump_mismatch: worst abs(Iup - Idn) / Icp over 0.4 to 0.8 V, 20 mismatch samples | at most 8 % | 2.51 % | 4.28 % | 2.73 % | extracted pump | clean-clone CI run of c2881a7, `pump` bench |
| phase_margin: least over every ratio of both ranges, at the searched code's Kvco, sampled loop (continuous-time figure beside) | at least 50 deg | 66.86 deg continuous 76.35 | 72.13 deg continuous 77.34 | 56.23 deg continuous 72.43 | model | clean-clone CI run of c2881a7, `calibration` bench |
| power: in lock at 960 MHz, bias included | at most 1.6 mW | 0.908 mW | n/a | n/a | extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| model_agreement: model settling time against the lock row's | at most 20 % | 0.41 % | 3.83 % | 0.91 % | model against extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| jitter (stretch, gates nothing): free-running period jitter at 960 MHz, estimate from .noise | at most 0.5 ps | 2.22 ps | 2.37 ps | 1.98 ps | schematic VCO | clean-clone CI run of c2881a7, `jitter` bench |
| logic_search: band-select logic around the model with the corner's parameters, every ratio of both ranges | 0 failures | 0 | 0 | 0 | RTL and model | clean-clone CI run of c2881a7, `calibration` bench |
| logic_bench: directed tests of the band-select logic around the model | 0 failures | 0 of 23 | n/a | n/a | RTL | clean-clone CI run of c2881a7, `logic` bench |
| logic_reset: unknown outputs after reset | 0 | 0 | n/a | n/a | RTL | clean-clone CI run of c2881a7, `logic` bench |
| logic_setup_slack: worst of the kit's slow and fast Liberty corners, 5 % derate | at least 0 ns | 13.909 ns | n/a | n/a | routed band-select logic | clean-clone CI run of c2881a7, `flow` bench |
| logic_hold_slack: worst of the same corners | at least 0 ns | 0.0947 ns | n/a | n/a | routed band-select logic | clean-clone CI run of c2881a7, `flow` bench |
| logic_violations: routing and DRC | 0 | 0 | n/a | n/a | routed band-select logic | clean-clone CI run of c2881a7, `flow` bench |

Every row is met at every corner. The stretch row jitter is missed, and it gates nothing.

Generated by `tools/results_tables.py` (`make tables`) from the clean-clone CI run of c2881a7, in which signoff ended in SIGNOFF OPEN for merpace.

<!-- end of results table specification -->

### The project's own rows

These limits are the project's, not the specification's.

<!-- results table own: generated by tools/results_tables.py from the clean-clone CI run of c2881a7; do not edit -->

| Row | Limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| filter_margin: least phase margin over every ratio and Kvco/f of 0.30 and 0.60 /V, sampled loop (continuous-time figure beside) | at least 50 deg | 64.6 deg continuous 75.6 | 70.6 deg continuous 75.3 | 55.9 deg continuous 72.3 | model with the corner's filter and pump | clean-clone CI run of c2881a7, `margin` bench |
| acquisition_every_ratio: slowest acquisition from the hold level on the searched code, every ratio of both ranges (ratio beside) | at most 1.5 us | 1.103 us at N = 35 | 2.452 us at N = 63 | 0.465 us at N = 48 | model | clean-clone CI run of c2881a7, `calibration` bench |
| vctrl_ripple: peak to peak over the last four reference periods in lock | at most 10 mV | 5.58 mV | 7.48 mV | 5.74 mV | extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| offset_settled: movement of fb - ref over the locked run's last eight periods | at most 1 ps | 0.43 ps | 0.64 ps | 0.39 ps | extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| offset_agreement: locked run against the offset bench's balance at the same corner | at most 5 ps | 0.25 ps | 1.75 ps | 4.80 ps | extracted PFD and pump | clean-clone CI run of c2881a7, `lock` bench |
| division_ratio: ratios 32, 33, 34, 36, 40, 47 and 63 at the VCO's top speed | 0 errors | 0 | 0 | 0 | schematic | clean-clone CI run of c2881a7, `calibration` bench |
| band_search_release: the search releases every ratio of both ranges | 0 failures | 0 | 0 | 0 | schematic VCO and RTL | clean-clone CI run of c2881a7, `calibration` bench |
| latched_start: the ring starts from the common-mode latch | 0 failures | 0 | 0 | 0 | schematic | clean-clone CI run of c2881a7, `calibration` bench |
| drift_coverage: code searched at one temperature extreme, locked at the other | at least 0 mV | 56.3 mV | 7.4 mV | 37.2 mV | schematic | clean-clone CI run of c2881a7, `drift` bench |
| reference_startup: VCO threshold reference after a 100 ns supply ramp | at most 1000 ns | 260 ns | 374 ns | 209 ns | schematic VCO | clean-clone CI run of c2881a7, `vcostart` bench |

Every other row is met at every corner. Row acquisition_every_ratio is missed, and it is open in `signoff/pending`. Row offset_agreement is met with 0.20 ps to spare at fast_hot.

Generated by `tools/results_tables.py` (`make tables`) from the clean-clone CI run of c2881a7, in which signoff ended in SIGNOFF OPEN for merpace.

<!-- end of results table own -->

### Drawn blocks

<!-- results table drawn: generated by tools/results_tables.py from the clean-clone CI run of c2881a7; do not edit -->

| Row | Specification's limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| static_phase_offset (PFD configuration): magnitude of the skew at the PFD pins at which the UP and DN charges balance | at most 40 ps | 14.98 ps | 16.02 ps | 12.90 ps | extracted PFD and pump | clean-clone CI run of c2881a7, `offset` bench of the PFD configuration |
| drive_skew (PFD configuration, own row): dn rise less upb fall at the pump's pins, less the buffered clocks' skew | -5 to 5 ps | -1.4 ps | -3.1 ps | 0.9 ps | extracted PFD and pump | clean-clone CI run of c2881a7, `offset` bench of the PFD configuration |
| pump_mismatch (charge pump configuration): worst of 20 mismatch samples, every corner | at most 8 % | 2.51 % | 4.28 % | 2.73 % | extracted pump | clean-clone CI run of c2881a7, `pump` bench of the charge pump configuration |

Every row is met at every corner.

Generated by `tools/results_tables.py` (`make tables`) from the clean-clone CI run of c2881a7, in which signoff ended in SIGNOFF PASS for pfd and chargepump.

<!-- end of results table drawn -->

Both drawn blocks' configurations judge their rows at every corner.

## Curves

The PNG files below are generated by `tools/datasheet_plots.py` (`make datasheet` runs it on `build/signoff/merpace/spec`) from the run that each caption names, and each plot's title names the run folder that it read.

![VCO frequency against code](datasheet_vco.png)

VCO frequency at the hold level against the band code, both ranges at the three corners, with the target span of each range shaded. From the `calibration` bench of the clean-clone CI run of c2881a7, schematic VCO loaded by the first divider cell and the output buffer.

![Lock transient at typical](datasheet_lock.png)

Lock at N = 48 and typical from 10 mV above the locked control voltage, with the frequency error of each divided period above and `vctrl` below. From the `lock` bench of the clean-clone CI run of c2881a7, extracted PFD and pump. The dips of `vctrl` are the DN pulses that drain the standing phase error of the start, which decays with R·C1; in lock the ripple is 5.6 mV (vctrl_ripple above).

![Charge pump current against output voltage](datasheet_pump.png)

Charge pump UP and DN current from 0.4 to 0.8 V at the three corners, and their difference over their mean, for mismatch sample 1 at each corner. The pump bench has no nominal run, because every run of it is one mismatch sample. From the `pump` bench of the core's configuration in the clean-clone CI run of c2881a7, extracted pump.
