"""Band-select logic bench in Icarus, around the loop model."""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/band_select.sv", "rtl/pll_model.sv", "benches/logic_tb.sv")
SUITES = (
    ("reset", "typical"),
    ("typical", "typical"),
    ("slow", "slow"),
    ("fast", "fast"),
    ("top_code", "top_code"),
    ("code_zero", "code_zero"),
    ("too_fast", "too_fast"),
    ("saturation", "saturation"),
)
TIMEOUT_S = 600
TALLY = re.compile(r"^(\d+) tests, (\d+) failed$", re.M)
VERDICT = re.compile(r"^(?:pass|FAIL) .*$", re.M)
UNKNOWNS = re.compile(r"^unknown_outputs = (\d+)$", re.M)
CHECKS = re.compile(r"^reset checks = (\d+)$", re.M)
SHOWN = re.compile(r"^  unknown output .*$", re.M)


class BenchError(Exception):
    """A suite could not be compiled or run, or printed no tally."""


def run_folder():
    """signoff's run folder, or the one given on the command line."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise BenchError("no run folder: SIGNOFF_DIR is unset and none was given")
    os.makedirs(folder, exist_ok=True)
    return os.path.abspath(folder)


def compile_bench(folder):
    binary = os.path.join(folder, "logic_tb.vvp")
    command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())
    return binary


def run_suite(binary, folder, suite, table):
    """One vvp run of a suite; returns its output after checking that it ran to its tally."""
    params = os.path.join(ROOT, "tests", "cases", f"logic_{table}.params")
    log = os.path.join(folder, f"{suite}.log")
    try:
        result = subprocess.run(["vvp", "-n", binary, f"+model={params}", f"+suite={suite}"],
                                capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"suite {suite}: no tally after {TIMEOUT_S} s") from exc
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "ERROR" in output:
        raise BenchError(f"suite {suite}: vvp exit {result.returncode} (see {log})")
    tally = TALLY.findall(output)
    if len(tally) != 1:
        raise BenchError(f"suite {suite}: no tally line (see {log})")
    tests, failed = (int(field) for field in tally[0])
    lines = [match.group(0) for match in VERDICT.finditer(output)]
    if len(lines) != tests or sum(line.startswith("FAIL") for line in lines) != failed:
        raise BenchError(f"suite {suite}: the tally does not match its pass and FAIL lines (see {log})")
    return output, lines, tests, failed


def main():
    folder = run_folder()
    print(f"band_select logic bench in {folder}", flush=True)
    binary = compile_bench(folder)

    total_tests = 0
    total_failed = 0
    unknowns = None
    for suite, table in SUITES:
        started = time.time()
        output, lines, tests, failed = run_suite(binary, folder, suite, table)
        print(f"suite {suite} on logic_{table}.params: {tests} tests, {failed} failed, {time.time() - started:.1f} s",
              flush=True)
        for line in lines + SHOWN.findall(output):
            print(line, flush=True)
        total_tests += tests
        total_failed += failed

        # the reset suite also counts unknown outputs
        if suite == "reset":
            found = UNKNOWNS.findall(output)
            checks = CHECKS.findall(output)
            if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
                raise BenchError("the reset suite printed no count of unknown outputs")
            unknowns = int(found[0])
            print(f"outputs checked at {checks[0]} instants, {unknowns} unknown bits", flush=True)

    print(f"tests = {total_tests}")
    print(f"failures = {total_failed}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
