"""CPU time of a piece of the closed-loop core, whole and with blocks taken out, outside CI.

Takes the lock bench's pre-run deck from a run folder (by default the one that `make sim` leaves),
runs RUN_NS of it as it is and with blocks removed or swapped, one ngspice process at a time (runs
side by side share the processor's cache and disturbed each other's CPU time by up to 15 % here),
and prints each variant's CPU time, its iterations and its share of the whole. The variants are not
circuits that work: they show where a closed loop's CPU time goes. Run it on an idle machine.

    python3 tools/core_cost.py [RUN_FOLDER]
"""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build", "signoff", "merpace.sim.lock", "spec", "lock", "typical")
RUN_NS = 20
SLOW_CELLS = ("Xc1 ", "Xc2 ", "Xc3 ", "Xc4 ")
# variant: (instances left out of pll.spice, instances left out of divider.spice, drawn cells as)
VARIANTS = {
    "core": ((), (), "extracted"),
    "without the pump": (("Xcp ",), (), "extracted"),
    "without the PFD and the pump": (("Xcp ", "Xpfd "), (), "extracted"),
    "VCO and the first divider cell": (("Xcp ", "Xpfd "), SLOW_CELLS, "extracted"),
    "VCO alone": (("Xcp ", "Xpfd ", "Xdiv "), (), "extracted"),
    "PFD and pump from their schematics": ((), (), "schematic"),
    "PFD and pump without wiring capacitance": ((), (), "no wiring"),
}


def without(source, target, prefixes):
    """A copy of a netlist with the instance lines that start with any of prefixes commented out."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("\n".join("*" + line if line.startswith(prefixes) else line for line in lines) + "\n")


def drawn_cells(source, target, how):
    """The run's cell netlist with the PFD and the pump as extracted, from schematics, or without wiring caps."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    out, inside = [], None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] if fields[1] in ("pfd", "chargepump") else None
        drop = inside and (how == "schematic" or (how == "no wiring" and fields and fields[0][0] in "Cc"))
        if not drop:
            out.append(line)
        if fields and fields[0].lower() == ".ends":
            inside = None
    if how == "schematic":
        out += [f".include {os.path.join(ROOT, 'spice', name)}" for name in ("pfd.spice", "chargepump.spice")]
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")


def deck(prerun, folder, name, pll, divider, cells):
    with open(prerun) as handle:
        text = handle.read()
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    replace = {os.path.join(ROOT, "spice", "pll.spice"): pll, os.path.join(ROOT, "spice", "divider.spice"): divider}
    for path in includes:
        if path.endswith("cells.spice"):
            replace[path] = cells
    for old, new in replace.items():
        text = text.replace(f".include {old}\n", f".include {new}\n")
    last = text.rindex(".control")
    text = text[:last] + f".control\nset num_threads=1\ntran 10p {RUN_NS}n 0 10p\nrusage totiter\n.endc\n.end\n"
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    run = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
    prerun = os.path.join(run, "lock_prerun.spice")
    if not os.path.exists(prerun):
        print(f"no {prerun}: run `make sim` first")
        return 1
    folder = os.path.join(ROOT, "build", "core_cost")
    os.makedirs(folder, exist_ok=True)
    jobs = []
    for index, (label, (leave_pll, leave_div, how)) in enumerate(VARIANTS.items()):
        pll = os.path.join(folder, f"pll_{index}.spice")
        divider = os.path.join(folder, f"divider_{index}.spice")
        cells = os.path.join(folder, f"cells_{index}.spice")
        without(os.path.join(ROOT, "spice", "pll.spice"), pll, leave_pll)
        without(os.path.join(ROOT, "spice", "divider.spice"), divider, leave_div)
        drawn_cells(os.path.join(run, "cells.spice"), cells, how)
        jobs.append((label, deck(prerun, folder, f"variant_{index}", pll, divider, cells)))
    cpu, iterations = {}, {}
    started = time.time()
    for label, path in jobs:
        with open(path[:-6] + ".log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with open(path[:-6] + ".log") as log:
            found = re.search(r"^Total iterations = (\d+)", log.read(), re.M)
        if process.returncode != 0 or not found:
            print(f"{label}: ngspice failed or printed no iteration count (see {path[:-6]}.log)")
            return 1
        cpu[label] = usage.ru_utime + usage.ru_stime
        iterations[label] = int(found.group(1))
    whole = cpu["core"]
    print(f"{RUN_NS} ns of the lock pre-run deck in {run}, {time.time() - started:.0f} s of wall time")
    for label in VARIANTS:
        print(f"  {label:45s} {cpu[label]:7.1f} s CPU  {iterations[label]:6d} iterations  "
              f"{100 * cpu[label] / whole:5.1f} % of the core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
