"""Datasheet plots from a sign-off run."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeasure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PLOTS = ("vco", "lock", "pump")
CODES = 16
SPANS_HZ = {0: (32 * pllmeasure.REFERENCE_HZ, 47 * pllmeasure.REFERENCE_HZ),
            1: (45 * pllmeasure.REFERENCE_HZ, 63 * pllmeasure.REFERENCE_HZ)}
LOCK_N = 48
LOCK_CORNER = "typical"
SWEEP_FILE = "pump_sweep.data"
SWEEP_V = (0.4, 0.8)
SWEEP_POINTS = 41
RANGE_LINE = re.compile(r"^\s*range ([01]): ([0-9. ]+) MHz\s*$")


class RunDataError(Exception):
    """A run folder that lacks what a plot needs."""


def shown_path(folder):
    """The run folder as the titles show it: from build/ on where it has one."""
    folder = os.path.abspath(folder)
    marker = os.sep + "build" + os.sep
    if marker in folder + os.sep:
        return os.path.join("build", (folder + os.sep).split(marker, 1)[1].rstrip(os.sep))
    return folder


def source_line(folder, label):
    text = f"from {shown_path(folder)}"
    return f"{text}, {label}" if label else text


def read_vco_table(log_path):
    """Frequencies at the hold level, in Hz, from the calibration bench's `range R: ... MHz` lines."""
    try:
        with open(log_path) as handle:
            lines = handle.readlines()
    except OSError as exc:
        raise RunDataError(f"cannot read {log_path}: {exc}") from exc
    table = {}
    for line in lines:
        match = RANGE_LINE.match(line)
        if not match:
            continue
        high = int(match.group(1))
        if high in table:
            raise RunDataError(f"{log_path}: range {high} printed twice")
        values = match.group(2).split()
        if len(values) != CODES:
            raise RunDataError(f"{log_path}: range {high} has {len(values)} codes, expected {CODES}")
        table[high] = np.array([float(value) for value in values]) * 1e6
    missing = [high for high in (0, 1) if high not in table]
    if missing:
        raise RunDataError(f"{log_path}: no frequency line for range {missing[0]}")
    return table


def period_errors(fb_edges, ratio):
    """Signed frequency error of each divided period against ratio times the reference, stamped at its end."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise RunDataError(f"{fb_edges.size} divided edges, need two or more")
    periods = np.diff(fb_edges)
    if np.any(periods <= 0):
        raise RunDataError("divided edges out of order")
    frequency = ratio / periods
    return fb_edges[1:], frequency / (ratio * pllmeasure.REFERENCE_HZ) - 1.0


def read_lock(folder):
    """Time, vctrl and the ref and fb edges of the lock bench's settling run at typical."""
    path = os.path.join(folder, "lock", LOCK_CORNER, "lock.data")
    if not os.path.isfile(path):
        raise RunDataError(f"no lock waveform: {path} does not exist")
    try:
        data = pllmeasure.read_wrdata(path)
    except pllmeasure.MeasurementError as exc:
        raise RunDataError(str(exc)) from exc
    for name in ("v(ref)", "v(fb)", "v(vctrl)"):
        if name not in data:
            raise RunDataError(f"{path}: no column {name}")
    found = {}
    for name in ("ref", "fb"):
        wave = data[f"v({name})"]
        found[name] = pllmeasure.edges(data["time"], wave, 0.5 * (wave.max() + wave.min()))
        if found[name].size < 2:
            raise RunDataError(f"{path}: fewer than two {name} edges")
    return data["time"], data["v(vctrl)"], found["ref"], found["fb"]


def pump_folder(folder, corner):
    """The pump run to plot at a corner: the nominal run if there is one, else mismatch sample 1."""
    nominal = os.path.join(folder, "pump", corner)
    if os.path.isdir(nominal):
        return nominal, "nominal"
    sample = os.path.join(folder, "pump", f"{corner}_sample_1")
    if os.path.isdir(sample):
        return sample, "sample 1"
    raise RunDataError(f"no pump run at {corner}: neither {nominal} nor {sample} exists")


def read_pump_sweep(path):
    """Output voltage and the UP and DN currents in A from the pump bench's sweep file."""
    if not os.path.isfile(path):
        raise RunDataError(f"no pump sweep: {path} does not exist")
    try:
        data = pllmeasure.read_wrdata(path)
    except pllmeasure.MeasurementError as exc:
        raise RunDataError(str(exc)) from exc
    for name in ("v-sweep", "up_current", "down_current"):
        if name not in data:
            raise RunDataError(f"{path}: no column {name}")
    volts = data["v-sweep"]
    if volts.size != SWEEP_POINTS or abs(volts[0] - SWEEP_V[0]) > 1e-6 or abs(volts[-1] - SWEEP_V[1]) > 1e-6:
        raise RunDataError(f"{path}: sweep is not {SWEEP_POINTS} points from {SWEEP_V[0]} to {SWEEP_V[1]} V")
    up, down = np.abs(data["up_current"]), np.abs(data["down_current"])
    if np.any(up <= 0) or np.any(down <= 0):
        raise RunDataError(f"{path}: a pump current is zero")
    return volts, up, down


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, plt.subplots(rows, 1, sharex=True, figsize=(6.4, 2.6 + 1.9 * rows))


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)", flush=True)


