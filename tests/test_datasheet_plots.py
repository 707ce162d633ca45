"""Tests of the datasheet plot generator."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots as d  # noqa: E402

LOW = " ".join(str(500 + 30 * code) for code in range(16))
HIGH = " ".join(str(700 + 40 * code) for code in range(16))


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def sweep_text(points=41, stop=0.8):
    lines = [" v-sweep up_current down_current"]
    for volts in np.linspace(0.4, stop, points):
        lines.append(f" {volts:.8e} {40e-6 + 1e-6 * volts:.8e} {-(39e-6):.8e}")
    return "\n".join(lines) + "\n"


def test_vco_table_in_both_orders(tmp_path):
    first = write(tmp_path / "a.log", f"calibration at typical\n  range 0: {LOW} MHz\n  range 1: {HIGH} MHz\n")
    second = write(tmp_path / "b.log", f"  range 1: {HIGH} MHz\n  hold0.spice: 12 s\n  range 0: {LOW} MHz\n")
    for path in (first, second):
        table = d.read_vco_table(path)
        assert table[0][0] == pytest.approx(500e6)
        assert table[0][15] == pytest.approx(950e6)
        assert table[1][1] == pytest.approx(740e6)


def test_vco_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(d.RunDataError, match="range 1"):
        d.read_vco_table(write(tmp_path / "a.log", f"  range 0: {LOW} MHz\n"))
    with pytest.raises(d.RunDataError, match="15 codes"):
        d.read_vco_table(write(tmp_path / "b.log", f"  range 0: {LOW[:-4]} MHz\n  range 1: {HIGH} MHz\n"))
    with pytest.raises(d.RunDataError, match="twice"):
        d.read_vco_table(write(tmp_path / "c.log", f"  range 0: {LOW} MHz\n  range 0: {LOW} MHz\n"))
    with pytest.raises(d.RunDataError, match="cannot read"):
        d.read_vco_table(str(tmp_path / "none.log"))


def test_period_error_sign_and_factor_of_two():
    fast = np.arange(10) * 50e-9 / 1.002
    slow = np.arange(10) * 50e-9 / 0.998
    assert d.period_errors(fast, 48)[1] == pytest.approx([0.002] * 9, rel=1e-6)
    assert d.period_errors(slow, 48)[1] == pytest.approx([-0.002] * 9, rel=1e-6)
    stamps, errors = d.period_errors(np.arange(10) * 100e-9, 48)
    assert errors == pytest.approx([-0.5] * 9)
    assert stamps[0] == pytest.approx(100e-9)
    with pytest.raises(d.RunDataError):
        d.period_errors([1e-9], 48)
    with pytest.raises(d.RunDataError):
        d.period_errors([2e-9, 1e-9], 48)


def test_pump_sweep_read_and_refused(tmp_path):
    volts, up, down = d.read_pump_sweep(write(tmp_path / "ok.data", sweep_text()))
    assert volts.size == 41
    assert up[0] == pytest.approx(40.4e-6)
    assert down[0] == pytest.approx(39e-6)
    with pytest.raises(d.RunDataError, match="41 points"):
        d.read_pump_sweep(write(tmp_path / "short.data", sweep_text(points=21, stop=0.6)))
    with pytest.raises(d.RunDataError, match="does not exist"):
        d.read_pump_sweep(str(tmp_path / "none.data"))
    with pytest.raises(d.RunDataError):
        d.read_pump_sweep(write(tmp_path / "bad.data", sweep_text().replace("e-05", "x", 1)))


def test_pump_folder_prefers_the_nominal_run(tmp_path):
    os.makedirs(tmp_path / "pump" / "typical_sample_1")
    assert d.pump_folder(str(tmp_path), "typical")[1] == "sample 1"
    os.makedirs(tmp_path / "pump" / "typical")
    assert d.pump_folder(str(tmp_path), "typical")[1] == "nominal"
    with pytest.raises(d.RunDataError, match="fast_hot"):
        d.pump_folder(str(tmp_path), "fast_hot")


def test_whole_run_writes_plots_and_fails_on_a_missing_part(tmp_path):
    run = tmp_path / "build" / "signoff" / "merpace" / "spec"
    for corner in d.CORNERS:
        write(run / "calibration" / corner / "command.log", f"  range 0: {LOW} MHz\n  range 1: {HIGH} MHz\n")
        write(run / "pump" / f"{corner}_sample_1" / d.SWEEP_FILE, sweep_text())
    out = tmp_path / "doc"
    assert d.main([str(run), "--plots", "vco,pump", "--out", str(out)]) == 0
    assert (out / "datasheet_vco.png").stat().st_size > 1000
    assert (out / "datasheet_pump.png").stat().st_size > 1000
    assert d.shown_path(str(run)) == os.path.join("build", "signoff", "merpace", "spec")
    assert d.main([str(run), "--plots", "lock", "--out", str(out)]) == 1
    os.remove(run / "pump" / "slow_cold_sample_1" / d.SWEEP_FILE)
    assert d.main([str(run), "--plots", "pump", "--out", str(out)]) == 1
