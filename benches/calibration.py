"""Band calibration on transistors: VCO tuning per code, the band search for every ratio, coverage and the pump."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bandsearch  # noqa: E402
import pllmeasure  # noqa: E402
import spicerun  # noqa: E402
import vcochar  # noqa: E402

RANGES = {0: range(32, 48), 1: range(45, 64)}
TUNING_POINTS = (0.4, 0.6, 0.8)
WINDOW = (0.4, 0.8)
DIVIDER_RATIOS = (32, 33, 34, 36, 40, 47, 63)
WORKERS = 4


def in_parallel(env, batches):
    """Frequencies for several batches of points, one ngspice process each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(vcochar.frequencies, env, points, prefix) for prefix, points in batches]
        return [job.result() for job in jobs]


def split(points, prefix, parts):
    return [(f"{prefix}{k}", points[k::parts]) for k in range(parts)]


def locked_voltage(tuning, target_hz):
    """Control voltage for target_hz on a code's measured tuning, log-linear between points."""
    volts = np.array(sorted(tuning))
    log_f = np.log([tuning[v] for v in volts])
    if np.any(np.diff(log_f) <= 0):
        raise pllmeasure.MeasurementError(f"tuning not monotonic: {tuning}")
    goal = np.log(target_hz)
    if goal < log_f[0]:
        return volts[0] - (log_f[0] - goal) * (volts[1] - volts[0]) / (log_f[1] - log_f[0])
    if goal > log_f[-1]:
        return volts[-1] + (goal - log_f[-1]) * (volts[-1] - volts[-2]) / (log_f[-1] - log_f[-2])
    return float(np.interp(goal, log_f, volts))


def pump_current(env):
    """Icp with UP and DN held on in turn at 0.6 V."""
    work = env["dir"]
    body = "\n".join([
        f"Vdd vdd 0 {env['vdd']}", "Xfeed ibias vdd 0 ibias_feed",
        "Xcp upb dn out ibias vdd 0 chargepump", "Vout out 0 0.6",
        "Vupb upb 0 0", "Vdn dn 0 0",
    ])
    control = "\n".join([
        "op", "let iup = -i(vout)", "echo pump_up $&iup",
        f"alter vupb dc={env['vdd']}", f"alter vdn dc={env['vdd']}", "op", "let idn = i(vout)", "echo pump_down $&idn",
    ])
    deck = os.path.join(work, "pump_icp.spice")
    spicerun.write_deck(deck, "pump current", env, body, control, includes=("benches/ibias_feed.spice",))
    output = spicerun.run_ngspice(deck, os.path.join(work, "pump_icp.log"), 600)
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("pump_up", "pump_down"):
            values[fields[0]] = float(fields[1])
    if len(values) != 2:
        raise spicerun.SimulationError("pump current not printed")
    return abs(values["pump_up"]), abs(values["pump_down"])


def divider_run(env, n):
    """Input periods between divided edges for one ratio, with the VCO at its top speed."""
    point = {"code": 15, "range": 1, "vctrl": env["vdd"]}
    prefix = f"divider_{n}"
    deck = os.path.join(env["dir"], prefix + ".spice")
    spicerun.write_deck(deck, f"divider at top speed, ratio {n}", env, vcochar.circuit(env["vdd"], n - 32, divider=True),
                        vcochar.control([point], env["vdd"], prefix, run_ns=10.0 + 3.3 * n, saves="out fb"),
                        includes=("spice/divider.spice", "benches/ibias_feed.spice"))
    spicerun.run_ngspice(deck, os.path.join(env["dir"], prefix + ".log"), 3600, vcochar.NICENESS)
    data = pllmeasure.read_wrdata(os.path.join(env["dir"], prefix + "_0.data"))
    fin = pllmeasure.edges(data["time"], data["v(out)"], env["vdd"] / 2)
    fb = pllmeasure.edges(data["time"], data["v(fb)"], env["vdd"] / 2)
    fb = fb[fb > 10e-9]
    counts = pllmeasure.period_count(fin, fb) if fb.size >= 2 else []
    top = (fin.size - 1) / (fin[-1] - fin[0])
    print(f"  ratio {n} at {top / 1e9:.2f} GHz: periods {counts}", flush=True)
    return len(counts) >= 2 and all(count == n for count in counts)


