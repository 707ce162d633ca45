"""Tests of the loop model in Verilator against the same model in Icarus."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loopmodel  # noqa: E402
import pllmeasure  # noqa: E402
import spicerun  # noqa: E402

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.params")
SEARCH_NS = 60000
LOOP_NS = 1500

# Both simulators round every delay to the same 1 fs and write identical edge times (gap measured 0),
# so a settling time that differs beyond floating-point rounding is a fault.
SETTLE_REL = 1e-9
EDGE_S = 1e-15


@pytest.fixture(scope="module")
def typical():
    return loopmodel.read_params(TYPICAL)


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return loopmodel.LoopModel(tmp_path_factory.mktemp("icarus"))


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    model = loopmodel.LoopModel(tmp_path_factory.mktemp("verilator"), simulator="verilator")
    print(f"Verilator build of the model and its bench: {model.build_s:.1f} s")
    return model


def test_sources_lint_clean():
    sources = [spicerun.project_file(name) for name in loopmodel.SOURCES]

    # Icarus, compile only
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", os.devnull] + sources,
                            capture_output=True, text=True, timeout=120)
    messages = (result.stdout + result.stderr).strip()
    print(f"iverilog -g2012 -Wall: exit {result.returncode}, {len(messages.splitlines())} lines of warnings")
    assert result.returncode == 0 and not messages, messages

    # Verilator, every lint warning on, for the bench and for the model alone
    for label, command in (("bench", [*loopmodel.VERILATOR_OPTIONS] + sources),
                           ("model", [spicerun.project_file("rtl/pll_model.sv")])):
        result = subprocess.run(["verilator", "--lint-only", "-Wall", "--quiet"] + command,
                                capture_output=True, text=True, timeout=120)
        messages = (result.stdout + result.stderr).strip()
        print(f"verilator --lint-only -Wall, {label}: exit {result.returncode}, "
              f"{len(messages.splitlines())} lines of warnings")
        assert result.returncode == 0 and not messages, messages


# At N = 35 on range 0 an fb edge falls on a reference edge during the search, which is where a
# Verilator wait built on fork...join_any once lost that reference edge.
@pytest.mark.parametrize("high, n", [(1, 48), (0, 35)])
def test_search_matches_icarus(icarus, verilator, typical, high, n):
    print(f"search at N = {n}, range {high}: comparing the searched code, done, error and the final vctrl")
    expected = icarus.search(typical, n, high, SEARCH_NS)
    found = verilator.search(typical, n, high, SEARCH_NS)
    print(f"  Icarus:    {expected}")
    print(f"  Verilator: {found}")
    assert found.done and not found.error
    assert (found.done, found.error, found.band) == (expected.done, expected.error, expected.band)
    assert found.vctrl_end == pytest.approx(expected.vctrl_end, abs=1e-6)


def test_loop_matches_icarus(icarus, verilator, typical):
    code = icarus.search(typical, 48, 1, SEARCH_NS).band
    print(f"acquisition on code {code} from 0.6 V: comparing the settling time and every divided edge")
    expected = icarus.loop(typical, 48, 1, code, 0.6, LOOP_NS)
    found = verilator.loop(typical, 48, 1, code, 0.6, LOOP_NS)
    assert found["fb"].size == expected["fb"].size and found["ref"].size == expected["ref"].size
    worst = max(np.max(np.abs(found["fb"] - expected["fb"])), np.max(np.abs(found["ref"] - expected["ref"])))

    # settling time within 0.1 %, from the first reference edge
    settle = {}
    for name, run in (("Icarus", expected), ("Verilator", found)):
        settle[name] = 1e6 * pllmeasure.settle_time(run["fb"], 48, run["end"], start_time=run["ref"][0])
    gap = abs(settle["Verilator"] - settle["Icarus"]) / settle["Icarus"]
    print(f"  settling {settle['Icarus']:.6f} us in Icarus, {settle['Verilator']:.6f} us in Verilator, "
          f"relative gap {gap:.2e}")
    print(f"  {found['fb'].size} divided edges, worst difference {worst * 1e15:.3f} fs")
    print(f"  vctrl at the end {expected['vctrl_end']:.6f} V and {found['vctrl_end']:.6f} V")
    assert 0.0 < settle["Icarus"] < LOOP_NS * 1e-3
    assert gap <= SETTLE_REL
    assert worst <= EDGE_S
    assert found["vctrl_end"] == pytest.approx(expected["vctrl_end"], abs=1e-6)


def test_margins_match_icarus(icarus, verilator, typical):
    kvco = typical["kvco_over_f"] * 960e6
    expected = icarus.open_loop(typical, 48, kvco)
    found = verilator.open_loop(typical, 48, kvco)
    print(f"margins at N = 48: sampled {expected.phase_margin_deg:.4f} and {found.phase_margin_deg:.4f} deg, "
          f"continuous {expected.continuous_margin_deg:.4f} and {found.continuous_margin_deg:.4f} deg")
    for name in loopmodel.OpenLoop._fields:
        assert getattr(found, name) == pytest.approx(getattr(expected, name), rel=1e-6), name


@pytest.mark.parametrize("change, old, new", [
    ("garbled", "r 30e3", "r 30k"),
    ("bare exponent", "r 30e3", "r 30e"),
    ("lone sign", "pulse_skew 0", "pulse_skew -"),
    ("two points", "hold_v 0.6", "hold_v 0.6.1"),
    ("missing value", "v_start 0.6", "v_start"),
    ("extra word", "v_start 0.6", "v_start 0.6 0.7"),
    ("short VCO line", "vco 1 4 0.6 953e6", "vco 1 4 0.6"),
    ("wide code", "vco 1 4 0.6 953e6", "vco 1 16 0.6 953e6"),
])
def test_both_refuse_bad_line(tmp_path, icarus, verilator, change, old, new):
    with open(TYPICAL) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "bad.params"
    path.write_text(text.replace(old, new, 1))

    # each simulator on its own
    for model in (icarus, verilator):
        result = subprocess.run(model.command + [f"+model={path}", "+mode=margin", "+n=48", "+kvco=4.7e8"],
                                capture_output=True, text=True, timeout=60)
        output = result.stdout + result.stderr
        first = next((line for line in output.splitlines() if "ERROR" in line), "no ERROR line")
        print(f"{change} ({new!r}), {model.simulator}: exit {result.returncode}, {first.strip()}")
        assert result.returncode != 0 and "ERROR" in output


def test_both_read_the_same_numbers(tmp_path, icarus, verilator):
    # Write the file with other spellings of the same values, tabs and Windows line ends.
    with open(TYPICAL) as handle:
        text = handle.read()
    text = text.replace("icp_up 40e-6", "icp_up\t+4.0E-05  # pump").replace("c1 36e-12", "c1 .36e-10")
    path = tmp_path / "spelled.params"
    path.write_bytes(text.replace("\n", "\r\n").encode())
    print("margin from the typical file and from a respelled copy: comparing margin and crossover")
    figures = {}
    for model in (icarus, verilator):
        for name, source in (("typical", TYPICAL), ("respelled", path)):
            result = subprocess.run(model.command + [f"+model={source}", "+mode=margin", "+n=48", "+kvco=4.704e8"],
                                    capture_output=True, text=True, timeout=60)
            output = result.stdout + result.stderr
            assert result.returncode == 0 and "ERROR" not in output, output
            figures[(model.simulator, name)] = (loopmodel.figure(output, "phase_margin_deg"),
                                                loopmodel.figure(output, "crossover_hz"))
            print(f"  {model.simulator}, {name}: {figures[(model.simulator, name)]}")
    assert len(set(figures.values())) == 1
