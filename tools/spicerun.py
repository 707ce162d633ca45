"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import resource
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


def kit_path(*parts):
    """A path in the IHP SG13G2 kit under $PDK_ROOT; fail when the variable is unset."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is unset: it must point at the folder that holds ihp-sg13g2")
    return os.path.join(root, "ihp-sg13g2", *parts)


def osdi_lines():
    """pre_osdi lines for the kit's compiled models."""
    base = kit_path("libs.tech", "ngspice", "osdi")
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


def write_bench_deck(path, env, relative):
    """One of the project's plain decks, with this corner's models and cells in place of signoff's."""
    with open(project_file(relative)) as handle:
        lines = handle.read().splitlines()
    body = [line.replace("$ROOT", ROOT) for line in lines[1:] if line.strip().lower() != ".end"]
    text = [f"* {lines[0].lstrip('* ')}", ".control", osdi_lines(), ".endc", f".include {env['header']}",
            f".include {env['netlist']}"] + body + [".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def figures(output, names):
    """Values of 'name = value' lines; fail on any missing."""
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            values[fields[0]] = float(fields[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("not printed: " + ", ".join(missing))
    return values


def subcircuit_nodes(netlist, name, ports):
    """Inner nodes of one subcircuit in a netlist: every net of its devices that is not a port."""
    nodes, inside = set(), False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = fields[1] == name
                continue
            if not inside:
                continue
            if fields[0].lower() == ".ends":
                break
            if fields[0][0] in "Xx":
                terminals = [field for field in fields[1:] if "=" not in field][:-1]
            elif fields[0][0] in "CcRr":
                terminals = fields[1:3]
            else:
                continue
            nodes.update(terminals)
    if not nodes:
        raise SimulationError(f"subcircuit {name} not found in {netlist}")
    return sorted(nodes - set(ports) - {"0", "gnd"})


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


def print_cpu_time():
    """Print the CPU seconds of this bench and every simulation it ran, for the run time records."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {total:.0f}")
