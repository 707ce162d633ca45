"""Tests of the closed-loop bench's pre-run checkpoint: the raw reader and the node state it keeps."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import pllmeasure  # noqa: E402

# fb rises through an RC at 30 ns; the run stops on its crossing of vdd/2, as the core's pre-run does
DECK = """* checkpoint case
Vdd vdd 0 1.2
Vsrc src 0 pulse(0 1.2 30n 100p 100p 20n 50n)
R1 src mid 1k
C1 mid 0 0.1p
R2 mid fb 1k
C2 fb 0 0.1p
.control
set num_threads=1
stop when v(fb) > 0.6
tran 10p 60n 20n 10p
set filetype=binary
write case.raw
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata case.data v(fb) v(mid)
.endc
.end
"""


@pytest.fixture(scope="module")
def stopped_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("checkpoint")
    (folder / "case.spice").write_text(DECK)
    subprocess.run(["ngspice", "-b", "case.spice"], cwd=folder, capture_output=True, check=True, timeout=120)
    return folder


def test_raw_file_agrees_with_wrdata(stopped_run):
    raw = pllmeasure.read_raw(str(stopped_run / "case.raw"))
    text = pllmeasure.read_wrdata(str(stopped_run / "case.data"))
    assert raw["time"][0] == pytest.approx(20e-9, abs=1e-11)
    assert np.allclose(raw["time"], text["time"], rtol=0, atol=1e-15)
    assert np.allclose(raw["v(fb)"], text["v(fb)"], atol=1e-8)


def test_the_run_stops_on_the_first_crossing(stopped_run):
    raw = pllmeasure.read_raw(str(stopped_run / "case.raw"))
    assert raw["v(fb)"][-1] > 0.6 > raw["v(fb)"][-2]


def test_checkpoint_keeps_the_undriven_nodes_before_the_edge(stopped_run):
    driven = loop.driven_nodes(["Vdd vdd 0 1.2", "Vsrc src 0 pulse(0 1.2 30n 100p 100p 20n 50n)", "R1 src mid 1k"])
    assert driven == {"0", "vdd", "src"}
    first, resume, state = loop.checkpoint(str(stopped_run / "case.raw"), 1e-9, driven)
    raw = pllmeasure.read_raw(str(stopped_run / "case.raw"))
    assert first == pytest.approx(pllmeasure.edges(raw["time"], raw["v(fb)"], 0.6)[0])
    assert first - 1e-9 - 20e-12 < resume <= first - 1e-9
    assert set(state) == {"mid", "fb"}
    index = int(np.nonzero(raw["time"] == resume)[0][0])
    assert state["mid"] == raw["v(mid)"][index]


def test_checkpoint_fails_without_an_edge_or_stored_points(stopped_run):
    with pytest.raises(pllmeasure.MeasurementError, match="nothing stored"):
        loop.checkpoint(str(stopped_run / "case.raw"), 20e-9, {"0"})
    with pytest.raises(pllmeasure.MeasurementError):
        pllmeasure.read_raw(str(stopped_run / "case.data"))


def test_node_state_leaves_out_removed_instances_and_driven_nodes():
    data = {"time": np.array([0.0, 1e-9]), "v(vdd)": np.array([1.2, 1.2]), "v(align)": np.array([1.2, 0.0]),
            "v(xpll.vctrl)": np.array([0.5, 0.6]), "v(released)": np.array([0.0, 1.2]),
            "v(xalign.net1)": np.array([0.1, 0.2]), "v(n.xpll.xm1.nsg13_lv_nmos#gp)": np.array([0.3, 0.4]),
            "i(vdd)": np.array([1e-3, 1e-3])}
    state = loop.node_state(data, 1, {"0", "vdd", "align"}, {"released", "xalign"})
    assert state == {"xpll.vctrl": 0.6}
    assert loop.ic_lines(state) == [".ic v(xpll.vctrl)=0.6"]
