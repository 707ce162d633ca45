"""Coverage after a temperature sweep at a fixed code: searched at one extreme, run at the other."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bandsearch  # noqa: E402
import calibration  # noqa: E402
import pllmeasure  # noqa: E402
import spicerun  # noqa: E402
import vcochar  # noqa: E402

EXTREMES = (-40.0, 105.0)
EDGES = (0.4, 0.8)


def hold_table(env, temp):
    points = [{"code": c, "range": r, "vctrl": None, "temp": temp} for r in (0, 1) for c in range(16)]
    batches = calibration.split(points, f"hold_{temp:+.0f}_", calibration.WORKERS)
    table = {}
    for (_, batch), values in zip(batches, calibration.in_parallel(env, batches)):
        for point, value in zip(batch, values):
            table[(point["range"], point["code"])] = value
    return table


def main():
    env = spicerun.corner()
    print(f"drift at {env['name']}: search at one temperature extreme, lock at the other", flush=True)
    searched = {}
    for temp in EXTREMES:
        table = hold_table(env, temp)
        results, need = bandsearch.run(env, table, [], name=f"search_{temp:+.0f}")
        failed = [(high, n) for high, n, done, error, band in results if not done or error]
        if need is not None or failed:
            print(f"  the search at {temp:+.0f} C did not release at {failed or need}")
            return 0
        searched[temp] = {(high, n): band for high, n, done, error, band in results}

    margins = []
    for searched_at, run_at in (EXTREMES, EXTREMES[::-1]):
        codes = sorted(set((high, band) for (high, _), band in searched[searched_at].items()))
        points = [{"code": code, "range": high, "vctrl": v, "temp": run_at} for high, code in codes for v in EDGES]
        batches = calibration.split(points, f"tune_{run_at:+.0f}_", calibration.WORKERS)
        tuning = {key: {} for key in codes}
        for (_, batch), values in zip(batches, calibration.in_parallel(env, batches)):
            for point, value in zip(batch, values):
                tuning[(point["range"], point["code"])][point["vctrl"]] = value
        worst = None
        for (high, n), band in sorted(searched[searched_at].items()):
            volts = calibration.locked_voltage(tuning[(high, band)], n * pllmeasure.REFERENCE_HZ)
            margin = min(volts - EDGES[0], EDGES[1] - volts)
            margins.append(margin)
            if worst is None or margin < worst[0]:
                worst = (margin, high, n, band, volts)
        margin, high, n, band, volts = worst
        print(f"  searched at {searched_at:+.0f} C, run at {run_at:+.0f} C: worst range {high}, ratio {n}, code {band} "
              f"locks at {volts:.3f} V, margin {margin * 1e3:.0f} mV", flush=True)
    print(f"drift_coverage_margin_mv = {1e3 * min(margins):.1f}")
    spicerun.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
