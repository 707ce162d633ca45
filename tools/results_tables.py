#!/usr/bin/env python3
"""Results tables from a sign-off run."""

import argparse
import csv
import dataclasses
import json
import math
import os
import re
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_cold", "fast_hot")
CONFIGURATIONS = {"merpace": "core", "pfd": "PFD", "chargepump": "charge pump"}
NEAR_SHARE = Decimal("0.05")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
LIMIT_WORDS = re.compile(r"\((at (?:least|most) -?[\d.e+-]+(?:, at most -?[\d.e+-]+)?)\)")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RunDataError(Exception):
    """A build folder or configuration that lacks what a table needs."""


@dataclasses.dataclass(frozen=True)
class Beside:
    """A bench figure printed after a row's own value in the same cell, as text.format(value)."""

    bench: str
    name: str
    text: str
    decimals: int = 0
    signed: bool = False


@dataclasses.dataclass(frozen=True)
class Entry:
    """One table row: a [[spec]] row of config, or, with figure (BENCH.NAME) and unit, a figure that a bench prints and no row judges."""

    name: str
    label: str
    source: str
    decimals: int
    config: str = "merpace"
    figure: str = ""
    unit: str = ""
    count: str = ""
    beside: tuple = ()
    tables: tuple = ("readme", "datasheet")

    @property
    def logged(self):
        return bool(self.figure)


# Table rows, in the datasheet's order. The README takes every row in this order, and the
# datasheet sorts them into its three tables by configuration and limits file.
ENTRIES = (
    Entry("loop_typical", "frequency error at N = 48 over the last four reference periods of the acquisition run, 0.65 us after the release",
          "extracted PFD and pump", 4),
    Entry("loop_corners", "the same at every corner", "extracted PFD and pump", 4),
    Entry("acquisition", "N = 48 from 0.6 V on the searched code, to 0.1 %", "model", 3),
    Entry("lock", "N = 48 from 10 mV off the locked control voltage on the side the model finds slower (start in mV beside), to 0.1 %",
          "extracted PFD and pump", 3, beside=(Beside("lock", "start_offset_mv", "from {} mV", signed=True),)),
    Entry("static_phase_offset", "magnitude of the mean fb - ref over the last four reference periods of the locked run",
          "extracted PFD and pump", 2),
    Entry("coverage", "least margin of the locked `vctrl` inside 0.4 to 0.8 V, every ratio of both ranges", "schematic VCO", 1),
    Entry("pump_mismatch", "worst abs(Iup - Idn) / Icp over 0.4 to 0.8 V, {samples} mismatch samples", "extracted pump", 2),
    Entry("phase_margin", "least over every ratio of both ranges, at the searched code's Kvco, sampled loop (continuous-time figure beside)",
          "model", 2, beside=(Beside("calibration", "model_continuous_margin_deg", "continuous {}", 2),)),
    Entry("power", "in lock at 960 MHz, bias included", "extracted PFD and pump", 3),
    Entry("model_agreement", "model settling time against the lock row's", "model against extracted PFD and pump", 2),
    Entry("jitter", "free-running period jitter at 960 MHz, estimate from .noise", "schematic VCO", 2),
    Entry("logic_search", "band-select logic around the model with the corner's parameters, every ratio of both ranges",
          "RTL and model", 0, count="failures"),
    Entry("logic_bench", "directed tests of the band-select logic around the model", "RTL", 0, count="failures",
          beside=(Beside("logic", "tests", "of {}"),)),
    Entry("logic_reset", "unknown outputs after reset", "RTL", 0),
    Entry("logic_setup_slack", "worst of the kit's slow and fast Liberty corners, 5 % derate", "routed band-select logic", 3),
    Entry("logic_hold_slack", "worst of the same corners", "routed band-select logic", 4),
    Entry("logic_violations", "routing and DRC", "routed band-select logic", 0),
    Entry("filter_margin", "least phase margin over every ratio and Kvco/f of 0.30 and 0.60 /V, sampled loop (continuous-time figure beside)",
          "model with the corner's filter and pump", 1, beside=(Beside("margin", "continuous_margin_deg", "continuous {}", 1),)),
    Entry("acquisition_every_ratio", "slowest acquisition from the hold level on the searched code, every ratio of both ranges (ratio beside)",
          "model", 3, beside=(Beside("calibration", "model_acquisition_worst_ratio", "at N = {}"),)),
    Entry("vctrl_ripple", "peak to peak over the last four reference periods in lock", "extracted PFD and pump", 2),
    Entry("offset_settled", "movement of fb - ref over the locked run's last eight periods", "extracted PFD and pump", 2),
    Entry("offset_agreement", "locked run against the offset bench's balance at the same corner", "extracted PFD and pump", 2),
    Entry("settled_phase_error", "magnitude of the mean fb - ref over the four periods after the lock row's window",
          "extracted PFD and pump", 0,
          figure="lock.settled_phase_error_ps", unit="ps", tables=("readme",)),
    Entry("division_ratio", "ratios 32, 33, 34, 36, 40, 47 and 63 at the VCO's top speed", "schematic", 0, count="errors"),
    Entry("band_search_release", "the search releases every ratio of both ranges", "schematic VCO and RTL", 0, count="failures"),
    Entry("latched_start", "the ring starts from the common-mode latch", "schematic", 0, count="failures"),
    Entry("drift_coverage", "code searched at one temperature extreme, locked at the other", "schematic", 1),
    Entry("reference_startup", "VCO threshold reference after a 100 ns supply ramp", "schematic VCO", 0),
    Entry("static_phase_offset", "magnitude of the skew at the PFD pins at which the UP and DN charges balance", "extracted PFD and pump", 2,
          config="pfd"),
    Entry("drive_skew", "dn rise less upb fall at the pump's pins, less the buffered clocks' skew", "extracted PFD and pump", 1,
          config="pfd"),
    Entry("pump_mismatch", "worst of {samples} mismatch samples, every corner", "extracted pump", 2, config="chargepump"),
)

