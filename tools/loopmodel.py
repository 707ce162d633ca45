#!/usr/bin/env python3
"""Runs of the loop's real-number model in Icarus or Verilator."""

import argparse
import itertools
import os
import re
import resource
import subprocess
import sys
import time
from collections import namedtuple

import numpy as np

import pllmeasure
import spicerun

SOURCES = ("rtl/band_select.sv", "rtl/pll_model_pkg.sv", "rtl/pll_model.sv", "benches/model_tb.sv")
SCALARS = ("icp_up", "icp_dn", "reset_pulse", "pulse_skew", "r", "c1", "c2", "hold_v", "r_hold", "v_start",
           "kvco_over_f", "first_charge")
RANGES = {0: range(32, 48), 1: range(45, 64)}
RESULT = re.compile(r"^result (\d+) (\d+) (\d+) (\d+) (\d+) (\S+)$", re.M)
TIMEOUT_S = 120
BUILD_TIMEOUT_S = 600
SIMULATORS = ("icarus", "verilator")
VERILATOR_OPTIONS = ("--timing", "--top-module", "model_tb")

SearchResult = namedtuple("SearchResult", "done error band vctrl_end")
OpenLoop = namedtuple("OpenLoop", "phase_margin_deg crossover_hz half_period_margin_deg continuous_margin_deg "
                                  "continuous_crossover_hz")


class ModelError(spicerun.SimulationError):
    """The model did not compile, did not run, or printed an error or too little."""


def read_params(path):
    """A parameter file as a dict; 'vco' maps (range, code) to a list of (vctrl, hertz)."""
    params = {"vco": {}}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            try:
                if fields[0] == "vco" and len(fields) == 5:
                    key = (int(fields[1]), int(fields[2]))
                    params["vco"].setdefault(key, []).append((float(fields[3]), float(fields[4])))
                elif fields[0] in SCALARS and len(fields) == 2 and fields[0] not in params:
                    params[fields[0]] = float(fields[1])
                else:
                    raise ValueError(line.strip())
            except ValueError as exc:
                raise ModelError(f"{path}:{number}: unreadable line: {exc}") from exc
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return params


def write_params(path, params):
    """Write a parameter file; keys of params that are not parameters are left out."""
    lines = [f"{name} {float(params[name])!r}" for name in SCALARS if name in params]
    for (high, code), points in sorted(params.get("vco", {}).items()):
        lines += [f"vco {high} {code} {float(volts)!r} {float(hertz)!r}" for volts, hertz in points]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_edges(path):
    """Reference and divided rising-edge times from a loop run's edge file."""
    edges = {"ref": [], "fb": []}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if len(fields) != 2 or fields[0] not in edges:
                    raise ModelError(f"{path}:{number}: unreadable edge line {line.strip()!r}")
                edges[fields[0]].append(float(fields[1]))
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: {exc}") from exc
    return np.array(edges["ref"]), np.array(edges["fb"])


def figure(output, name):
    """The value of a `name = value` line, which must be printed exactly once."""
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    if len(found) != 1:
        raise ModelError(f"{name} printed {len(found)} times")
    return found[0]


class LoopModel:
    """The model compiled into one run folder; every run writes its files there."""

    def __init__(self, folder, step_scale=1.0, simulator="icarus"):
        if simulator not in SIMULATORS:
            raise ValueError(f"simulator must be one of {', '.join(SIMULATORS)}, not {simulator!r}")
        self.folder = os.path.abspath(folder)
        self.step_scale = step_scale
        self.simulator = simulator
        self.names = itertools.count()
        os.makedirs(self.folder, exist_ok=True)
        sources = [spicerun.project_file(s) for s in SOURCES]

        # compile into the run folder
        if simulator == "icarus":
            self.binary = os.path.join(self.folder, "loopmodel.vvp")
            command = ["iverilog", "-g2012", "-Wall", "-o", self.binary] + sources
            self.command = ["vvp", "-n", self.binary]
        else:
            build = os.path.join(self.folder, "verilator")
            self.binary = os.path.join(build, "loopmodel")
            command = ["verilator", "--binary", *VERILATOR_OPTIONS, "--Mdir", build, "-o", "loopmodel"] + sources
            self.command = [self.binary]
        started = time.monotonic()
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S,
                                    cwd=self.folder)
        except subprocess.TimeoutExpired as exc:
            raise ModelError(f"{command[0]}: no model after {BUILD_TIMEOUT_S} s") from exc
        self.build_s = time.monotonic() - started
        if result.returncode != 0 or not os.path.isfile(self.binary):
            raise ModelError(f"{command[0]}: " + (result.stderr or result.stdout).strip())

    def run(self, label, params, arguments):
        """One simulation; returns its output, which is also kept in the folder."""
        name = f"{label}_{next(self.names)}"
        path = os.path.join(self.folder, name + ".params")
        write_params(path, params)
        command = self.command + [f"+model={path}", f"+step_scale={self.step_scale}"] + list(arguments)
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=self.folder)
        except subprocess.TimeoutExpired as exc:
            raise ModelError(f"{name}: no result after {TIMEOUT_S} s") from exc
        output = result.stdout + result.stderr
        with open(os.path.join(self.folder, name + ".log"), "w") as handle:
            handle.write(output)
        if result.returncode != 0 or "ERROR" in output:
            raise ModelError(f"{name}: {self.simulator} exit {result.returncode}: {output.strip()}")
        return output

    def loop(self, params, n, high, code, v_start, run_ns):
        """Closed loop on a fixed code from v_start; returns the edges, the end time and the final vctrl."""
        started = dict(params, v_start=v_start)
        name = f"loop_{high}_{n}_{code}"
        edges = os.path.join(self.folder, f"{name}.edges")
        output = self.run(name, started, ["+mode=loop", f"+n={n}", f"+range={high}", f"+band={code}",
                                          f"+run_ns={run_ns}", f"+edges={edges}"])
        ref_edges, fb_edges = read_edges(edges)
        if ref_edges.size == 0:
            raise ModelError(f"{name}: no reference edge")
        return {"ref": ref_edges, "fb": fb_edges, "end": run_ns * 1e-9,
                "vctrl_end": float(figure(output, "vctrl_end"))}

    def settle_us(self, params, n, high, code, v_start, run_ns):
        """Settling time within 0.1 %, timed from the first reference edge."""
        run = self.loop(params, n, high, code, v_start, run_ns)
        return 1e6 * pllmeasure.settle_time(run["fb"], n, run["end"], start_time=run["ref"][0])

    def search(self, params, n, high, run_ns):
        """band_select around the model from reset, with the loop it releases; returns a SearchResult."""
        output = self.run(f"search_{high}_{n}", params, ["+mode=search", f"+n={n}", f"+range={high}",
                                                         f"+run_ns={run_ns}"])
        found = RESULT.findall(output)
        if len(found) != 1:
            raise ModelError(f"search printed {len(found)} result lines")
        fields = found[0]
        if (int(fields[0]), int(fields[1])) != (high, n):
            raise ModelError(f"search result for range {fields[0]} ratio {fields[1]}, asked for {high} {n}")
        return SearchResult(bool(int(fields[2])), bool(int(fields[3])), int(fields[4]), float(fields[5]))

    def open_loop(self, params, n, kvco_hz_per_v):
        """Phase margins (degrees) and crossovers (Hz) of the sampled and the continuous-time loop."""
        output = self.run(f"margin_{n}", params, ["+mode=margin", f"+n={n}", f"+kvco={float(kvco_hz_per_v)!r}"])
        return OpenLoop(*(float(figure(output, name)) for name in OpenLoop._fields))

    def phase_margin_deg(self, params, n, kvco_hz_per_v):
        """Phase margin of the sampled loop in degrees."""
        return self.open_loop(params, n, kvco_hz_per_v).phase_margin_deg


