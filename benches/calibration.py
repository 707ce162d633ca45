"""Band calibration on transistors: VCO tuning per code, the band search for every ratio, coverage, the pump and the loop model."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bandsearch  # noqa: E402
import loopmodel  # noqa: E402
import modelparams  # noqa: E402
import pllmeasure  # noqa: E402
import spicerun  # noqa: E402
import vcochar  # noqa: E402

RANGES = {0: range(32, 48), 1: range(45, 64)}
TUNING_POINTS = (0.4, 0.8)
WINDOW = (0.4, 0.8)
DIVIDER_RATIOS = (32, 33, 34, 36, 40, 47, 63)
ACQUIRE_N = 48
ACQUIRE_RANGE = 1
ACQUIRE_FROM_V = 0.6
ACQUIRE_RUN_NS = 3000
# long enough to time a start from one code's edge at slow_cold, which takes over 2 us
EVERY_RATIO_RUN_NS = 5000
SEARCH_RUN_NS = 60000
WORKERS = 4


def in_parallel(env, batches):
    """Frequencies for several batches of points, one ngspice process each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(vcochar.frequencies, env, points, prefix, window=vcochar.SWEEP)
                for prefix, points in batches]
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


def slope_at(tuning, volts):
    """d ln f / d vctrl of a code's measured tuning on the segment that holds volts."""
    points = sorted(tuning)
    k = int(np.clip(np.searchsorted(points, volts) - 1, 0, len(points) - 2))
    return pllmeasure.log_frequency_ratio(tuning[points[k + 1]], tuning[points[k]], points[k + 1], points[k])


def model_figures(env, table, tuning, searched, kvco, up, down, hold_v, r_hold):
    """Acquisition, least phase margin and the logic's search around the model, with this corner's blocks."""
    r, c1, c2 = modelparams.filter_values(env)
    code = searched[(ACQUIRE_RANGE, ACQUIRE_N)]
    v_lock = locked_voltage(tuning[(ACQUIRE_RANGE, code)], ACQUIRE_N * pllmeasure.REFERENCE_HZ)

    # pump gain in charge over the acquisition's standing phase error, and the first event's extra charge
    skew = modelparams.standing_skew(ACQUIRE_FROM_V, v_lock, 0.5 * (up + down), r)
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulses = pool.submit(modelparams.pfd_pulses, env)
        gain, first_charge = modelparams.pump_charges(env, ACQUIRE_FROM_V, skew,
                                                      ACQUIRE_N * pllmeasure.REFERENCE_HZ)
        reset_pulse, pulse_skew = pulses.result()
    print(f"  model: Icp {up * 1e6:.2f}/{down * 1e6:.2f} uA at DC, {gain * 1e6:.2f} uA in charge over "
          f"{skew * 1e12:.0f} ps, first event {first_charge * 1e15:.2f} fC, reset {reset_pulse * 1e12:.0f} ps, "
          f"skew {pulse_skew * 1e12:.1f} ps, R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, "
          f"hold {hold_v:.4f} V through {r_hold / 1e3:.2f} kOhm", flush=True)

    # searched codes by their tuning, the others by their frequency at the hold voltage
    vco = {key: [(hold_v, hertz)] for key, hertz in table.items()}
    vco.update({key: sorted(points.items()) for key, points in tuning.items()})
    params = {"icp_up": gain, "icp_dn": gain, "reset_pulse": reset_pulse, "pulse_skew": pulse_skew,
              "r": r, "c1": c1, "c2": c2, "hold_v": hold_v, "r_hold": r_hold, "v_start": 0.0,
              "kvco_over_f": float(np.mean(kvco)), "first_charge": first_charge, "vco": vco}
    model = loopmodel.LoopModel(os.path.join(env["dir"], "model"))

    # acquisition on the searched code from 0.6 V
    acquisition = model.settle_us(params, ACQUIRE_N, ACQUIRE_RANGE, code, ACQUIRE_FROM_V, ACQUIRE_RUN_NS)
    print(f"  model: N={ACQUIRE_N} on code {code} from {ACQUIRE_FROM_V} V settles in {acquisition:.3f} us",
          flush=True)

    # phase margin with the Kvco of each ratio's searched code at its lock voltage, on the pump's DC currents
    small_signal = dict(params, icp_up=up, icp_dn=down)
    locks = {key: locked_voltage(tuning[(key[0], band)], key[1] * pllmeasure.REFERENCE_HZ)
             for key, band in searched.items()}
    margins = []
    for (high, n), band in sorted(searched.items()):
        volts = locks[(high, n)]
        kvco_hz = n * pllmeasure.REFERENCE_HZ * slope_at(tuning[(high, band)], volts)
        loop = model.open_loop(small_signal, n, kvco_hz)
        margins.append((loop.phase_margin_deg, high, n, loop))
    least = min(margins)
    print(f"  model: least phase margin of the sampled loop {least[0]:.1f} deg at range {least[1]}, ratio {least[2]}, "
          f"crossover {least[3].crossover_hz / 1e6:.3f} MHz; half-period estimate {least[3].half_period_margin_deg:.1f} "
          f"deg, continuous {least[3].continuous_margin_deg:.1f} deg", flush=True)

    # acquisition of every ratio from the hold level on its searched code
    acquisitions = []
    for (high, n), band in sorted(searched.items()):
        settle = model.settle_us(params, n, high, band, hold_v, EVERY_RATIO_RUN_NS)
        acquisitions.append((settle, high, n))
        print(f"  model: range {high}, ratio {n} on code {band} from {hold_v:.3f} V to {locks[(high, n)]:.3f} V settles in "
              f"{settle:.3f} us", flush=True)
    slowest = max(acquisitions)

    # band_select around the model from power-up, every ratio of both ranges
    failures = 0
    for high, ratios in RANGES.items():
        for n in ratios:
            found = model.search(params, n, high, SEARCH_RUN_NS)
            good = found.done and not found.error and WINDOW[0] <= found.vctrl_end <= WINDOW[1]
            failures += not good
            if not good:
                print(f"  model search, range {high}, ratio {n}: done {int(found.done)}, error {int(found.error)}, "
                      f"code {found.band}, vctrl {found.vctrl_end:.3f} V", flush=True)
    return acquisition, least[0], failures, least[3].continuous_margin_deg, slowest