def divider_check(env):
    """Ratios that exercise every cell's swallow, at the VCO's top speed; returns the number wrong."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        good = list(pool.map(lambda n: divider_run(env, n), DIVIDER_RATIOS))
    return good.count(False)


def startup_run(env, point):
    prefix = f"latched_{point['range']}_{point['code']}"
    try:
        (value,) = vcochar.frequencies(env, [point], prefix, start=vcochar.RING_LATCHED)
    except pllmeasure.MeasurementError as exc:
        print(f"  latched start, range {point['range']} code {point['code']}: {exc}", flush=True)
        return False
    print(f"  latched start, range {point['range']} code {point['code']}: {value / 1e6:.0f} MHz", flush=True)
    return True


def startup_check(env):
    """Start from the common-mode latch at codes 0 and 15 of both ranges; returns the number that fail.

    The ring nodes are held latched while the operating point is found, so the bias is up and only the
    keepers, helped by the skew devices, can start the ring.
    """
    points = [{"code": c, "range": r, "vctrl": 0.6} for r in (0, 1) for c in (0, 15)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        good = list(pool.map(lambda point: startup_run(env, point), points))
    return good.count(False)


def main():
    env = spicerun.corner()
    vcochar.NICENESS = 10
    vdd = env["vdd"]
    print(f"calibration at {env['name']}", flush=True)

    # every code of both ranges at the hold voltage
    hold_points = [{"code": c, "range": r, "vctrl": None} for r in (0, 1) for c in range(16)]
    batches = split(hold_points, "hold", WORKERS)
    table = {}
    for (_, points), values in zip(batches, in_parallel(env, batches)):
        for point, value in zip(points, values):
            table[(point["range"], point["code"])] = value
    for high in (0, 1):
        print(f"  range {high}: " + " ".join(f"{table[(high, c)] / 1e6:.0f}" for c in range(16)) + " MHz")

    # the search for every ratio of both ranges
    results, need = bandsearch.run(env, table, [], name="search_all")
    if need is not None or len(results) != sum(len(r) for r in RANGES.values()):
        raise spicerun.SimulationError("band search did not cover every ratio")
    searched = {(high, n): band for high, n, done, error, band in results if done and not error}
    failed = [(high, n) for high, n, done, error, band in results if not done or error]

    # tuning of each returned code over the control window
    codes = sorted(set((high, band) for (high, _), band in searched.items()))
    tune_points = [{"code": code, "range": high, "vctrl": v} for high, code in codes for v in TUNING_POINTS]
    batches = split(tune_points, "tune", WORKERS)
    tuning = {key: {} for key in codes}
    for (_, points), values in zip(batches, in_parallel(env, batches)):
        for point, value in zip(points, values):
            tuning[(point["range"], point["code"])][point["vctrl"]] = value

    margins = []
    for (high, n), band in sorted(searched.items()):
        volts = locked_voltage(tuning[(high, band)], n * pllmeasure.REFERENCE_HZ)
        margin = min(volts - WINDOW[0], WINDOW[1] - volts)
        margins.append(margin)
        print(f"  range {high}, ratio {n}: code {band}, locks at {volts:.3f} V, margin {margin * 1e3:.0f} mV")
    kvco = [pllmeasure.log_frequency_ratio(t[high], t[low], high, low) for t in tuning.values()
            for low, high in zip(TUNING_POINTS[:-1], TUNING_POINTS[1:])]

    up, down = pump_current(env)
    divider_errors = divider_check(env)
    startup_failures = startup_check(env)

    print(f"search_failures = {len(failed)}")
    if failed:
        print(f"  no coverage figure: the search did not release at {failed}")
    else:
        print(f"coverage_margin_mv = {1e3 * min(margins):.1f}")
    print(f"kvco_over_f_min = {min(kvco):.4f}")
    print(f"kvco_over_f_max = {max(kvco):.4f}")
    print(f"icp_ua = {0.5 * (up + down) * 1e6:.3f}")
    print(f"divider_errors = {divider_errors}")
    print(f"startup_failures = {startup_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
