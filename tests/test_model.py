"""Tests of the loop's real-number model and its runner."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loopmodel  # noqa: E402
import modelparams  # noqa: E402
import pllmeasure  # noqa: E402

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.params")
SEARCH_NS = 60000


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return loopmodel.LoopModel(tmp_path_factory.mktemp("loopmodel"))


@pytest.fixture(scope="module")
def typical():
    return loopmodel.read_params(TYPICAL)


def locked_vctrl(params, high, code, n):
    """vctrl where a one-point code runs at n times the reference."""
    ((volts, hertz),) = params["vco"][(high, code)]
    return volts + math.log(n * pllmeasure.REFERENCE_HZ / hertz) / params["kvco_over_f"]


def test_acquisition_at_48_from_searched_code(model, typical):
    result = model.search(typical, 48, 1, SEARCH_NS)
    print(f"N = 48: searched code {result.band}, done {result.done}, error {result.error}")
    assert result.done and not result.error
    settle = model.settle_us(typical, 48, 1, result.band, 0.6, 1500)
    print(f"N = 48: settles in {settle:.3f} us from 0.6 V")
    assert 0.0 < settle < 1.5


@pytest.mark.parametrize("high, n", [(0, 32), (0, 47), (1, 45), (1, 63)])
def test_search_releases_inside_window(model, typical, high, n):
    result = model.search(typical, n, high, SEARCH_NS)
    print(f"range {high}, N = {n}: code {result.band}, vctrl {result.vctrl_end:.4f} V")
    assert result.done and not result.error
    assert 0.4 < result.vctrl_end < 0.8
    assert result.vctrl_end == pytest.approx(locked_vctrl(typical, high, result.band, n), abs=2e-3)


def hand_margin(icp, kvco, n, r, c1, c2):
    """Phase margin (degrees) and crossover (rad/s), with |G(jw)| = 1 solved as a cubic in w^2."""
    series = c1 * c2 / (c1 + c2)
    gain = icp * kvco / (n * (c1 + c2))
    roots = np.roots([(r * series) ** 2, 1.0, -(gain * r * c1) ** 2, -gain ** 2])
    w = math.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root)))
    return math.degrees(math.atan(w * r * c1) - math.atan(w * r * series)), w


@pytest.mark.parametrize("gain_scale", [1.0, 0.25])
def test_continuous_margin_matches_hand_value(model, typical, gain_scale):
    icp = 0.5 * (typical["icp_up"] + typical["icp_dn"])
    kvco = gain_scale * typical["kvco_over_f"] * 960e6
    expected, w = hand_margin(icp, kvco, 48, typical["r"], typical["c1"], typical["c2"])
    loop = model.open_loop(typical, 48, kvco)
    print(f"Kvco {kvco / 1e6:.1f} MHz/V: continuous margin {loop.continuous_margin_deg:.3f} deg against "
          f"{expected:.3f}, crossover {loop.continuous_crossover_hz / 1e6:.4f} MHz")
    assert loop.continuous_margin_deg == pytest.approx(expected, abs=0.1)
    assert loop.continuous_crossover_hz == pytest.approx(w / (2 * math.pi), rel=1e-4)


def aliased_margin(icp, kvco, n, r, c1, c2, period, terms=100000):
    """Sampled loop's margin from the sum of G(s) over every alias, L = sum G(jw + j 2 pi m / T).

    An impulse train sampled at the reference has exactly this spectrum when g(0) = 0, so the sum is
    an independent route to the same figure as the model's closed form.
    """
    series = c1 * c2 / (c1 + c2)
    aliases = 2 * np.pi * np.arange(-terms, terms + 1) / period

    def gain(w):
        s = 1j * (w + aliases)
        return np.sum(icp * kvco * (1 + s * r * c1) / (n * (c1 + c2) * s ** 2 * (1 + s * r * series)))

    low, high = 2 * np.pi * 1e4, 0.999999 * np.pi / period
    if abs(gain(high)) >= 1:
        return -180.0, 0.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    phase = math.degrees(np.angle(gain(low)))
    return 180 + (phase - 360 if phase > 0 else phase), low / (2 * math.pi)


@pytest.mark.parametrize("gain_scale", [1.0, 2.0, 3.0])
def test_sampled_margin_matches_aliased_sum(model, typical, gain_scale):
    icp = 0.5 * (typical["icp_up"] + typical["icp_dn"])
    kvco = gain_scale * typical["kvco_over_f"] * 960e6
    values = (icp, kvco, 48, typical["r"], typical["c1"], typical["c2"])
    period = 1 / pllmeasure.REFERENCE_HZ
    expected, crossover = aliased_margin(*values, period)
    loop = model.open_loop(typical, 48, kvco)
    print(f"Kvco {kvco / 1e6:.1f} MHz/V: sampled margin {loop.phase_margin_deg:.3f} deg against {expected:.3f} "
          f"from the aliases, half-period estimate {loop.half_period_margin_deg:.3f}, continuous "
          f"{loop.continuous_margin_deg:.3f}")
    assert loop.phase_margin_deg == pytest.approx(expected, abs=0.05)
    assert loop.crossover_hz == pytest.approx(crossover, rel=1e-3)

    # a slip of two in T or in the gain moves the margin far outside the tolerance
    for slipped in (aliased_margin(*values, 2 * period), aliased_margin(icp, 2 * kvco, *values[2:], period)):
        assert abs(slipped[0] - expected) > 5

    # the sampling only costs margin, and the half-period estimate stays within 15 degrees
    assert loop.phase_margin_deg < loop.continuous_margin_deg
    assert abs(loop.half_period_margin_deg - loop.phase_margin_deg) < 15


@pytest.mark.parametrize("up_ua, down_ua, skew_ps, offset_ps", [
    (40, 44, 0, 30.0),
    (44, 40, 0, -30.0),
    (40, 40, 10, -10.0),
    (40, 40, -10, 10.0),
])
def test_static_phase_offset_known_answer(model, typical, up_ua, down_ua, skew_ps, offset_ps):
    # Charge balance gives fb - ref = reset_pulse * (Idn / Iup - 1) with fb late, less the skew.
    params = dict(typical, icp_up=up_ua * 1e-6, icp_dn=down_ua * 1e-6, pulse_skew=skew_ps * 1e-12)
    run = model.loop(params, 48, 1, 4, locked_vctrl(typical, 1, 4, 48), 4000)
    offset = pllmeasure.static_phase_offset(run["ref"], run["fb"], run["end"])
    print(f"Iup {up_ua} uA, Idn {down_ua} uA, skew {skew_ps} ps: offset {offset * 1e12:.2f} ps")
    assert offset * 1e12 == pytest.approx(offset_ps, abs=0.5)


def reference_loop(params, n, hertz, v_start, run_s, align_fall=3e-9, step=0.1e-9):
    """RK4 of the same loop on a one-point code, the reference started on the first fb edge."""
    r, c1, c2, k = params["r"], params["c1"], params["c2"], params["kvco_over_f"]

    def slope(state, current):
        v1, v2, _ = state
        through_r = (v2 - v1) / r
        return np.array([through_r / c1, (current - through_r) / c2, hertz * math.exp(k * (v2 - 0.6))])

    def rk4(state, current, h):
        k1 = slope(state, current)
        k2 = slope(state + 0.5 * h * k1, current)
        k3 = slope(state + 0.5 * h * k2, current)
        k4 = slope(state + h * k3, current)
        return state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    state, time = np.array([v_start, v_start, 0.0]), align_fall
    up = down = False
    first = True
    reset_at = next_ref = None
    fb_edges = []
    while time < run_s:
        current = params["icp_up"] * up - params["icp_dn"] * down
        stop = min(t for t in (run_s, reset_at, next_ref) if t is not None)
        h = min(step, stop - time)
        after = rk4(state, current, h)

        # divided edge, found by bisection inside the step
        if after[2] >= n:
            low, high = 0.0, h
            for _ in range(60):
                middle = 0.5 * (low + high)
                low, high = (low, middle) if rk4(state, current, middle)[2] >= n else (middle, high)
            state, time = rk4(state, current, high), time + high
            state[2] = 0.0
            fb_edges.append(time)
            next_ref = time if next_ref is None else next_ref
            down = True
            reset_at = time + params["reset_pulse"] if up and reset_at is None else reset_at
            continue

        state, time = after, time + h
        if next_ref is not None and time >= next_ref:
            time, next_ref, up = next_ref, next_ref + 50e-9, True
            reset_at = time + params["reset_pulse"] if down and reset_at is None else reset_at
        if reset_at is not None and time >= reset_at:
            time, up, down, reset_at = reset_at, False, False, None
            if first:
                state[1] += params["first_charge"] / c2
                first = False
    return np.array(fb_edges)


def test_against_plain_integration(model, typical):
    run = model.loop(typical, 48, 1, 4, 0.5, 1000)
    expected = reference_loop(typical, 48, 953e6, 0.5, 1e-6)
    assert run["fb"].size == expected.size
    worst = np.max(np.abs(run["fb"] - expected))
    print(f"{expected.size} divided edges from 0.5 V, worst difference from RK4 {worst * 1e15:.1f} fs")
    assert worst < 0.1e-12


def test_first_event_charge_against_plain_integration(model, typical):
    # The charge lands on C2 at the first reset and then shares with C1 through R.
    params = dict(typical, first_charge=-10e-15)
    run = model.loop(params, 48, 1, 4, 0.62, 1000)
    expected = reference_loop(params, 48, 953e6, 0.62, 1e-6)
    plain = model.loop(typical, 48, 1, 4, 0.62, 1000)
    assert run["fb"].size == expected.size
    worst = np.max(np.abs(run["fb"] - expected))
    moved = abs(run["fb"][1] - plain["fb"][1])
    print(f"-10 fC at the first event moves the second divided edge by {moved * 1e12:.1f} ps; "
          f"worst difference from RK4 {worst * 1e15:.1f} fs")
    assert worst < 0.1e-12
    assert moved > 10e-12


def test_step_is_converged(tmp_path, model, typical):
    fine = loopmodel.LoopModel(tmp_path, step_scale=0.05)
    coarse = model.loop(typical, 48, 1, 4, 0.45, 1500)["fb"]
    reference = fine.loop(typical, 48, 1, 4, 0.45, 1500)["fb"]
    worst = np.max(np.abs(coarse - reference))
    print(f"from 0.45 V, default step against a twentieth of it: {worst * 1e15:.1f} fs")
    assert worst < 0.1e-12


def test_band_from_0_3_volts_pulled_to_hold(model, typical):
    # The hold settles in about 1.4 us, well inside the wait after reset, so the search must not notice.
    result = model.search(dict(typical, v_start=0.3), 48, 1, SEARCH_NS)
    assert result.done and not result.error
    assert result.band == 4


@pytest.mark.parametrize("change", ["missing", "unknown", "garbled", "twice"])
def test_bad_parameter_file_raises(tmp_path, model, change):
    with open(TYPICAL) as handle:
        lines = handle.read().splitlines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("r_hold")]
    elif change == "unknown":
        lines.append("icp 40e-6")
    elif change == "garbled":
        lines = [line.replace("30e3", "30k") for line in lines]
    else:
        lines.append("c2 0.45e-12")
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_params(path)

    # the model itself must refuse it too
    result = subprocess.run(["vvp", "-n", model.binary, f"+model={path}", "+mode=margin", "+n=48", "+kvco=4.7e8"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(f"{change}: {output.strip().splitlines()[0]}")
    assert result.returncode != 0 and "ERROR" in output


def test_missing_line_makes_runner_raise(model, typical):
    params = dict(typical)
    del params["hold_v"]
    with pytest.raises(loopmodel.ModelError, match="no hold_v"):
        model.phase_margin_deg(params, 48, 4.7e8)


def test_unmeasured_code_fails_when_selected(model, typical):
    vco = {key: points for key, points in typical["vco"].items() if key != (1, 4)}
    with pytest.raises(loopmodel.ModelError, match="range 1 code 4"):
        model.loop(dict(typical, vco=vco), 48, 1, 4, 0.6, 500)


def test_garbled_edge_file_raises(tmp_path):
    path = tmp_path / "garbled.edges"
    path.write_text("ref 5.0e-08\nfb 5.0e-08\nfb five\n")
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_edges(path)


def test_standing_skew_holds_start_across_r():
    # 10 mV over 30 kOhm is 333 nA, which 40 uA delivers in 417 ps of each 50 ns
    above = modelparams.standing_skew(0.61, 0.60, 40e-6, 30e3)
    below = modelparams.standing_skew(0.59, 0.60, 40e-6, 30e3)
    close = modelparams.standing_skew(0.6001, 0.60, 40e-6, 30e3)
    print(f"standing skew {above * 1e12:.1f} ps above lock, {below * 1e12:.1f} ps below, "
          f"{close * 1e12:.1f} ps at 0.1 mV")
    assert above == pytest.approx(-416.7e-12, rel=1e-3)
    assert below == pytest.approx(416.7e-12, rel=1e-3)
    assert close == pytest.approx(-100e-12)
