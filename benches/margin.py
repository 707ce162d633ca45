"""Phase margin of the loop model over the VCO's gain span, with this corner's filter and pump."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import loopmodel  # noqa: E402
import modelparams  # noqa: E402
import pllmeasure  # noqa: E402
import spicerun  # noqa: E402

# Kvco/f that the calibration bench measured on the searched codes' tuning segments spans
# 0.31 to 0.59 /V over the three corners, so both ends of a slightly wider span are taken.
KVCO_OVER_F = (0.30, 0.60)


def main():
    env = spicerun.corner()
    print(f"margin at {env['name']}", flush=True)

    # filter and pump from their block simulations
    up, down = modelparams.pump_currents(env)
    r, c1, c2 = modelparams.filter_values(env)
    print(f"  Icp {up * 1e6:.2f}/{down * 1e6:.2f} uA, R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, "
          f"C2 {c2 * 1e12:.3f} pF", flush=True)
    params = {"icp_up": up, "icp_dn": down, "r": r, "c1": c1, "c2": c2, "reset_pulse": 300e-12,
              "pulse_skew": 0.0, "hold_v": 0.6, "r_hold": 9.4e3, "v_start": 0.6, "kvco_over_f": 0.45,
              "first_charge": 0.0}
    model = loopmodel.LoopModel(os.path.join(env["dir"], "model"))

    # every ratio of both ranges at both ends of the span, on the sampled loop
    margins = []
    for high, ratios in loopmodel.RANGES.items():
        for n in ratios:
            for slope in KVCO_OVER_F:
                loop = model.open_loop(params, n, slope * n * pllmeasure.REFERENCE_HZ)
                margins.append((loop.phase_margin_deg, high, n, slope, loop))
    margin, high, n, slope, loop = min(margins)
    print(f"  least at range {high}, ratio {n}, Kvco/f {slope} /V: crossover {loop.crossover_hz / 1e6:.3f} MHz, "
          f"half-period estimate {loop.half_period_margin_deg:.2f} deg, continuous "
          f"{loop.continuous_margin_deg:.2f} deg at {loop.continuous_crossover_hz / 1e6:.3f} MHz", flush=True)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"crossover_mhz = {loop.crossover_hz / 1e6:.4f}")
    print(f"half_period_margin_deg = {loop.half_period_margin_deg:.2f}")
    print(f"continuous_margin_deg = {min(entry[4].continuous_margin_deg for entry in margins):.2f}")
    spicerun.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