README_COLUMNS = ("Row", "Limit", *CORNERS, "From", "Status")
TABLES = {
    "readme": ("README.md", "Limit", lambda row: "readme" in row.entry.tables),
    "specification": ("doc/datasheet.md", "Specification's limit", lambda row: row.section == "specification"),
    "own": ("doc/datasheet.md", "Limit", lambda row: row.section == "own"),
    "drawn": ("doc/datasheet.md", "Specification's limit", lambda row: row.section == "drawn"),
}


@dataclasses.dataclass
class Row:
    """An entry with what its configuration and the run say about it."""

    entry: Entry
    bench: str
    unit: str
    minimum: float
    maximum: float
    corners: tuple
    samples: int
    stretch: bool
    own: bool
    cells: dict = dataclasses.field(default_factory=dict)
    status: str = "met"
    worst: tuple = None
    open_item: bool = False
    reason: str = ""

    @property
    def section(self):
        if self.entry.config != "merpace":
            return "drawn"
        if "datasheet" not in self.entry.tables:
            return ""
        return "own" if self.own else "specification"

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RunDataError(f"cannot read {path}: {exc}") from exc


def read_configuration(root, config):
    """Spec rows and corner names of signoff/CONFIG.toml and the files it includes, each row marked with its file."""
    path = os.path.join(root, "signoff", f"{config}.toml")
    top = load_toml(path)
    includes = top.get("include", [])
    files = [(os.path.join(root, name), True) for name in ([includes] if isinstance(includes, str) else includes)]
    specs, corners = {}, []
    for file_path, locked in [*files, (path, False)]:
        data = top if file_path == path else load_toml(file_path)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            specs[spec["name"]] = dict(spec, file=os.path.relpath(file_path, root), locked=locked)
    if tuple(corners) != CORNERS:
        raise RunDataError(f"{path}: the tables have columns {', '.join(CORNERS)}, the configuration's corners are {', '.join(corners)}")
    return specs