def lock_tail_us(ref_edges, fb_edges, start, stop):
    """Time constant of the phase error's decay, fitted to ln|fb - ref| between start and stop."""
    count = min(ref_edges.size, fb_edges.size)
    ref_edges, fb_edges = ref_edges[:count], fb_edges[:count]
    inside = (ref_edges >= start) & (ref_edges <= stop)
    error = np.abs(fb_edges[inside] - ref_edges[inside])
    if inside.sum() < 5 or np.any(error == 0):
        raise pllmeasure.MeasurementError("too few edges, or a zero phase error, to fit the tail")
    slope, _ = np.polyfit(ref_edges[inside], np.log(error), 1)
    if slope >= 0:
        raise pllmeasure.MeasurementError("the phase error does not decay")
    return -1e6 / slope


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Loop model figures for one parameter file")
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--n", type=int, default=48)
    parser.add_argument("--range", type=int, default=1, dest="high")
    parser.add_argument("--sweep", action="store_true", help="also search every ratio of both ranges")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    options = parser.parse_args()
    params = read_params(options.params)
    model = LoopModel(options.folder, simulator=options.simulator)
    n, high = options.n, options.high
    print(f"loop model in {options.simulator}, built in {model.build_s:.1f} s, {options.params}, ratio {n}, "
          f"range {high}", flush=True)

    # search, then acquisition from the start voltage on the searched code
    result = model.search(params, n, high, 60000)
    print(f"  search: done {int(result.done)}, error {int(result.error)}, code {result.band}, "
          f"vctrl at the end {result.vctrl_end:.4f} V", flush=True)
    before = children_cpu_s()
    settle = model.settle_us(params, n, high, result.band, params["v_start"], 1500)
    print(f"settle_us = {settle:.4f}")
    print(f"acquisition_cpu_s = {children_cpu_s() - before:.3f}")

    # open-loop figures at the target frequency
    kvco = params["kvco_over_f"] * n * pllmeasure.REFERENCE_HZ
    loop = model.open_loop(params, n, kvco)
    print(f"phase_margin_deg = {loop.phase_margin_deg:.3f}")
    print(f"crossover_mhz = {loop.crossover_hz / 1e6:.4f}")
    print(f"continuous_margin_deg = {loop.continuous_margin_deg:.3f}")

    # phase error tail, fitted from 1 to 4 us of a long acquisition
    run = model.loop(params, n, high, result.band, params["v_start"], 5000)
    print(f"lock_tail_us = {lock_tail_us(run['ref'], run['fb'], 1e-6, 4e-6):.4f}")

    # every ratio of both ranges
    if options.sweep:
        before = children_cpu_s()
        failures = 0
        for sweep_high, ratios in RANGES.items():
            for sweep_n in ratios:
                found = model.search(params, sweep_n, sweep_high, 60000)
                inside = 0.4 <= found.vctrl_end <= 0.8
                failures += not (found.done and not found.error and inside)
                print(f"  range {sweep_high}, ratio {sweep_n}: done {int(found.done)}, error {int(found.error)}, "
                      f"code {found.band}, vctrl {found.vctrl_end:.4f} V", flush=True)
        print(f"sweep_failures = {failures}")
        print(f"sweep_cpu_s = {children_cpu_s() - before:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
