"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import fcntl
import resource
import subprocess
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOT_POLL_S = 0.25
# benches whose runs set the CI run's length set this, and their simulations go first for a core
URGENT = False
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


class CoreSlot:
    """One of the machine's cores, held by one ngspice process while it runs.

    Every Merpace bench on the machine takes its slots from one folder of lock files, one file per
    core, so that the sweeps never oversubscribe the cores. An urgent request (the closed-loop
    benches, which set the run's length) holds a shared lock on the file 'urgent' while it waits,
    and no other request takes a slot while one waits. Urgent requests may also take a quarter as
    many slots again: a closed loop that waited for a core would end the whole run late, while one
    more process on a busy core costs little CPU time. A short request (a block characterisation of
    seconds, such as the pump's current or the filter's admittance) takes one of its own slots, a
    quarter as many as there are cores, and never waits behind the sweeps or the closed loops: in
    one CI run the margin bench, whose decks take a few seconds, waited over ten minutes for a core
    behind the closed loops and timed out. The kernel drops a dead process's locks.
    """

    def __init__(self, urgent, short=False):
        self.urgent = urgent
        self.short = short
        self.handle = None
        self.waited_s = 0.0

    @staticmethod
    def folder():
        path = os.environ.get("MERPACE_SLOTS") or os.path.join(tempfile.gettempdir(), f"merpace-slots-{os.getuid()}")
        os.makedirs(path, exist_ok=True)
        return path

    @staticmethod
    def cores():
        return len(os.sched_getaffinity(0))

    def _urgent_waiting(self, folder):
        with open(os.path.join(folder, "urgent"), "a+") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(handle, fcntl.LOCK_UN)
            return False

    def _try_slot(self, folder):
        count = self.cores()
        prefix = "core"
        if self.short:
            count, prefix = max(1, count // 4), "short"
        elif self.urgent:
            count += max(1, count // 4)
        for index in range(count):
            handle = open(os.path.join(folder, f"{prefix}{index}"), "a+")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    def __enter__(self):
        folder = self.folder()
        started = time.time()
        waiting = open(os.path.join(folder, "urgent"), "a+") if self.urgent else None
        try:
            if waiting:
                fcntl.flock(waiting, fcntl.LOCK_SH)
            while self.handle is None:
                if self.urgent or self.short or not self._urgent_waiting(folder):
                    self.handle = self._try_slot(folder)
                if self.handle is None:
                    time.sleep(SLOT_POLL_S)
        finally:
            if waiting:
                waiting.close()
        self.waited_s = time.time() - started
        return self

    def __exit__(self, *exc):
        self.handle.close()
        return False


def run_ngspice(deck, log, timeout_s, short=False):
    """Run one deck in batch mode in its folder on a core of its own; fail on any error it prints.

    Prints the deck's wall time, its CPU time and any wait for a core. timeout_s counts from the start
    of the simulation, not from the wait. short marks a block characterisation of seconds, which takes
    a slot of its own class (CoreSlot).
    """
    folder = os.path.dirname(os.path.abspath(deck))
    name = os.path.basename(deck)
    with CoreSlot(URGENT, short) as slot, open(log, "w") as handle:
        started = time.time()
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() - started > timeout_s:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise SimulationError(f"{deck}: no result after {timeout_s} s")
            time.sleep(0.1)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        output = handle.read()
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {process.returncode}, see {log}")
    found = ERROR_PATTERN.search(output)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()} (see {log})")
    wait = f", waited {slot.waited_s:.0f} s for a core" if slot.waited_s >= 1 else ""
    print(f"  {name}: {time.time() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s CPU{wait}", flush=True)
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