def limit_words(row):
    """The limit as signoff prints it in report.json."""
    bounds = (("least", row.minimum), ("most", row.maximum))
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in bounds if bar is not None)


def limit_text(row):
    if not row.limited:
        return "none"
    unit = f" {row.unit}" if row.unit else f" {row.entry.count}" if row.entry.count else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.maximum == 0 and not row.unit:
        return f"0{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return f"at least {row.minimum:g}{unit}"


def margin(row, value):
    """Distance inside the nearer bound, and that bound."""
    bounds = [(sign * (value - Decimal(repr(bar))), bar) for sign, bar in ((1, row.minimum), (-1, row.maximum)) if bar is not None]
    return min(bounds, key=lambda pair: pair[0]) if bounds else (Decimal(0), None)


def rounded(text, decimals):
    number = Decimal(text).quantize(Decimal(1).scaleb(-decimals), rounding=ROUND_HALF_UP)
    return str(abs(number) if number == 0 else number)


def number(text, figure, path):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise RunDataError(f"{path}: {figure} is {text!r}, not a number")
    return value


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as exc:
        raise RunDataError(f"cannot read {path}: {exc}") from exc


def read_values(path):
    """values.csv as {row: [(corner, where, text, unit)]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as exc:
        raise RunDataError(f"cannot read {path}: {exc}") from exc
    if not lines or lines[0] != VALUES_HEADER:
        raise RunDataError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[1]:
            raise RunDataError(f"{path}: line {line_number} is not row,where,value,unit,netlist")
        name, where, text, unit = fields[:4]
        number(text, f"{name} at {where}", path)
        values.setdefault(name, []).append((where.split()[0], where, text, unit))
    return values


def read_command_log(path, name):
    """The one value that a bench printed as `name = value` in its command.log, as text."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise RunDataError(f"{name}: cannot read {path}: {exc}") from exc
    found = []
    for line in lines:
        if re.match(rf"^{name}\s*=", line):
            match = FIGURE_LINE.match(line)
            if not match:
                raise RunDataError(f"{path}: cannot read the line {line!r} as `{name} = value`")
            found.append(match.group(2))
    if len(found) != 1:
        raise RunDataError(f"{path}: {name} is printed {len(found)} times, not once")
    number(found[0], name, path)
    return found[0]


class Run:
    """What one build folder holds, read once for each configuration."""

    def __init__(self, folder, root=ROOT):
        if os.path.isfile(os.path.join(folder, "signoff", "merpace", "report.json")):
            folder = os.path.join(folder, "signoff")
        self.folder = folder
        self.root = root
        self.reports, self.values, self.specs = {}, {}, {}

    def path(self, config, *parts):
        return os.path.join(self.folder, config, *parts)

    def report(self, config):
        if config not in self.reports:
            path = self.path(config, "report.json")
            print(f"reading {path}", flush=True)
            self.reports[config] = read_json(path)
        return self.reports[config]

    def spec_values(self, config):
        if config not in self.values:
            self.values[config] = read_values(self.path(config, "spec", "values.csv"))
        return self.values[config]

    def configuration(self, config):
        if config not in self.specs:
            self.specs[config] = read_configuration(self.root, config)
        return self.specs[config]

    def logged(self, config, bench, corner, name):
        return read_command_log(self.path(config, "spec", bench, corner, "command.log"), name)


