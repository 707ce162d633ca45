"""Tests of the deck helpers that the command benches share."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spicerun  # noqa: E402

NETLIST = """* two cells
.subckt pump upb dn out vdd vss
XMsw src upb vdd vdd sg13_lv_pmos w=20u l=0.13u
XMmirror casc gate src vdd sg13_lv_pmos w=8u l=1u
Xcap gate vss cap_cmim w=40u l=40u
Cw0 casc out 1.5e-16
Cw1 src 0 2e-16
.ends pump
.subckt other a b
XMx a b a a sg13_lv_nmos w=1u l=0.13u
.ends other
"""


def test_kit_path_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spicerun.SimulationError, match="PDK_ROOT"):
        spicerun.kit_path("libs.tech")
    with pytest.raises(spicerun.SimulationError):
        spicerun.osdi_lines()


def test_kit_path_under_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    assert spicerun.kit_path("libs.tech", "ngspice") == "/kits/ihp-sg13g2/libs.tech/ngspice"


def test_figures_reads_named_values_and_fails_on_a_missing_one():
    output = "running\nbalance_skew_ps = -16.02\nicp_ua = 27.1\nstate_0             =  5.1e-01\n"
    values = spicerun.figures(output, ("balance_skew_ps", "state_0"))
    assert values == {"balance_skew_ps": -16.02, "state_0": 0.51}
    with pytest.raises(spicerun.SimulationError, match="drive_skew_ps"):
        spicerun.figures(output, ("balance_skew_ps", "drive_skew_ps"))


def test_subcircuit_nodes_are_the_inner_nets_of_one_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    nodes = spicerun.subcircuit_nodes(str(path), "pump", ("upb", "dn", "out", "vdd", "vss"))
    assert nodes == ["casc", "gate", "src"]
    with pytest.raises(spicerun.SimulationError):
        spicerun.subcircuit_nodes(str(path), "missing", ())


def test_sweeps_take_the_cores_and_loops_a_quarter_more(monkeypatch, tmp_path):
    monkeypatch.setenv("MERPACE_SLOTS", str(tmp_path))
    monkeypatch.setattr(spicerun.CoreSlot, "cores", staticmethod(lambda: 2))
    monkeypatch.setattr(spicerun, "SLOT_POLL_S", 0.01)
    with spicerun.CoreSlot(False), spicerun.CoreSlot(True):
        assert spicerun.CoreSlot(False)._try_slot(str(tmp_path)) is None
        with spicerun.CoreSlot(True):
            assert spicerun.CoreSlot(True)._try_slot(str(tmp_path)) is None
    with spicerun.CoreSlot(False) as slot:
        assert slot.waited_s < 1


def test_a_short_request_does_not_wait_behind_loops_or_sweeps(monkeypatch, tmp_path):
    import threading
    monkeypatch.setenv("MERPACE_SLOTS", str(tmp_path))
    monkeypatch.setattr(spicerun.CoreSlot, "cores", staticmethod(lambda: 4))
    monkeypatch.setattr(spicerun, "SLOT_POLL_S", 0.01)
    folder = str(tmp_path)
    # every slot of the sweeps and of the loops held, and a loop waiting for more
    held = [spicerun.CoreSlot(True).__enter__() for _ in range(5)]
    assert spicerun.CoreSlot(True)._try_slot(folder) is None
    waiter = threading.Thread(target=lambda: spicerun.CoreSlot(True).__enter__().__exit__())
    waiter.start()
    try:
        with spicerun.CoreSlot(False, short=True) as slot:
            assert slot.waited_s < 0.5
            # one short slot a quarter of the cores
            assert spicerun.CoreSlot(False, short=True)._try_slot(folder) is None
    finally:
        for one in held:
            one.__exit__()
        waiter.join()


def test_an_urgent_request_goes_first(monkeypatch, tmp_path):
    import threading
    import time
    monkeypatch.setenv("MERPACE_SLOTS", str(tmp_path))
    monkeypatch.setattr(spicerun.CoreSlot, "cores", staticmethod(lambda: 1))
    monkeypatch.setattr(spicerun, "SLOT_POLL_S", 0.01)
    order = []

    def take(urgent, name):
        with spicerun.CoreSlot(urgent):
            order.append(name)
            time.sleep(0.05)

    with spicerun.CoreSlot(False):
        sweep = threading.Thread(target=take, args=(False, "sweep"))
        sweep.start()
        time.sleep(0.05)
        loop = threading.Thread(target=take, args=(True, "loop"))
        loop.start()
        time.sleep(0.05)
    sweep.join()
    loop.join()
    assert order == ["loop", "sweep"]


def test_run_ngspice_reports_cpu_time_and_fails_on_errors(tmp_path, capsys):
    deck = tmp_path / "rc.spice"
    deck.write_text("* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 5n\nprint v(b)[10]\n.endc\n.end\n")
    output = spicerun.run_ngspice(str(deck), str(tmp_path / "rc.log"), 60)
    assert "v(b)[10]" in output
    assert "s CPU" in capsys.readouterr().out
    bad = tmp_path / "bad.spice"
    bad.write_text("* bad\nV1 a 0 1\nR1 a b 1k\n.control\ntran 10p 5n\nrun nothing\nlet x = nonsense(\n.endc\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run_ngspice(str(bad), str(tmp_path / "bad.log"), 60)
