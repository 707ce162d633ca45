"""Band-select logic through the kit's OpenROAD flow: routed, then timed and checked on the final layout."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CHECKS = os.path.join(ROOT, "flow", "final_checks.tcl")
DESIGN = os.path.join("ihp-sg13g2", "band_select", "base")
CORNERS = ("slow", "fast")
CORES = 2
# Time-outs in minutes; their sum stays under the bench's minutes in signoff/merpace.toml
FLOW_MINUTES = 15
DECK_MINUTES = 8
CHECK_MINUTES = 4
# The kit's KLayout deck with every rule but the global density ones. Density is the chip's: its fill
# sets it over the whole die, and a block a tenth of a millimetre wide can't be judged alone.
DECK = os.path.join("platforms", "ihp-sg13g2", "drc", "sg13g2_maximal.lydrc")


class FlowError(Exception):
    """A tool failed or timed out, or a report is missing or could not be read."""


def run(argv, log, minutes, env=None):
    """Run a tool with its output in log, and stop it with all its children after the time-out."""
    with open(log, "w") as stream:
        process = subprocess.Popen(argv, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{os.path.basename(argv[0])} had not finished after {minutes} minutes; see {log}")
    if code != 0:
        raise FlowError(f"{os.path.basename(argv[0])} exited with {code}; see {log}")
    with open(log) as stream:
        return stream.read()


def required(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    return path


def routing_violations(reports, logs):
    """Violations left by the detailed router: its metric and its report must agree."""
    with open(required(os.path.join(logs, "5_2_route.json"))) as stream:
        metrics = json.load(stream)
    if not isinstance(metrics.get("detailedroute__route__drc_errors"), int):
        raise FlowError("the detailed router's metrics have no final violation count")
    with open(required(os.path.join(reports, "5_route_drc.rpt"))) as stream:
        listed = len(re.findall(r"(?m)^\s*violation type:", stream.read()))
    if listed != metrics["detailedroute__route__drc_errors"]:
        raise FlowError(f"the router counts {metrics['detailedroute__route__drc_errors']} violations but lists {listed}")
    return listed


def deck_violations(flow_home, gds, work):
    """Markers of the kit's KLayout deck in the final GDS; the report and the log must agree."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FlowError("klayout is not on the PATH")
    report = os.path.join(work, "drc.lyrdb")
    text = run([klayout, "-b", "-zz", "-rd", f"in_gds={required(gds)}", "-rd", f"report_file={report}",
                "-rd", "densityRules=false", "-rd", f"threads={CORES}", "-r", required(os.path.join(flow_home, DECK))],
               os.path.join(work, "drc.log"), DECK_MINUTES)
    said = re.findall(r"(?m)^Number of DRC errors: (\d+)\s*$", text)
    items = ElementTree.parse(required(report)).getroot().find("items")
    if len(said) != 1 or items is None:
        raise FlowError(f"the DRC deck's count or items could not be read; see {work}")
    if int(said[0]) != len(items):
        raise FlowError(f"the DRC deck counts {said[0]} errors but its report holds {len(items)}")
    return len(items)


def final_checks(make, work, env):
    """Slacks at each corner and the layout's other counts, from flow/final_checks.tcl."""
    text = run(make + ["run", f"RUN_SCRIPT={CHECKS}"], os.path.join(work, "checks.log"), CHECK_MINUTES, env)
    found = {}
    for name, value in re.findall(r"(?m)^result (\w+) (\S+)$", text):
        if name in found:
            raise FlowError(f"final checks printed {name} twice")
        found[name] = float(value)
    names = [f"{kind}_{corner}" for corner in CORNERS for kind in ("setup", "hold")]
    names += ["electrical", "antenna", "placement", "unrouted", "end"]
    if sorted(found) != sorted(names):
        raise FlowError(f"final checks printed {sorted(found)}, not {sorted(names)}")
    for name in names[:4]:
        if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise FlowError(f"{name} is {found[name]}: no path was timed")
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME")
    folder = os.environ.get("SIGNOFF_DIR")
    if not flow_home or not folder:
        raise FlowError("FLOW_HOME and SIGNOFF_DIR must be set (signoff sets the latter)")
    work = os.path.join(folder, "flow")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    env = dict(os.environ, NUM_CORES=str(CORES))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    print(f"flow: band_select through the kit's OpenROAD flow in {work}", flush=True)

    run(make + ["finish"], os.path.join(work, "flow.log"), FLOW_MINUTES, env)
    results, reports, logs = (os.path.join(work, part, DESIGN) for part in ("results", "reports", "logs"))
    counts = {"routing": routing_violations(reports, logs)}
    counts["deck"] = deck_violations(flow_home, os.path.join(results, "6_final.gds"), work)
    found = final_checks(make, work, env)
    for name in ("electrical", "antenna", "placement", "unrouted"):
        counts[name] = int(found[name])

    for corner in CORNERS:
        print(f"  {corner}: setup {found['setup_' + corner]:.4f} ns, hold {found['hold_' + corner]:.4f} ns")
    print("  violations: " + ", ".join(f"{count} {name}" for name, count in counts.items()))
    print(f"setup_slack_ns = {min(found['setup_' + corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(found['hold_' + corner] for corner in CORNERS):.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