def row_of(run, entry):
    """The entry's limit, unit and corners from its configuration."""
    if entry.logged:
        return Row(entry, entry.figure.partition(".")[0], entry.unit, None, None, CORNERS, 0, False, True)
    specs = run.configuration(entry.config)
    if entry.name not in specs:
        raise RunDataError(f"signoff/{entry.config}.toml and its limits file have no [[spec]] row {entry.name}")
    spec = specs[entry.name]
    return Row(entry, spec["figure"].rpartition(".")[0], spec.get("unit", ""), spec.get("min"), spec.get("max"),
               tuple(spec.get("corners") or CORNERS), spec.get("samples", 0), spec.get("stretch", False), not spec["locked"])


def judged(run, row):
    """Status of a spec row as report.json gives it: met, missed, not run, or a stretch row's."""
    config, name = row.entry.config, row.entry.name
    report, path = run.report(config), run.path(config, "report.json")
    spec = report.get("checks", {}).get("spec")
    if "spec" in report.get("not_run", []) or not spec or spec.get("status") == "n/a":
        return "not run", False, "the spec check was not run"
    items = {item["name"]: item for item in spec.get("items", [])}
    if name in items:
        item = items[name]
        text, pending = item.get("text", ""), "pending" in item
        check_limit(row, text, path)
        if item["status"] == "pass":
            return "met", False, text
        return ("missed" if item["status"] == "fail" and f"({limit_words(row)})" in text else "not run"), pending, text
    for note in spec.get("notes", []):
        match = re.match(rf"stretch row {re.escape(name)}, (\w+)[^:]*: (.*)", note)
        if match:
            check_limit(row, match.group(2), path)
            return {"met": "met", "missed": "missed"}.get(match.group(1), "not run"), False, match.group(2)
    if "run" in items and items["run"]["status"] != "pass":
        return "not run", False, items["run"]["text"]
    raise RunDataError(f"{path}: the spec check has no item or note for the row {name}")


def check_limit(row, text, path):
    match = LIMIT_WORDS.search(text)
    if match and match.group(1) != limit_words(row):
        raise RunDataError(f"{path}: {row.entry.name} was judged {match.group(1)}, but "
                           f"signoff/{row.entry.config}.toml now says {limit_words(row)}")


def fill(run, row):
    """Per-corner cells, worst value and status of one row."""
    entry = row.entry
    if entry.logged:
        row.status = "printed"
        bench, _, name = entry.figure.partition(".")
        texts = {corner: run.logged(entry.config, bench, corner, name) for corner in row.corners}
    else:
        row.status, row.open_item, row.reason = judged(run, row)
        if row.status == "not run":
            row.cells = {corner: "not run" for corner in row.corners}
            return row
        texts = per_corner(run, row)
        check_worst(run, row, texts)
    for corner, text in texts.items():
        cell = rounded(text, entry.decimals) + (f" {row.unit}" if row.unit else "")
        for other in entry.beside:
            value = run.logged(entry.config, other.bench, corner, other.name)
            shown = rounded(value, other.decimals)
            if other.signed and not shown.startswith("-") and Decimal(shown) != 0:
                shown = "+" + shown
            cell += " " + other.text.format(shown)
        row.cells[corner] = cell
    return row


def per_corner(run, row):
    """The row's value at each of its corners from values.csv, the worst over samples and conditions."""
    entry, path = row.entry, run.path(row.entry.config, "spec", "values.csv")
    found = run.spec_values(entry.config).get(entry.name, [])
    texts = {}
    for corner in row.corners:
        here = [(text, unit) for where_corner, _, text, unit in found if where_corner == corner]
        if not here:
            raise RunDataError(f"{path}: the figure {entry.name} at {corner} is missing")
        if any(unit != row.unit for _, unit in here):
            raise RunDataError(f"{path}: {entry.name} is in {here[0][1]!r}, signoff/{entry.config}.toml gives {row.unit!r}")
        texts[corner] = min((text for text, _ in here), key=lambda text: margin(row, Decimal(text))[0])
    if extra := sorted({corner for corner, *_ in found} - set(row.corners)):
        raise RunDataError(f"{path}: {entry.name} has values at {', '.join(extra)}, which its configuration does not judge")
    return texts


