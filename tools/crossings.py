"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/blocks.toml"
DEVICE_CROSSINGS = ["ss_low_cold", "ff_low_hot", "ss_passives_bcs", "ff_passives_wcs"]
RESISTOR_CROSSINGS = ["rsil_bcs_cold", "rsil_wcs_hot"]
PLAN = {
    "pump": DEVICE_CROSSINGS,
    "pfd": DEVICE_CROSSINGS,
    "divider": DEVICE_CROSSINGS,
    "vco": DEVICE_CROSSINGS,
    "lock": RESISTOR_CROSSINGS,
}
RESULT = re.compile(r"^(\w+) (\w+): (.*)$", re.M)


def run_one(job):
    """Run one bench at one crossing in its own folder."""
    bench, corner = job
    print(f"running {bench} at {corner}", flush=True)
    folder = os.path.join(ROOT, "build", "crossings", f"{bench}_{corner}")
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder], cwd=ROOT,
                            capture_output=True, text=True)
    log = folder + ".log"
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = [m for m in RESULT.finditer(result.stdout) if m.group(1) == bench and m.group(2) == corner]
    if result.returncode != 0 or not found:
        row = (bench, corner, f"failed, see {os.path.relpath(log, ROOT)}")
    else:
        row = (bench, corner, found[-1].group(3))
    print(f"  {bench} at {corner}: {row[2]}", flush=True)
    return row


def main():
    os.makedirs(os.path.join(ROOT, "build", "crossings"), exist_ok=True)
    benches = sys.argv[1:] or list(PLAN)
    jobs = [(bench, corner) for bench in benches for corner in PLAN[bench]]
    cores = len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=min(len(jobs), cores)) as pool:
        results = list(pool.map(run_one, jobs))
    table = ["| Bench | Crossing | Figures |", "|---|---|---|"]
    table += [f"| {bench} | {corner} | {figures} |" for bench, corner, figures in results]
    path = os.path.join(ROOT, "build", "crossings", "crossings.md")
    with open(path, "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    failed = [row for row in results if row[2].startswith("failed")]
    print(f"{len(results) - len(failed)} ran, {len(failed)} failed; table in {os.path.relpath(path, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
