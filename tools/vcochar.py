"""VCO tuning runs on transistors: the VCO with its divider load, buffer and bias, at chosen codes and voltages."""

import os

import numpy as np

import pllmeasure
import spicerun

RUN_NS = 36.0
MEASURE_FROM_NS = 16.0

# Table sweeps measure from 8 to 22 ns, within 70 ppm (0.15 mV of tuning) of the 16 to 36 ns
# window at every code of both ranges at typical. The lock's tuned voltage keeps the longer window, because its start
# must sit within a fraction of a millivolt of the locked state.
SWEEP = (22.0, 8.0)
RING_KICK = ".ic v(xvco.a1)=0 v(xvco.b1)={vdd}"

# common-mode latch: both nodes of a pair equal, pairs alternating, which only the keepers and skew devices can break
RING_LATCHED = (".ic v(xvco.a1)=0 v(xvco.b1)=0 v(xvco.a2)={vdd} v(xvco.b2)={vdd} v(xvco.a3)=0 v(xvco.b3)=0 "
                "v(xvco.a4)={vdd} v(xvco.b4)={vdd} v(xvco.vr)={vdd}")


# first divider cell, its align retiming inverter and the output buffer: the VCO's own load in the core
FIRST_CELL = [
    "Xc0 out 0 0 aligns f1 mod0 vdd 0 divcell",
    "XMin finb out 0 0 sg13_lv_nmos w=0.3u l=0.13u",
    "XMip finb out vdd vdd sg13_lv_pmos w=0.6u l=0.13u",
    "Cwf1 f1 0 8f",
    "Cwfinb finb 0 2f",
    "Cwmod0 mod0 0 5f",
]


def circuit(vdd, ratio=16, start=RING_KICK, divider=False):
    """The VCO loaded as in the core, by the whole divider or by its first cell, and the buffer into 50 fF."""
    bits = [(ratio >> k) & 1 for k in range(5)]
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Vctl ctl 0 0.6",
        "Rctl ctl vctrl 1k",
        "Vb0 band0 0 0", "Vb1 band1 0 0", "Vb2 band2 0 0", "Vb3 band3 0 0",
        "Vrange range 0 0",
        "Vhold hold 0 0",
        "Xvco vctrl band0 band1 band2 band3 range hold out vdd 0 vco",
        "Xbuf out clk vdd 0 clkbuf",
        "Cclk clk 0 50f",
        "Cwout out 0 6f",
    ]
    if divider:
        lines += ["Xdiv out r0 r1 r2 r3 r4 align fb vdd 0 divider",
                  f"Valign align 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)",
                  "Cwfb fb 0 10f",
                  "Cpfd fb 0 3f"]
        lines += [f"Vr{k} r{k} 0 {vdd * bit}" for k, bit in enumerate(bits)]
    else:
        lines += FIRST_CELL + [f"Valign aligns 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)"]
    lines.append(start.format(vdd=vdd))
    return "\n".join(lines)


def control(points, vdd, prefix, run_ns=RUN_NS, saves="out", uic=False):
    """One transient a point, each writing its waveform."""
    lines = [f"save {saves}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, point in enumerate(points):
        code, high = point["code"], point["range"]
        for bit in range(4):
            lines.append(f"alter vb{bit} dc={vdd * ((code >> bit) & 1)}")
        lines.append(f"alter vrange dc={vdd * high}")
        if point.get("vctrl") is None:
            lines += [f"alter vhold dc={vdd}", "alter rctl resistance=1e12"]
        else:
            lines += ["alter vhold dc=0", "alter rctl resistance=1k", f"alter vctl dc={point['vctrl']}"]
        if point.get("temp") is not None:
            lines.append(f"option temp={point['temp']}")
        lines += [f"tran 10p {run_ns}n 0 10p" + (" uic" if uic else ""),
                  f"wrdata {prefix}_{index}.data " + " ".join(f"v({node})" for node in saves.split()),
                  "destroy all"]
    return "\n".join(lines)


def frequencies(env, points, prefix, ratio=16, timeout_s=3600, start=RING_KICK, uic=False, divider=False,
                window=(RUN_NS, MEASURE_FROM_NS)):
    """Frequency of `out` in Hz at each point, from its edges between window[1] and window[0] ns."""
    work = env["dir"]
    run_ns, measure_from_ns = window
    deck = os.path.join(work, f"{prefix}.spice")
    spicerun.write_deck(deck, f"VCO tuning {prefix}", env, circuit(env["vdd"], ratio, start, divider),
                        control(points, env["vdd"], prefix, run_ns=run_ns, uic=uic),
                        includes=("spice/divider.spice", "benches/ibias_feed.spice"))
    spicerun.run_ngspice(deck, os.path.join(work, f"{prefix}.log"), timeout_s)
    result = []
    for index, point in enumerate(points):
        data = pllmeasure.read_wrdata(os.path.join(work, f"{prefix}_{index}.data"))
        rising = pllmeasure.edges(data["time"], data["v(out)"], env["vdd"] / 2)
        rising = rising[rising > measure_from_ns * 1e-9]
        if rising.size < 5:
            raise pllmeasure.MeasurementError(f"{prefix} point {point}: VCO gave {rising.size} edges")
        result.append((rising.size - 1) / (rising[-1] - rising[0]))
    return result


def hold_level(env, temp=None, name="hold_level"):
    """Control voltage that the hold circuit sets, with the VCO on its own load and vctrl otherwise open."""
    work = env["dir"]
    deck = os.path.join(work, f"{name}.spice")
    lines = [] if temp is None else [f"option temp={temp}"]
    lines += [f"alter vhold dc={env['vdd']}", "alter rctl resistance=1e12", "tran 10p 2n 0 10p",
              "let level = v(vctrl)[length(v(vctrl)) - 1]", "echo hold_level $&level"]
    spicerun.write_deck(deck, "hold level", env, circuit(env["vdd"]), "\n".join(lines),
                        includes=("spice/divider.spice", "benches/ibias_feed.spice"))
    output = spicerun.run_ngspice(deck, os.path.join(work, f"{name}.log"), 600)
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "hold_level":
            return float(fields[1])
    raise spicerun.SimulationError("hold level not printed")


def locked_vctrl(env, code, high, target_hz, prefix, tolerance_v=1e-3, first=(0.55, 0.65), divider=False):
    """Control voltage at which the VCO runs at target_hz, by secant steps on log frequency.

    The load is the one frequencies() takes: the first divider cell and the output buffer,
    or with divider=True the whole divider. Returns the voltage, its frequency, the last
    log slope and every (vctrl, frequency) point run.
    """
    low_v, high_v = first
    low_f, high_f = frequencies(env, [{"code": code, "range": high, "vctrl": v} for v in first], prefix + "_0",
                                divider=divider)
    points = [(low_v, low_f), (high_v, high_f)]
    for step in range(1, 8):
        slope = np.log(high_f / low_f) / (high_v - low_v)
        guess = high_v + np.log(target_hz / high_f) / slope
        guess = float(np.clip(guess, 0.2, env["vdd"]))
        (guess_f,) = frequencies(env, [{"code": code, "range": high, "vctrl": guess}], f"{prefix}_{step}",
                                 divider=divider)
        points.append((guess, guess_f))
        if abs(guess - high_v) < tolerance_v:
            return guess, guess_f, slope, sorted(points)
        low_v, low_f, high_v, high_f = high_v, high_f, guess, guess_f
    raise pllmeasure.MeasurementError(f"locked control voltage not found to {tolerance_v} V")
