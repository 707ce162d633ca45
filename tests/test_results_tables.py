"""Tests of the results table generator."""

import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_tables as r  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "results")
LABEL = "clean-clone CI run of 6d77282"

# rows of the 6d77282 extract in tests/fixtures/results
CHOSEN = {("merpace", name) for name in ("loop_typical", "loop_corners", "pump_mismatch", "power", "model_agreement",
                                         "jitter", "logic_bench", "offset_agreement", "settled_phase_error")}
CHOSEN |= {("pfd", "static_phase_offset"), ("pfd", "drive_skew")}
ENTRIES = [entry for entry in r.ENTRIES if (entry.config, entry.name) in CHOSEN]


def copy_run(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(FIXTURE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def rows_of(folder):
    return {(row.entry.config, row.entry.name): row for row in r.build_rows(r.Run(str(folder)), ENTRIES)}


def test_fixture_covers_every_chosen_entry():
    assert len(ENTRIES) == len(CHOSEN)


def test_readme_table_holds_the_run_figures():
    run = r.Run(FIXTURE)
    text = r.region(run, r.build_rows(run, ENTRIES), "readme", LABEL)
    print(text)
    lines = {line.split(":")[0]: line for line in text.splitlines() if line.startswith("| ")}
    assert "| at most 0.1 % | 0.0421 % | 0.0373 % | 0.0855 % | extracted PFD and pump | met |" in lines["| loop_corners"]
    assert "| 0.0421 % | n/a | n/a |" in lines["| loop_typical"]
    assert "| at most 8 % | 2.70 % | 4.53 % | 3.04 % |" in lines["| pump_mismatch"]
    assert "20 mismatch samples" in lines["| pump_mismatch"]
    assert "| 0.908 mW | n/a | n/a |" in lines["| power"]
    assert lines["| model_agreement"].endswith("| met, with 0.47 % to spare at slow_cold |")
    assert lines["| jitter (stretch, gates nothing)"].endswith("| 2.22 ps | 2.37 ps | 1.98 ps | schematic VCO | not met, gates nothing |")
    assert "| 0 failures | 0 of 23 | n/a | n/a | RTL | met |" in lines["| logic_bench"]
    assert "| none | 373 ps | 628 ps | 250 ps | extracted PFD and pump | printed |" in lines["| settled_phase_error (own figure, no limit)"]
    assert "| -5 to 5 ps | -1.4 ps | -3.1 ps | 0.9 ps |" in lines["| drive_skew (PFD configuration, own row)"]
    assert "| at most 40 ps | 14.98 ps | 16.02 ps | 12.90 ps |" in lines["| static_phase_offset (PFD configuration)"]
    assert f"from the {LABEL}, in which signoff ended in SIGNOFF PASS for merpace and pfd." in text


def test_datasheet_tables_name_the_run_and_the_misses():
    run = r.Run(FIXTURE)
    rows = r.build_rows(run, ENTRIES)
    specification = r.region(run, rows, "specification", LABEL)
    assert f"| {LABEL}, `acquire` bench |" in specification
    assert "The stretch row jitter is missed, and it gates nothing." in specification
    assert "settled_phase_error" not in specification
    drawn = r.region(run, rows, "drawn", LABEL)
    assert f"| {LABEL}, `offset` bench of the PFD configuration |" in drawn
    assert "Every row is met at every corner." in drawn


@pytest.mark.parametrize("old, new, words", [
    ("loop_corners,slow_cold,0.0373,%,schematic\n", "", ["loop_corners at slow_cold is missing", "values.csv"]),
    ('  "spec.power": 0.9076,\n', "", ["spec.power is missing", "report.json"]),
])
def test_missing_figure_fails(tmp_path, old, new, words):
    folder = copy_run(tmp_path)
    name = "values.csv" if "values.csv" in words else "report.json"
    path = folder / "merpace" / ("spec/values.csv" if name == "values.csv" else "report.json")
    edit(path, old, new)
    with pytest.raises(r.RunDataError) as caught:
        rows_of(folder)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_missing_or_garbled_command_log_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "merpace" / "spec" / "lock" / "fast_hot" / "command.log"
    edit(log, "settled_phase_error_ps = 250.2\n", "")
    with pytest.raises(r.RunDataError, match=r"fast_hot/command.log: settled_phase_error_ps is printed 0 times"):
        rows_of(folder)
    log.write_text(log.read_text() + "settled_phase_error_ps = 250.2 ps\n")
    with pytest.raises(r.RunDataError, match="cannot read the line"):
        rows_of(folder)
    edit(log, "settled_phase_error_ps = 250.2 ps\n", "settled_phase_error_ps = nan\n")
    with pytest.raises(r.RunDataError, match="not a number"):
        rows_of(folder)
    os.remove(folder / "merpace" / "spec" / "logic" / "typical" / "command.log")
    edit(log, "settled_phase_error_ps = nan\n", "settled_phase_error_ps = 250.2\n")
    with pytest.raises(r.RunDataError, match="tests: cannot read .*logic/typical/command.log"):
        rows_of(folder)


def test_worst_must_match_the_report(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "merpace" / "spec" / "values.csv", "jitter,slow_cold,2.36719", "jitter,slow_cold,2.3")
    with pytest.raises(r.RunDataError, match="spec.jitter is 2.36719, but the worst value in values.csv is 2.3"):
        rows_of(folder)


def test_limit_other_than_the_run_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "merpace" / "report.json", "(at most 20)", "(at most 25)")
    with pytest.raises(r.RunDataError, match="model_agreement was judged at most 25, but signoff/merpace.toml now says at most 20"):
        rows_of(folder)


def test_missed_open_and_not_run_rows_say_so(tmp_path):
    folder = copy_run(tmp_path)
    path = folder / "merpace" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "offset_agreement":
            item.update(status="fail", pending="the offset bench is being redrawn")
        if item["name"] == "power":
            item.update(status="error", text="lock.spice failed: timestep too small")
    del report["figures"]["spec.power"]
    path.write_text(json.dumps(report))
    edit(folder / "merpace" / "spec" / "values.csv", "power,typical,0.9076,mW,schematic\n", "")
    rows = rows_of(folder)
    assert r.status_words(rows["merpace", "offset_agreement"]) == "missed, open in `signoff/pending`"
    assert r.status_words(rows["merpace", "power"]) == "not run"
    assert r.cells_of(rows["merpace", "power"]) == ["not run", "n/a", "n/a"]
    text = r.region(r.Run(str(folder)), list(rows.values()), "own", LABEL)
    assert "Every other row is met at every corner. Row offset_agreement is missed, and it is open in `signoff/pending`." in text


def test_rewrite_keeps_every_byte_outside_the_markers(tmp_path):
    run = r.Run(FIXTURE)
    rows = r.build_rows(run, ENTRIES)
    for document in ("README.md", "doc/datasheet.md"):
        os.makedirs(tmp_path / os.path.dirname(document), exist_ok=True)
        shutil.copy(os.path.join(ROOT, document), tmp_path / document)
    r.write_documents(run, rows, "test run", root=str(tmp_path))
    for document in ("README.md", "doc/datasheet.md"):
        old = open(os.path.join(ROOT, document), newline="").read()
        new = open(tmp_path / document, newline="").read()
        assert new != old
        assert outside(new) == outside(old)
        assert "from the test run" in new
        print(f"{document}: {len(outside(old))} characters outside the markers kept")


def outside(text):
    """The document with each generated part cut out, markers included."""
    parts, rest = [], text
    while "<!-- results table " in rest:
        before, _, after = rest.partition("<!-- results table ")
        table = after.split(":", 1)[0]
        parts.append(before + table)
        rest = after.split(r.end_marker(table), 1)[1]
    return "".join(parts) + rest


def test_rewrite_refuses_broken_markers():
    begin, end = r.begin_marker("own", "a run"), r.end_marker("own")
    text = f"intro\n{begin}\nold\n{end}\noutro\n"
    assert r.rewrite(text, {"own": "\nnew\n"}, "b run") == f"intro\n{r.begin_marker('own', 'b run')}\n\nnew\n{end}\noutro\n"
    with pytest.raises(r.RunDataError, match="missing, repeated or out of order"):
        r.rewrite(text + end + "\n", {"own": "new\n"}, "b run")
    with pytest.raises(r.RunDataError, match="missing, repeated or out of order"):
        r.rewrite("intro\n", {"own": "new\n"}, "b run")
    with pytest.raises(r.RunDataError, match="unknown results tables drawn"):
        r.rewrite(text + r.begin_marker("drawn", "a run") + "\n" + r.end_marker("drawn") + "\n", {"own": "new\n"}, "b run")
