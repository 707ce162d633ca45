"""Tests of the shared measurement code."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pllmeasure as m  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
REF = 50e-9


def square(period, count, start=10e-9, duty=0.5, rise=100e-12, step=25e-12):
    """Piecewise-linear clock with known edges, sampled on a fixed grid."""
    time = np.arange(0.0, start + period * (count + 1), step)
    phase = np.mod(time - start, period)
    value = np.where(time < start, 0.0, np.where(phase < duty * period, 1.2, 0.0))
    ramp_up = (phase < rise) & (time >= start)
    value[ramp_up] = 1.2 * phase[ramp_up] / rise
    return time, value


def test_known_period_source_from_ngspice():
    data = m.read_wrdata(os.path.join(CASES, "known_period.data"))
    fb = m.edges(data["time"], data["v(fb)"], 0.6)
    _, frequency = m.frequency_windows(fb, 48)
    assert frequency == pytest.approx(48 * 19.2e6, rel=1e-5)
    error = m.frequency_error_pct(fb, 48, data["time"][-1])
    assert error == pytest.approx(4.0, abs=1e-3)


def test_rising_and_falling_edges_differ():
    time, value = square(40e-9, 5, duty=0.25)
    rising = m.edges(time, value, 0.6)
    falling = m.edges(time, value, 0.6, rising=False)
    assert rising[0] == pytest.approx(10.05e-9, abs=1e-13)
    assert falling[0] == pytest.approx(20e-9, abs=30e-12)
    assert np.diff(rising) == pytest.approx([40e-9] * (len(rising) - 1), abs=1e-13)


def test_frequency_catches_factor_of_two():
    fb = np.arange(30) * REF
    _, full = m.frequency_windows(fb, 48)
    _, half = m.frequency_windows(fb[::2], 48)
    assert full[-1] == pytest.approx(960e6)
    assert half[-1] == pytest.approx(480e6)


def test_frequency_error_is_unsigned_and_relative():
    fast = np.arange(30) * REF / 1.002
    slow = np.arange(30) * REF / 0.998
    assert m.frequency_error_pct(fast, 48, fast[-1]) == pytest.approx(0.2, rel=1e-6)
    assert m.frequency_error_pct(slow, 48, slow[-1]) == pytest.approx(0.2, rel=1e-6)


def settling_edges(tau, error0, count=60):
    """Divided edges of a loop whose frequency error decays as error0 * exp(-t / tau)."""
    time, edges = 0.0, [0.0]
    for _ in range(count):
        frequency = 960e6 * (1 + error0 * np.exp(-time / tau))
        time += 48 / frequency
        edges.append(time)
    return np.array(edges)


def test_settle_time_interpolates_between_stamps():
    fb = settling_edges(0.2e-6, 0.01)
    settle = m.settle_time(fb, 48, fb[-1])
    stamps, frequency = m.frequency_windows(fb, 48)
    error = np.abs(frequency / 960e6 - 1)
    last_out = np.nonzero(error > 1e-3)[0][-1]
    assert stamps[last_out] < settle < stamps[last_out + 1]
    # window mean of the error crosses the band at tau * ln(10 * (e^(W/tau) - 1) * tau / W),
    # plus half a divided period because each period carries the error at its start
    tau, window = 0.2e-6, 200e-9
    expected = tau * np.log(10 * (np.exp(window / tau) - 1) * tau / window) + 25e-9
    assert settle == pytest.approx(expected, abs=10e-9)


def test_settle_time_from_a_start_instant():
    fb = settling_edges(0.1e-6, 0.01)
    assert m.settle_time(fb, 48, fb[-1], start_time=0.1e-6) == pytest.approx(
        m.settle_time(fb, 48, fb[-1]) - 0.1e-6)


def test_unsettled_run_fails():
    fb = settling_edges(10e-6, 0.01)
    with pytest.raises(m.MeasurementError):
        m.settle_time(fb, 48, fb[-1])


def test_static_phase_offset_sign():
    ref = np.arange(1, 40) * REF
    late = ref + 30e-12
    early = ref - 12e-12
    assert m.static_phase_offset(ref, late, ref[-1]) == pytest.approx(30e-12, abs=1e-16)
    assert m.static_phase_offset(ref, early, ref[-1]) == pytest.approx(-12e-12, abs=1e-16)


def test_static_phase_offset_uses_last_periods():
    ref = np.arange(1, 40) * REF
    fb = ref.copy()
    fb[:-4] += 500e-12
    fb[-4:] += np.array([10e-12, 20e-12, 30e-12, 40e-12])
    assert m.static_phase_offset(ref, fb, ref[-1]) == pytest.approx(25e-12, abs=1e-16)


def test_offset_movement_over_last_periods():
    ref = np.arange(1, 40) * REF
    fb = ref - 40e-12
    fb[:-8] += 300e-12
    fb[-8:] += np.linspace(0.0, 2e-12, 8)
    assert m.offset_movement(ref, fb, ref[-1]) == pytest.approx(2e-12, abs=1e-16)
    assert m.offset_movement(ref, fb, ref[-1], periods=9) == pytest.approx(300e-12, abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_movement_in_both_orders(order):
    ref = np.arange(1, 40) * REF
    fb = ref + order * np.where(np.arange(ref.size) % 2 == 0, 3e-12, -1e-12)
    assert m.offset_movement(ref, fb, ref[-1]) == pytest.approx(4e-12, abs=1e-16)


def test_phase_error_after_a_start():
    ref = np.arange(1, 40) * REF
    fb = ref + np.where(ref > 10.5 * REF, 100e-12, 600e-12)
    fb[10:14] = ref[10:14] + np.array([200e-12, 100e-12, -50e-12, 150e-12])
    assert m.phase_error_after(ref, fb, 10.5 * REF, ref[-1]) == pytest.approx(100e-12, abs=1e-16)
    assert m.phase_error_after(ref, fb, 9.5 * REF, ref[-1]) == pytest.approx(212.5e-12, abs=1e-16)


def test_skews_too_few_or_too_far_fail():
    ref = np.arange(1, 40) * REF
    with pytest.raises(m.MeasurementError):
        m.offset_movement(ref[:5], ref[:5], ref[4])
    with pytest.raises(m.MeasurementError):
        m.phase_error_after(ref, ref, ref[-2], ref[-1])
    with pytest.raises(m.MeasurementError):
        m.period_skews(ref, ref + 0.6 * REF, ref[-1])


def test_stopped_divider_fails():
    ref = np.arange(1, 40) * REF
    fb = ref[:30]
    with pytest.raises(m.MeasurementError):
        m.static_phase_offset(ref, fb, ref[-1])
    with pytest.raises(m.MeasurementError):
        m.frequency_error_pct(fb, 48, ref[-1])
    with pytest.raises(m.MeasurementError):
        m.settle_time(fb, 48, ref[-1])


def test_no_edge_fails():
    with pytest.raises(m.MeasurementError):
        m.frequency_windows(np.array([]), 48)
    with pytest.raises(m.MeasurementError):
        m.frequency_error_pct(np.array([]), 48, 1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_pump_mismatch_picks_worst_in_both_orders(order):
    up = np.array([40.0, 41.0, 40.0, 44.0])[::order]
    down = np.array([40.0, 40.0, 42.0, 40.0])[::order]
    assert m.pump_mismatch_pct(up, down) == pytest.approx(400 / 42, rel=1e-9)
    assert m.pump_mismatch_pct(down, up) == pytest.approx(400 / 42, rel=1e-9)


def test_pump_mismatch_rejects_bad_sweeps():
    with pytest.raises(m.MeasurementError):
        m.pump_mismatch_pct([40.0, 40.0], [40.0])
    with pytest.raises(m.MeasurementError):
        m.pump_mismatch_pct([0.0], [0.0])


def test_period_count():
    fin = np.arange(0, 400) * 1.0
    fb = np.array([3.5, 51.5, 99.5, 162.5])
    assert m.period_count(fin, fb) == [48, 48, 63]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(m.MeasurementError):
        m.read_wrdata(str(tmp_path / "absent.data"))
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" time v(fb)\n 0 0\n 1e-9 x\n 2e-9 1\n")
    with pytest.raises(m.MeasurementError):
        m.read_wrdata(str(garbled))
    short = tmp_path / "short.data"
    short.write_text(" time v(fb)\n 0 0\n 1e-9\n 2e-9 1\n")
    with pytest.raises(m.MeasurementError):
        m.read_wrdata(str(short))
    backwards = tmp_path / "backwards.data"
    backwards.write_text(" time v(fb)\n 0 0\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(m.MeasurementError):
        m.read_wrdata(str(backwards))


def test_kvco_ratio():
    assert m.log_frequency_ratio(1000e6 * np.exp(0.1), 1000e6, 0.7, 0.5) == pytest.approx(0.5)
    with pytest.raises(m.MeasurementError):
        m.log_frequency_ratio(1.0, 0.0, 0.7, 0.5)


def test_peak_to_peak_of_a_known_ripple():
    time = np.linspace(0.0, 200e-9, 4001)
    value = 0.6 + 0.004 * np.sin(2 * np.pi * 20e6 * time) + np.where(time < 100e-9, 0.05, 0.0)
    assert m.peak_to_peak(time, value, 120e-9, 200e-9) == pytest.approx(0.008, rel=1e-3)
    assert m.peak_to_peak(time, value, 0.0, 200e-9) == pytest.approx(0.058, rel=1e-2)


def test_peak_to_peak_outside_the_waveform_fails():
    time = np.linspace(0.0, 100e-9, 1001)
    value = np.zeros_like(time)
    with pytest.raises(m.MeasurementError):
        m.peak_to_peak(time, value, 50e-9, 150e-9)
    with pytest.raises(m.MeasurementError):
        m.peak_to_peak(time[:5], value[:5], 0.0, 1e-9)