def check_worst(run, row, texts):
    """The worst corner, which must carry the value that report.json gives as the row's figure."""
    entry, path = row.entry, run.path(row.entry.config, "report.json")
    figures = run.report(entry.config).get("figures", {})
    key = next((key for key in (f"spec.{entry.name}", f"spec.{entry.name}.schematic") if key in figures), None)
    if key is None:
        raise RunDataError(f"{path}: the figure spec.{entry.name} is missing")
    corner = min(texts, key=lambda corner: margin(row, Decimal(texts[corner]))[0])
    reported = figures[key]
    if not math.isclose(reported, float(texts[corner]), rel_tol=1e-9, abs_tol=1e-12):
        raise RunDataError(f"{path}: {key} is {reported:g}, but the worst value in values.csv is {texts[corner]} at {corner}")
    row.worst = (Decimal(repr(reported)), corner)


def status_words(row):
    """The Status cell."""
    if row.status == "printed":
        return "printed"
    if row.stretch:
        return {"met": "met, gates nothing", "missed": "not met, gates nothing"}.get(row.status, "not run, gates nothing")
    words = row.status + ", open in `signoff/pending`" * row.open_item
    spare = near_limit(row)
    return f"{words}, with {spare} to spare at {row.worst[1]}" if spare else words


def near_limit(row):
    """The margin of a met row whose worst value lies within NEAR_SHARE of its limit, as text."""
    if row.status != "met" or not row.worst or not row.limited:
        return ""
    distance, bar = margin(row, row.worst[0])
    if bar == 0 or distance > NEAR_SHARE * abs(Decimal(repr(bar))):
        return ""
    return rounded(distance, row.entry.decimals) + (f" {row.unit}" if row.unit else "")


def row_title(row, table):
    tags = []
    if row.entry.config != "merpace":
        tags.append(f"{CONFIGURATIONS[row.entry.config]} configuration")
    if row.entry.logged:
        tags.append("own figure, no limit")
    elif row.own and table != "own":
        tags.append("own row")
    if row.stretch:
        tags.append("stretch, gates nothing")
    label = row.entry.label.format(samples=row.samples)
    return f"{row.entry.name}" + (f" ({', '.join(tags)})" if tags else "") + f": {label}"


def cells_of(row):
    return [row.cells.get(corner, "n/a") for corner in CORNERS]


def table_lines(rows, table, label):
    _, limit_heading, _ = TABLES[table]
    if table == "readme":
        head = README_COLUMNS
        body = [[row_title(row, table), limit_text(row), *cells_of(row), row.entry.source, status_words(row)] for row in rows]
    else:
        head = ("Row", limit_heading, *CORNERS, "Netlist", "Run")
        body = [[row_title(row, table), limit_text(row), *cells_of(row), row.entry.source, run_words(row, label)] for row in rows]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    return lines + ["| " + " | ".join(cells) + " |" for cells in body]


def run_words(row, label):
    words = f"{label}, `{row.bench}` bench"
    return words + (f" of the {CONFIGURATIONS[row.entry.config]} configuration" if row.entry.config != "merpace" else "")


def summary(rows):
    """Sentences under a datasheet table on the rows that are not simply met."""
    sentences, plain = [], True
    for row in rows:
        name = row.entry.name
        if row.status == "printed":
            continue
        if row.stretch:
            state = {"met": "is met", "missed": "is missed"}.get(row.status, "was not run")
            sentences.append(f"The stretch row {name} {state}, and it gates nothing.")
        elif row.status == "met" and (spare := near_limit(row)):
            sentences.append(f"Row {name} is met with {spare} to spare at {row.worst[1]}.")
        elif row.status != "met":
            plain = False
            opened = ", and it is open in `signoff/pending`" if row.open_item else ""
            sentences.append(f"Row {name} is {'missed' if row.status == 'missed' else 'not run'}{opened}.")
    lead = "Every row is met at every corner." if plain else "Every other row is met at every corner."
    return [lead] + sentences


