"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_PATTERN = re.compile(
    r"^(Error|ERROR|.*[Ee]rror:|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*singular matrix)", re.M)


class SimulationError(Exception):
    """ngspice or Icarus failed, or printed an error."""


def corner():
    """The corner that signoff set for this run."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }


def osdi_lines():
    """pre_osdi lines for the kit's compiled models."""
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    paths = [os.path.join(base, name) for name in OSDI]
    for path in paths:
        if not os.path.exists(path):
            raise SimulationError(f"kit model {path} not found")
    return "\n".join(f"pre_osdi {path}" for path in paths)


def project_file(relative):
    return os.path.join(ROOT, relative)


def write_deck(path, title, env, body, control, includes=(), temp=None):
    """Write a deck: models and cells from signoff, the project's upper levels, a circuit and a control block."""
    lines = [f"* {title}", ".control", osdi_lines(), ".endc", f".include {env['header']}",
             f".include {env['netlist']}"]
    lines += [f".include {project_file(name)}" for name in includes]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [body, ".control", "set num_threads=1", control, ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_ngspice(deck, log, timeout_s, niceness=0):
    """Run one deck in batch mode in its folder; fail on any error it prints."""
    folder = os.path.dirname(os.path.abspath(deck))
    started = time.time()
    command = ["ngspice", "-b", os.path.basename(deck)]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: no result after {timeout_s} s") from exc
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    found = ERROR_PATTERN.search(output)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()} (see {log})")
    print(f"  {os.path.basename(deck)}: {time.time() - started:.0f} s", flush=True)
    return output


def run_icarus(sources, arguments, workdir, timeout_s=300):
    """Compile and run a SystemVerilog bench in Icarus; return its output."""
    binary = os.path.join(workdir, "search.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary] + [project_file(s) for s in sources],
                                 capture_output=True, text=True, timeout=timeout_s)
    if compile_run.returncode != 0:
        raise SimulationError("iverilog: " + compile_run.stderr.strip())
    result = subprocess.run(["vvp", "-n", binary] + list(arguments), capture_output=True, text=True,
                            timeout=timeout_s, cwd=workdir)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise SimulationError("vvp: " + (result.stdout + result.stderr).strip())
    return result.stdout