def vco_plot(folder, corners, path, label):
    tables = {}
    for corner in corners:
        log = os.path.join(folder, "calibration", corner, "command.log")
        print(f"reading {log}", flush=True)
        tables[corner] = read_vco_table(log)

    plt, (figure, axes) = new_figure()
    codes = np.arange(CODES)

    # target spans of both ranges
    for high, (low_hz, high_hz) in SPANS_HZ.items():
        axes.axhspan(low_hz / 1e6, high_hz / 1e6, color=("tan", "grey")[high], alpha=0.2, linewidth=0,
                     label=f"range {high} span, {low_hz / 1e6:.0f} to {high_hz / 1e6:.0f} MHz")

    # one line a range and corner
    for corner, table in tables.items():
        for high, style in ((0, "o-"), (1, "s--")):
            axes.plot(codes, table[high] / 1e6, style, color=COLOURS.get(corner), markersize=3,
                      label=f"range {high}, {corner}")
    axes.set_xlabel("band code")
    axes.set_ylabel("VCO frequency at the hold level (MHz)")
    axes.set_xticks(codes)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    axes.set_title(f"VCO against code, calibration bench\n{source_line(folder, label)}", fontsize=9)
    save(plt, figure, path)


def lock_plot(folder, path, label):
    print(f"reading {os.path.join(folder, 'lock', LOCK_CORNER, 'lock.data')}", flush=True)
    time, vctrl, ref_edges, fb_edges = read_lock(folder)
    stamps, errors = period_errors(fb_edges, LOCK_N)
    start = ref_edges[0]

    plt, (figure, (top, bottom)) = new_figure(2)
    top.plot((stamps - start) * 1e6, errors * 100, ".-", markersize=2, linewidth=0.8)
    for bound in (-0.1, 0.1):
        top.axhline(bound, color="grey", linewidth=0.8, linestyle=":")
    top.set_ylabel("error of each\ndivided period (%)")
    top.grid(alpha=0.3)
    top.set_title(f"Lock at N = {LOCK_N}, {LOCK_CORNER}, lock bench\n{source_line(folder, label)}", fontsize=9)
    bottom.plot((time - start) * 1e6, vctrl, linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from the first reference edge (us)")
    bottom.grid(alpha=0.3)
    save(plt, figure, path)


def pump_plot(folder, corners, path, label):
    sweeps = {}
    for corner in corners:
        run, which = pump_folder(folder, corner)
        sweep = os.path.join(run, SWEEP_FILE)
        print(f"reading {sweep} ({which})", flush=True)
        sweeps[corner] = (which, read_pump_sweep(sweep))

    plt, (figure, (top, bottom)) = new_figure(2)
    for corner, (which, (volts, up, down)) in sweeps.items():
        colour = COLOURS.get(corner)
        top.plot(volts, up * 1e6, "-", color=colour, label=f"{corner}, {which}")
        top.plot(volts, down * 1e6, "--", color=colour)
        bottom.plot(volts, 100 * (up - down) / (0.5 * (up + down)), "-", color=colour, label=corner)
    top.set_ylabel("UP (solid), DN (dashed)\ncurrent (uA)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="center right")
    top.set_title(f"Charge pump UP and DN current, pump bench\n{source_line(folder, label)}", fontsize=9)
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("(Iup - Idn) / Icp (%)")
    bottom.set_xlabel("pump output voltage (V)")
    bottom.grid(alpha=0.3)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a sign-off run, e.g. build/signoff/merpace/spec")
    parser.add_argument("--plots", default=",".join(PLOTS), help="any of vco, lock, pump, with commas")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the VCO and pump plots")
    parser.add_argument("--label", default="", help="the run's name for the titles, e.g. 'CI run of 60979e8'")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)

    plots = [name for name in args.plots.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    unknown = [name for name in plots if name not in PLOTS]
    if unknown or not plots or not corners:
        parser.error(f"plots must be some of {', '.join(PLOTS)}, and at least one corner is needed")
    if not os.path.isdir(args.run):
        print(f"ERROR: no run folder {args.run}", file=sys.stderr)
        return 1

    makers = {
        "vco": lambda: vco_plot(args.run, corners, os.path.join(args.out, "datasheet_vco.png"), args.label),
        "lock": lambda: lock_plot(args.run, os.path.join(args.out, "datasheet_lock.png"), args.label),
        "pump": lambda: pump_plot(args.run, corners, os.path.join(args.out, "datasheet_pump.png"), args.label),
    }
    print(f"datasheet plots from {args.run}: {', '.join(plots)}", flush=True)
    os.makedirs(args.out, exist_ok=True)
    try:
        for name in plots:
            makers[name]()
    except (RunDataError, pllmeasure.MeasurementError) as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