def divider_run(env, n, slowest_hz):
    """Input periods between divided edges for one ratio, with the VCO at its top speed.

    The run lasts for 3.2 divided periods at slowest_hz after align falls at 3 ns, so that three
    divided edges come after the first 10 ns.
    """
    point = {"code": 15, "range": 1, "vctrl": env["vdd"]}
    prefix = f"divider_{n}"
    deck = os.path.join(env["dir"], prefix + ".spice")
    spicerun.write_deck(deck, f"divider at top speed, ratio {n}", env, vcochar.circuit(env["vdd"], n - 32, divider=True),
                        vcochar.control([point], env["vdd"], prefix, run_ns=5.0 + 3.2e9 * n / slowest_hz, saves="out fb"),
                        includes=("spice/divider.spice", "benches/ibias_feed.spice"))
    spicerun.run_ngspice(deck, os.path.join(env["dir"], prefix + ".log"), 3600)
    data = pllmeasure.read_wrdata(os.path.join(env["dir"], prefix + "_0.data"))
    fin = pllmeasure.edges(data["time"], data["v(out)"], env["vdd"] / 2)
    fb = pllmeasure.edges(data["time"], data["v(fb)"], env["vdd"] / 2)
    fb = fb[fb > 10e-9]
    counts = pllmeasure.period_count(fin, fb) if fb.size >= 2 else []
    top = (fin.size - 1) / (fin[-1] - fin[0])
    print(f"  ratio {n} at {top / 1e9:.2f} GHz: periods {counts}", flush=True)
    return len(counts) >= 2 and all(count == n for count in counts)


def divider_check(env, slowest_hz):
    """Ratios that exercise every cell's swallow, at the VCO's top speed; returns the number wrong."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        good = list(pool.map(lambda n: divider_run(env, n, slowest_hz), DIVIDER_RATIOS))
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

    # tuning of each returned code at the window's edges, with its hold-level point between them
    hold_v, r_hold = modelparams.hold_source(env)
    print(f"  hold level {hold_v:.4f} V", flush=True)
    codes = sorted(set((high, band) for (high, _), band in searched.items()))
    tune_points = [{"code": code, "range": high, "vctrl": v} for high, code in codes for v in TUNING_POINTS]
    batches = split(tune_points, "tune", WORKERS)
    tuning = {key: {hold_v: table[key]} for key in codes}
    for (_, points), values in zip(batches, in_parallel(env, batches)):
        for point, value in zip(points, values):
            tuning[(point["range"], point["code"])][point["vctrl"]] = value

    # locked_voltage fails on a code whose three points are not monotonic
    margins = []
    for (high, n), band in sorted(searched.items()):
        volts = locked_voltage(tuning[(high, band)], n * pllmeasure.REFERENCE_HZ)
        margin = min(volts - WINDOW[0], WINDOW[1] - volts)
        margins.append(margin)
        print(f"  range {high}, ratio {n}: code {band}, locks at {volts:.3f} V, margin {margin * 1e3:.0f} mV")
    kvco = []
    for points in tuning.values():
        volts = sorted(points)
        kvco += [pllmeasure.log_frequency_ratio(points[high], points[low], high, low)
                 for low, high in zip(volts[:-1], volts[1:])]

    up, down = modelparams.pump_currents(env)
    (top_hz,) = vcochar.frequencies(env, [{"code": 15, "range": 1, "vctrl": vdd}], "top", window=vcochar.SWEEP)
    print(f"  top speed {top_hz / 1e9:.3f} GHz on the first divider cell", flush=True)
    divider_errors = divider_check(env, 0.97 * top_hz)
    startup_failures = startup_check(env)
    model = None if failed else model_figures(env, table, tuning, searched, kvco, up, down, hold_v, r_hold)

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
    if model is None:
        print("  no model figures: they need the searched code of every ratio")
    else:
        print(f"model_acquisition_us = {model[0]:.4f}")
        print(f"model_phase_margin_deg = {model[1]:.2f}")
        print(f"model_continuous_margin_deg = {model[3]:.2f}")
        print(f"model_acquisition_worst_us = {model[4][0]:.4f}")
        print(f"model_acquisition_worst_range = {model[4][1]}")
        print(f"model_acquisition_worst_ratio = {model[4][2]}")
        print(f"logic_failures = {model[2]}")
    spicerun.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
