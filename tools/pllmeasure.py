"""Edge, frequency, settling and phase-offset measurements for the Merpace benches."""

import math

import numpy as np

REFERENCE_HZ = 20e6
WINDOW_PERIODS = 4
SETTLE_BAND = 1e-3


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise MeasurementError(f"{path}:{number}: {exc}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """Read a real ngspice raw file written with filetype=binary: {vector name: values}."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc}") from exc
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise MeasurementError(f"{path}: header without its sizes") from exc
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: complex data")
    start = header.index("Variables:") + 1
    names = [line.split("\t")[2] for line in header[start:start + count]]
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise MeasurementError(f"{path}: {data.size} values, expected {count * points}")
    data = data.reshape(points, count)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def edges(time, value, threshold, rising=True):
    """Instants where value crosses threshold, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more samples")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    before, after = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-before / (after - before))


def check_running(fb_edges, end_time, reference_hz=REFERENCE_HZ):
    """Fail on a divided clock that stopped before the run ended."""
    if len(fb_edges) == 0:
        raise MeasurementError("no divided edge")
    if end_time - fb_edges[-1] > 2.0 / reference_hz:
        raise MeasurementError(
            f"last divided edge {fb_edges[-1] * 1e6:.3f} us is more than two reference periods before the end")


def frequency_windows(fb_edges, ratio, periods=WINDOW_PERIODS):
    """Output frequency over each run of `periods` divided periods, stamped at the window's end."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < periods + 1:
        raise MeasurementError(f"{fb_edges.size} divided edges, fewer than one window of {periods} periods")
    spans = fb_edges[periods:] - fb_edges[:-periods]
    if np.any(spans <= 0):
        raise MeasurementError("divided edges out of order")
    return fb_edges[periods:], periods * ratio / spans


def frequency_error_pct(fb_edges, ratio, end_time, reference_hz=REFERENCE_HZ):
    """Error of the last window's frequency against ratio times the reference, in percent."""
    check_running(fb_edges, end_time, reference_hz)
    _, frequency = frequency_windows(fb_edges, ratio)
    target = ratio * reference_hz
    return 100.0 * abs(frequency[-1] - target) / target


def settle_time(fb_edges, ratio, end_time, start_time=0.0, reference_hz=REFERENCE_HZ, band=SETTLE_BAND):
    """Instant after which every window lies within band, interpolated between window stamps."""
    check_running(fb_edges, end_time, reference_hz)
    stamps, frequency = frequency_windows(fb_edges, ratio)
    error = np.abs(frequency / (ratio * reference_hz) - 1.0)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return stamps[0] - start_time
    last = outside[-1]
    if last == error.size - 1:
        raise MeasurementError(f"not settled: last window is {100 * error[-1]:.3f} % off")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return stamps[last] + fraction * (stamps[last + 1] - stamps[last]) - start_time


def period_skews(ref_edges, fb_edges, end_time, reference_hz=REFERENCE_HZ):
    """fb edge less ref edge for every reference edge, each paired with its nearest divided edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    check_running(fb_edges, end_time, reference_hz)
    if ref_edges.size == 0:
        raise MeasurementError("no reference edge")
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    skews = nearest - ref_edges
    far = np.nonzero(np.abs(skews) > 0.5 / reference_hz)[0]
    if far.size:
        raise MeasurementError(f"no divided edge within half a period of the reference edge at "
                               f"{ref_edges[far[0]]:.4e} s")
    return skews


def static_phase_offset(ref_edges, fb_edges, end_time, periods=WINDOW_PERIODS, reference_hz=REFERENCE_HZ):
    """Mean of (fb edge - ref edge) over the last `periods` reference periods, signed."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < periods:
        raise MeasurementError("fewer reference edges than the averaging window")
    return float(np.mean(period_skews(ref_edges[-periods:], fb_edges, end_time, reference_hz)))


def offset_movement(ref_edges, fb_edges, end_time, periods=8, reference_hz=REFERENCE_HZ):
    """Largest less smallest skew over the last `periods` reference periods."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < periods:
        raise MeasurementError(f"{ref_edges.size} reference edges, fewer than the {periods} periods asked for")
    skews = period_skews(ref_edges[-periods:], fb_edges, end_time, reference_hz)
    return float(np.max(skews) - np.min(skews))


def phase_error_after(ref_edges, fb_edges, start, end_time, periods=WINDOW_PERIODS, reference_hz=REFERENCE_HZ):
    """Mean of (fb edge - ref edge) over the first `periods` reference edges after start, signed."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    after = ref_edges[ref_edges > start][:periods]
    if after.size < periods:
        raise MeasurementError(f"{after.size} reference edges after {start:.4e} s, fewer than {periods}")
    return float(np.mean(period_skews(after, fb_edges, end_time, reference_hz)))


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or stop <= start:
        raise MeasurementError("time and value must be equal arrays and the span positive")
    if time.size == 0 or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform does not cover {start:.4e} to {stop:.4e} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError("too few samples for a peak-to-peak value")
    return float(np.max(value[inside]) - np.min(value[inside]))


def pump_mismatch_pct(up_current, down_current):
    """Worst abs(Iup - Idn) over their mean, in percent, over matching sweep points."""
    up = np.abs(np.asarray(up_current, dtype=float))
    down = np.abs(np.asarray(down_current, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasurementError("up and down sweeps must have the same points")
    mean = 0.5 * (up + down)
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise MeasurementError("pump current is zero or not finite")
    return float(np.max(np.abs(up - down) / mean) * 100.0)


def period_count(fin_edges, fb_edges):
    """Input periods between consecutive divided edges."""
    fin_edges = np.asarray(fin_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasurementError("fewer than two divided edges")
    counts = np.searchsorted(fin_edges, fb_edges[1:]) - np.searchsorted(fin_edges, fb_edges[:-1])
    return [int(count) for count in counts]


def log_frequency_ratio(f_high, f_low, v_high, v_low):
    """Kvco/f between two points, in 1/V."""
    if f_high <= 0 or f_low <= 0 or v_high == v_low:
        raise MeasurementError("frequencies must be positive and voltages distinct")
    return math.log(f_high / f_low) / (v_high - v_low)
