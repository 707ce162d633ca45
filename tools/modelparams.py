"""Loop model parameters from block simulations at the run's corner."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
import vcochar

FEED = ("benches/ibias_feed.spice",)
CONTROL_V = 0.6
REFERENCE_S = 50e-9
CHARGE_EVENTS = 3
LEAST_SKEW_S = 100e-12


def echoed(output, names):
    """Values of `name value` lines that a deck echoed; fail on any missing."""
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in names:
            values[fields[0]] = float(fields[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise spicerun.SimulationError("not printed: " + ", ".join(missing))
    return values


def pump_currents(env):
    """Icp of UP and of DN, each held on alone, output at 0.6 V."""
    body = "\n".join([
        f"Vdd vdd 0 {env['vdd']}", "Xfeed ibias vdd 0 ibias_feed",
        "Xcp upb dn out ibias vdd 0 chargepump", f"Vout out 0 {CONTROL_V}",
        "Vupb upb 0 0", "Vdn dn 0 0",
    ])
    control = "\n".join([
        "op", "let iup = -i(vout)", "echo pump_up $&iup",
        f"alter vupb dc={env['vdd']}", f"alter vdn dc={env['vdd']}", "op", "let idn = i(vout)", "echo pump_down $&idn",
    ])
    deck = os.path.join(env["dir"], "pump_icp.spice")
    spicerun.write_deck(deck, "pump current", env, body, control, includes=FEED)
    values = echoed(spicerun.run_ngspice(deck, os.path.join(env["dir"], "pump_icp.log"), 600, short=True),
                    ("pump_up", "pump_down"))
    return abs(values["pump_up"]), abs(values["pump_down"])


def pfd_pulses(env):
    """Reset pulse and DN-after-UP skew of the PFD driving the pump, ref and fb edges coincident."""
    vdd = env["vdd"]
    body = "\n".join([
        f"Vdd vdd 0 {vdd}", "Xfeed ibias vdd 0 ibias_feed",
        f"Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)", "Rref ref_src ref 50",
        f"Vfb fb_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)", "Rfb fb_src fb 50",
        f"Vhold hold_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)", "Rhold hold_src hold 1k",
        "Xpfd ref fb hold upb dn vdd 0 pfd", "Cwupb upb 0 4f", "Cwdn dn 0 4f",
        "Xcp upb dn out ibias vdd 0 chargepump", f"Vout out 0 {CONTROL_V}",
    ])
    half = vdd / 2
    control = "\n".join([
        "save upb dn", "tran 2p 90n 0 5p",
        f"meas tran upb_fall when v(upb)={half} fall=2", f"meas tran upb_rise when v(upb)={half} rise=2",
        f"meas tran dn_rise when v(dn)={half} rise=2", f"meas tran dn_fall when v(dn)={half} fall=2",
        "let up_width = upb_rise - upb_fall", "let dn_width = dn_fall - dn_rise", "let skew = dn_rise - upb_fall",
        "echo up_width $&up_width", "echo dn_width $&dn_width", "echo pulse_skew $&skew",
    ])
    deck = os.path.join(env["dir"], "pfd_pulses.spice")
    spicerun.write_deck(deck, "PFD pulses", env, body, control, includes=FEED)
    values = echoed(spicerun.run_ngspice(deck, os.path.join(env["dir"], "pfd_pulses.log"), 900, short=True),
                    ("up_width", "dn_width", "pulse_skew"))
    return 0.5 * (values["up_width"] + values["dn_width"]), values["pulse_skew"]


def filter_values(env):
    """R, C1 and C2 of the loop filter with the pump's idle output and the route on vctrl, from its admittance."""
    vdd = env["vdd"]
    body = "\n".join([
        f"Vdd vdd 0 {vdd}", "Xfeed ibias vdd 0 ibias_feed",
        "Xlf vctrl 0 loopfilter", "Cwvctrl vctrl 0 20f",
        f"Vupb upb 0 {vdd}", "Vdn dn 0 0", "Xcp upb dn vctrl ibias vdd 0 chargepump",
        f"Vset set 0 {CONTROL_V}", "Rset set vctrl 1e13",
        "Itest 0 vctrl dc 0 ac 1",
    ])
    # ac at a low frequency for C1 + C2, the loop's band for the split, and a check above it
    points = (("low", 100.0), ("middle", 1e6), ("check", 5e6))
    lines = []
    for name, frequency in points:
        lines += [f"ac lin 1 {frequency} {frequency}",
                  f"let {name}_re = real(1/v(vctrl))", f"let {name}_im = imag(1/v(vctrl))",
                  f"echo {name}_re $&{name}_re", f"echo {name}_im $&{name}_im"]
    deck = os.path.join(env["dir"], "filter_ac.spice")
    spicerun.write_deck(deck, "loop filter admittance", env, body, "\n".join(lines), includes=FEED)
    names = [f"{name}_{part}" for name, _ in points for part in ("re", "im")]
    values = echoed(spicerun.run_ngspice(deck, os.path.join(env["dir"], "filter_ac.log"), 600, short=True), names)
    omega = {name: 2 * np.pi * frequency for name, frequency in points}
    admittance = {name: complex(values[f"{name}_re"], values[f"{name}_im"]) for name, _ in points}
    total = admittance["low"].imag / omega["low"]

    # split the total into C2 and C1 so that R + 1/sC1 is what C2 leaves of the middle admittance
    def branch(c2):
        return 1.0 / (admittance["middle"] - 1j * omega["middle"] * c2)

    def excess(c2):
        return c2 - 1.0 / (omega["middle"] * branch(c2).imag) - total

    # above Im(Y)/w the branch would turn inductive
    low, high = 0.0, 0.999999 * admittance["middle"].imag / omega["middle"]
    if excess(low) * excess(high) > 0:
        raise spicerun.SimulationError(f"filter admittance does not fit R, C1, C2: {values}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(low) * excess(middle) > 0 else (low, middle)
    c2 = 0.5 * (low + high)
    r, c1 = branch(c2).real, total - c2

    # the lumped fit must hold above the loop's band too
    s = 1j * omega["check"]
    fitted = s * c2 + 1.0 / (r + 1.0 / (s * c1))
    if not r > 0 or abs(fitted - admittance["check"]) > 0.1 * abs(admittance["check"]):
        raise spicerun.SimulationError(f"filter admittance does not fit R, C1, C2: {values}")
    return r, c1, c2


def hold_source(env):
    """Voltage and Thevenin resistance of the VCO's hold divider, from two loads on vctrl."""
    vdd = env["vdd"]
    deck = os.path.join(env["dir"], "hold_source.spice")
    control = "\n".join([
        f"alter vhold dc={vdd}", "alter rctl resistance=1e12", "tran 10p 2n 0 10p",
        "let open = v(vctrl)[length(v(vctrl)) - 1]", "echo hold_open $&open",
        "alter itest dc=1u", "tran 10p 2n 0 10p",
        "let loaded = v(vctrl)[length(v(vctrl)) - 1]", "echo hold_loaded $&loaded",
    ])
    body = vcochar.circuit(vdd) + "\nItest vctrl 0 dc 0"
    spicerun.write_deck(deck, "hold source", env, body, control,
                        includes=("spice/divider.spice",) + FEED)
    values = echoed(spicerun.run_ngspice(deck, os.path.join(env["dir"], "hold_source.log"), 600, short=True),
                    ("hold_open", "hold_loaded"))
    return values["hold_open"], (values["hold_open"] - values["hold_loaded"]) / 1e-6


def standing_skew(v_start, v_lock, icp, r):
    """fb - ref that holds v_start - v_lock across R, the phase error that the lock's tail drains C1 with.

    It is never taken below 100 ps, so that the charges of the gain runs differ by far more than the
    solver's noise.
    """
    skew = -(v_start - v_lock) * REFERENCE_S / (icp * r)
    return skew if abs(skew) >= LEAST_SKEW_S else (LEAST_SKEW_S if skew >= 0 else -LEAST_SKEW_S)


def charge_events(env, name, vout, skew_s, vco_hz):
    """Net charge into out (UP positive) of each of the first events from the pump's idle state, and the
    skew fb - ref at the pins of the last one."""
    vdd = env["vdd"]
    half = vdd / 2
    high = 1.0 / vco_hz - 100e-12
    body = "\n".join([
        f"Vdd vdd 0 {vdd}", "Xfeed ibias vdd 0 ibias_feed",
        f"Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)", "Rref ref_src ref 50",
        f"Vfb fb_src 0 pulse(0 {vdd} {10e-9 + skew_s:.6e} 100p 100p {high:.6e} 50n)", "Rfb fb_src fb 50",
        "Cwfb fb 0 10f",
        f"Vhold hold_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)", "Rhold hold_src hold 1k",
        "Xpfd ref fb hold upb dn vdd 0 pfd", "Cwupb upb 0 4f", "Cwdn dn 0 4f",
        "Xcp upb dn out ibias vdd 0 chargepump", f"Vout out 0 {vout:.5f}",
    ])
    lines = ["save ref fb i(vout)", f"tran 2p {10 + 50 * CHARGE_EVENTS}n 0 5p"]
    for event in range(CHARGE_EVENTS):
        start = 7 + 50 * event
        lines += [f"meas tran charge_{event} integ i(vout) from={start}n to={start + 50}n",
                  f"echo event_{event} $&charge_{event}"]
    lines += [f"meas tran ref_edge when v(ref)={half} rise={CHARGE_EVENTS}",
              f"meas tran fb_edge when v(fb)={half} rise={CHARGE_EVENTS}",
              "let skew = fb_edge - ref_edge", "echo event_skew $&skew"]
    deck = os.path.join(env["dir"], f"{name}.spice")
    spicerun.write_deck(deck, "pump charge per event", env, body, "\n".join(lines), includes=FEED)
    names = [f"event_{event}" for event in range(CHARGE_EVENTS)] + ["event_skew"]
    values = echoed(spicerun.run_ngspice(deck, os.path.join(env["dir"], f"{name}.log"), 1800), names)
    return [values[f"event_{event}"] for event in range(CHARGE_EVENTS)], values["event_skew"]


def pump_charges(env, vout, skew_s, vco_hz, name="charge"):
    """Charge gain of the PFD driving the pump from coincident edges to skew_s, and the first event's extra
    charge, output held at vout.

    fb is high for one VCO period, as the divider's first cell makes it. The DN flip-flop clears about
    40 ps sooner when fb has fallen before the reset, so with fb leading by some hundred picoseconds each
    event takes less DN charge than the slope near the balance gives. The pump starts idle, as the loop
    does, and its slow bias nodes give the first event a charge unlike the rest. The last event stands
    for the loop's steady events.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        aligned = pool.submit(charge_events, env, f"{name}_aligned", vout, 0.0, vco_hz)
        skewed = pool.submit(charge_events, env, f"{name}_skewed", vout, skew_s, vco_hz)
        (aligned_charges, aligned_skew), (skewed_charges, skewed_skew) = aligned.result(), skewed.result()
    gain = (skewed_charges[-1] - aligned_charges[-1]) / (skewed_skew - aligned_skew)
    if not gain > 0:
        raise spicerun.SimulationError(f"pump charge does not rise with skew: {aligned_charges}, {skewed_charges}")
    return gain, aligned_charges[0] - aligned_charges[-1]