def verdicts(run, rows, label):
    """The sentence that names the generator, the run and its verdicts."""
    groups = {}
    for config in dict.fromkeys(row.entry.config for row in rows):
        groups.setdefault(run.report(config).get("verdict", "not given"), []).append(config)
    parts = [f"in SIGNOFF {verdict} for {words(names)}" for verdict, names in groups.items()]
    return f"Generated by `tools/results_tables.py` (`make tables`) from the {label}, in which signoff ended {' and '.join(parts)}."


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def region(run, rows, table, label):
    """The text between one table's markers."""
    chosen = [row for row in rows if TABLES[table][2](row)]
    if not chosen:
        raise RunDataError(f"no entry belongs in the table {table}")
    lines = ["", *table_lines(chosen, table, label), ""]
    if table != "readme":
        lines += [" ".join(summary(chosen)), ""]
    elif any(len(row.corners) < len(CORNERS) for row in chosen):
        lines += ["A cell marked n/a belongs to a row that its configuration judges at fewer corners, for the reason that it gives.", ""]
    return "\n".join(lines + [verdicts(run, chosen, label), "", ""])


def begin_marker(table, label):
    return f"<!-- results table {table}: generated by tools/results_tables.py from the {label}; do not edit -->"


def end_marker(table):
    return f"<!-- end of results table {table} -->"


def rewrite(text, bodies, label, path="the document"):
    """text with the part between each table's markers replaced; every other byte is kept."""
    for table, body in bodies.items():
        begins = list(re.finditer(rf"^<!-- results table {table}: generated by tools/results_tables\.py .*-->$", text, re.M))
        ends = list(re.finditer(rf"^{re.escape(end_marker(table))}$", text, re.M))
        if len(begins) != 1 or len(ends) != 1 or ends[0].start() < begins[0].end():
            raise RunDataError(f"{path}: the markers of the results table {table} are missing, repeated or out of order")
        text = text[:begins[0].start()] + begin_marker(table, label) + "\n" + body + text[ends[0].start():]
    if strays := sorted(set(re.findall(r"^<!-- results table (\S+):", text, re.M)) - set(bodies)):
        raise RunDataError(f"{path}: markers of unknown results tables {', '.join(strays)}")
    return text


def build_rows(run, entries=ENTRIES):
    rows = []
    for entry in entries:
        print(f"  {entry.config}: {entry.name}", flush=True)
        try:
            rows.append(fill(run, row_of(run, entry)))
        except RunDataError as exc:
            raise RunDataError(f"row {entry.name} of {entry.config}: {exc}") from exc
    return rows


def write_documents(run, rows, label, root=ROOT):
    documents = {}
    for table, (document, _, belongs) in TABLES.items():
        if any(belongs(row) for row in rows):
            documents.setdefault(document, {})[table] = region(run, rows, table, label)
    for document, bodies in documents.items():
        path = os.path.join(root, document)
        with open(path, newline="") as handle:
            old = handle.read()
        new = rewrite(old, bodies, label, document)
        if new != old:
            with open(path, "w", newline="") as handle:
                handle.write(new)
        print(f"{document}: {', '.join(bodies)} {'rewritten' if new != old else 'unchanged'}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="a sign-off run's build folder (build/signoff, or a build folder that holds it)")
    parser.add_argument("--label", required=True, help='the run as the tables name it, e.g. "clean-clone CI run of 6d77282"')
    args = parser.parse_args()
    if not args.label.strip():
        parser.error("--label must name the run")
    run = Run(args.build)

    # read every row before a document is touched, so that a failed run leaves both files as they were
    try:
        rows = build_rows(run)
        write_documents(run, rows, args.label.strip())
    except RunDataError as exc:
        print(f"results_tables: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
