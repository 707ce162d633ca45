"""Coverage after a temperature sweep at a fixed code: searched at one extreme, run at the other."""

import math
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
# codes tuned on each side at first; more follow while an untuned ratio could still lie nearer the edge
FIRST_CANDIDATES = 3
# an untuned ratio's slope is taken as this share of the least slope measured on its side
SLOPE_GUARD = 0.8


def hold_table(env, temp):
    points = [{"code": c, "range": r, "vctrl": None, "temp": temp} for r in (0, 1) for c in range(16)]
    batches = calibration.split(points, f"hold_{temp:+.0f}_", calibration.WORKERS)
    table = {}
    for (_, batch), values in zip(batches, calibration.in_parallel(env, batches)):
        for point, value in zip(batch, values):
            table[(point["range"], point["code"])] = value
    return table


def tune(env, codes, temp, label):
    """Frequency of each (range, code, edge) at temp."""
    points = [{"code": code, "range": high, "vctrl": edge, "temp": temp} for high, code, edge in codes]
    batches = [batch for batch in calibration.split(points, f"tune_{label}_", calibration.WORKERS) if batch[1]]
    found = {}
    for (_, batch), values in zip(batches, calibration.in_parallel(env, batches)):
        for point, value in zip(batch, values):
            found[(point["range"], point["code"], point["vctrl"])] = value
    return found


def signed_margin(edge, volts):
    return volts - edge if edge == EDGES[0] else edge - volts


def drift_case(env, searched, table, level, run_at, label):
    """Least margin to the window's edges at run_at of the codes searched at the other extreme.

    The hold table at run_at gives each ratio's distance in ln f from the hold level, which orders the
    ratios toward each edge. Only the codes of the ratios nearest an edge are tuned at that edge; the
    lock voltage lies between the edge point and the hold-level point. An untuned ratio whose distance,
    at a slope below any measured, could reach nearer the edge than the worst tuned one gets tuned too.
    """
    distance = {key: math.log(key[1] * pllmeasure.REFERENCE_HZ / table[(key[0], band)])
                for key, band in searched.items()}
    order = sorted(distance, key=distance.get)
    sides = {EDGES[0]: order, EDGES[1]: order[::-1]}
    print(f"  {label}: hold level {level:.4f} V; ln f from it, lowest "
          + ", ".join(f"{high}/{n} {distance[(high, n)]:+.4f}" for high, n in order[:4]) + "; highest "
          + ", ".join(f"{high}/{n} {distance[(high, n)]:+.4f}" for high, n in order[::-1][:4]), flush=True)

    tuned = {edge: set() for edge in EDGES}
    wanted = {edge: ratios[:FIRST_CANDIDATES] for edge, ratios in sides.items()}
    frequencies = {}
    while True:
        new = sorted({(high, searched[(high, n)], edge) for edge, ratios in wanted.items() for high, n in ratios}
                     - set(frequencies))
        if new:
            frequencies.update(tune(env, new, run_at, f"{run_at:+.0f}_{len(frequencies)}"))
        for edge, ratios in wanted.items():
            tuned[edge].update(ratios)

        # exact lock voltages of the tuned ratios, and the slopes they show
        volts, slopes = {}, {edge: [] for edge in EDGES}
        for edge in EDGES:
            for high, n in tuned[edge]:
                band = searched[(high, n)]
                points = {edge: frequencies[(high, band, edge)], level: table[(high, band)]}
                volts[(edge, high, n)] = calibration.locked_voltage(points, n * pllmeasure.REFERENCE_HZ)
                slopes[edge].append(calibration.slope_at(points, level))
        margins = {key: signed_margin(key[0], value) for key, value in volts.items()}
        worst = min(margins.values())

        # untuned ratios that a slope below any measured could put nearer the edge
        wanted = {}
        for edge, ratios in sides.items():
            guard = SLOPE_GUARD * min(slopes[edge])
            reach = [key for key in ratios if key not in tuned[edge]
                     and signed_margin(edge, level + distance[key] / guard) < worst]
            if reach:
                wanted[edge] = reach
        if not wanted:
            break

    (edge, high, n), margin = min(margins.items(), key=lambda item: item[1])
    untuned = sum(len(searched) - len(tuned[edge]) for edge in EDGES)
    print(f"  {label}: worst range {high}, ratio {n}, code {searched[(high, n)]} locks at {volts[(edge, high, n)]:.3f} V, "
          f"margin {margin * 1e3:.0f} mV; tuned {len(tuned[EDGES[0]])} ratios toward {EDGES[0]} V and "
          f"{len(tuned[EDGES[1]])} toward {EDGES[1]} V, and {untuned} ratio-edge pairs lie too far from an edge "
          f"at {SLOPE_GUARD} of the least slope measured", flush=True)
    return margin


def main():
    env = spicerun.corner()
    print(f"drift at {env['name']}'s process and supply: search at one temperature extreme, lock at the other",
          flush=True)
    searched, tables, levels = {}, {}, {}
    for temp in EXTREMES:
        tables[temp] = hold_table(env, temp)
        levels[temp] = vcochar.hold_level(env, temp, f"hold_level_{temp:+.0f}")
        results, need = bandsearch.run(env, tables[temp], [], name=f"search_{temp:+.0f}")
        failed = [(high, n) for high, n, done, error, band in results if not done or error]
        if need is not None or failed:
            print(f"  the search at {temp:+.0f} C did not release at {failed or need}")
            return 0
        searched[temp] = {(high, n): band for high, n, done, error, band in results}

    margins = [drift_case(env, searched[searched_at], tables[run_at], levels[run_at], run_at,
                          f"searched at {searched_at:+.0f} C, run at {run_at:+.0f} C")
               for searched_at, run_at in (EXTREMES, EXTREMES[::-1])]
    print(f"drift_coverage_margin_mv = {1e3 * min(margins):.1f}")
    spicerun.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
