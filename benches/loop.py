"""Closed-loop benches of the whole core at N = 48: lock and acquire."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bandsearch  # noqa: E402
import loopmodel  # noqa: E402
import modelparams  # noqa: E402
import pllmeasure  # noqa: E402
import spicerun  # noqa: E402
import vcochar  # noqa: E402

RATIO_N = 48
HIGH_RANGE = 1
TARGET_HZ = RATIO_N * pllmeasure.REFERENCE_HZ
LOCK_MARGIN = 1.25
START_OFFSET_V = 0.010
MODEL_RUN_NS = 1000
LOCKED_PERIODS = 10
ACQUIRE_US = 0.65
PRERUN_NS = 66
PRERUN_STORE_NS = 40
RESUME_BEFORE_S = 1e-9
# the release run ends 30 ns after align falls: hold has fallen 25 ns after align, and ref is low until 50 ns
RELEASE_RUN_S = 30e-9
MOVEMENT_PERIODS = 8
PUMP_PORTS = ("upb", "dn", "out", "ibias", "vdd", "vss")
PFD_RESET_STATE = ".ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.up_q_b)={vdd} v(xpll.xpfd.dn_q)=0 v(xpll.xpfd.dn_q_b)={vdd}"
RING_KICK = ".ic v(xpll.xvco.a1)=0 v(xpll.xvco.b1)={vdd}"
SAVED = "ref fb vctrl"


def core(vdd, code, ratio=RATIO_N - 32, high=HIGH_RANGE, kick=True):
    """The core with its bias feed, a 50 ohm reference and the clock-tree load, its ring kicked or not."""
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Xfeed ibias vdd 0 ibias_feed",
        "Rref refsrc ref 50",
        "Xpll ref ibias range band0 band1 band2 band3 hold align r0 r1 r2 r3 r4 fb clk vctrl vdd 0 pll",
        "Cclk clk 0 50f",
        f"Vrange range 0 {vdd * high}",
    ]
    lines += [f"Vb{k} band{k} 0 {vdd * ((code >> k) & 1)}" for k in range(4)]
    lines += [f"Vr{k} r{k} 0 {vdd * ((ratio >> k) & 1)}" for k in range(5)]
    if kick:
        lines.append(RING_KICK.format(vdd=vdd))
    return lines


def reference(vdd, first_edge_s):
    """20 MHz with 100 ps edges whose first rising midpoint is at first_edge_s."""
    delay = first_edge_s - 50e-12
    return f"Vref refsrc 0 pulse(0 {vdd} {delay:.6e} 100p 100p 24.9n 50n)"


def transient(stop_s, saves, out, current=False):
    lines = [f"save {saves}" + (" vdd#branch" if current else ""), "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran 10p {stop_s:.6e} 0 10p"]
    vectors = " ".join(f"v({node})" for node in saves.split())
    if current:
        vectors += " i(vdd)"
    lines.append(f"wrdata {out} {vectors}")
    return "\n".join(lines)


def mean_power(data, vdd, start, stop):
    """Supply power averaged from start to stop."""
    time, current = data["time"], -data["i(vdd)"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise pllmeasure.MeasurementError("too few samples for the power average")
    return vdd * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def plot(data, fb_edges, path, release_s, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    stamps, frequency = pllmeasure.frequency_windows(fb_edges, RATIO_N)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot((stamps - release_s) * 1e6, frequency / 1e6, ".-", markersize=3)
    top.axhline(TARGET_HZ / 1e6, color="grey", linewidth=0.8)
    top.set_ylabel("output frequency (MHz)")
    top.set_title(title)
    bottom.plot((data["time"] - release_s) * 1e6, data["v(vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from release (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def pump_state(env, vout, skew_s):
    """Inner node voltages of the pump 3 ns after an event, once its events at skew_s have repeated.

    The PFD drives the pump with the reference and fb through 50 ohm, fb lagging by skew_s, and the
    output held at vout, for six events. The bias and park nodes keep part of each event for longer
    than a reference period, so a loop that starts from their operating point sees a first event
    unlike the rest.
    """
    vdd, work = env["vdd"], env["dir"]
    nodes = spicerun.subcircuit_nodes(env["netlist"], "chargepump", PUMP_PORTS)
    body = "\n".join([
        f"Vdd vdd 0 {vdd}", "Xfeed ibias vdd 0 ibias_feed",
        f"Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)", "Rref ref_src ref 50",
        f"Vfb fb_src 0 pulse(0 {vdd} {10e-9 + skew_s:.6e} 100p 100p 24.9n 50n)", "Rfb fb_src fb 50",
        f"Vhold hold_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)", "Rhold hold_src hold 1k",
        "Xpfd ref fb hold upb dn vdd 0 pfd", "Cwupb upb 0 4f", "Cwdn dn 0 4f",
        "Xcp upb dn out ibias vdd 0 chargepump", f"Vout out 0 {vout:.5f}",
    ])
    names = ["ibias"] + [f"xcp.{node}" for node in nodes]
    control = "\n".join(["save " + " ".join(f"v({name})" for name in names), "tran 5p 264n 0 10p"]
                         + [f"meas tran state_{index} find v({name}) at=263n" for index, name in enumerate(names)])
    deck = os.path.join(work, "pump_state.spice")
    spicerun.write_deck(deck, "pump state", env, body, control, includes=("benches/ibias_feed.spice",))
    output = spicerun.run_ngspice(deck, os.path.join(work, "pump_state.log"), 900)
    values = spicerun.figures(output, [f"state_{index}" for index in range(len(names))])
    return {("xpll." + name if name.startswith("xcp.") else name): values[f"state_{index}"]
            for index, name in enumerate(names)}


def node_state(data, index, driven, gone=()):
    """Every node voltage of a raw file's point index that no source drives and that no removed
    instance (its nodes and the inner nodes under its name) holds."""
    state = {}
    for name, values in data.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name and "(" not in name[2:-1]:
            node = name[2:-1]
            if node in driven or node in gone or node.split(".")[0] in gone:
                continue
            state[node] = float(values[index])
    return state


def checkpoint(path, before_s, driven):
    """Node voltages at the last stored point before_s ahead of the first divided edge of a pre-run.

    The pre-run stops just after fb first crosses vdd/2. Every node that no source drives is kept,
    so that a run started from these values with .ic continues the pre-run; nodes inside the kit's
    device models follow from them at the operating point.
    """
    data = pllmeasure.read_raw(path)
    time, fb = data["time"], data["v(fb)"]
    vdd = float(data["v(vdd)"][0])
    first = pllmeasure.edges(time, fb, vdd / 2)
    if first.size == 0:
        raise pllmeasure.MeasurementError(f"{path}: no divided edge")
    stored = np.nonzero(time <= first[0] - before_s)[0]
    if stored.size == 0:
        raise pllmeasure.MeasurementError(f"{path}: nothing stored {before_s * 1e9:.1f} ns before the first divided edge")
    index = stored[-1]
    return first[0], float(time[index]), node_state(data, index, driven)


def ic_lines(state):
    """.ic lines that set these node voltages, eight a line."""
    values = sorted(state.items())
    return [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in values[k:k + 8])
            for k in range(0, len(values), 8)]


def driven_nodes(lines):
    """Nodes that a voltage source in these deck lines drives."""
    nodes = {"0"}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Vv":
            nodes.update(fields[1:3])
    return nodes


def closed_loop(env, name, code, vstart, run_s, current=False, skew_s=0.0, state=None):
    """The core from vstart on C1 and C2 for run_s after its first reference edge, which lies skew_s
    before the first divided edge.

    A pre-run finds the first divided edge after align falls, with the reference held low, and stops
    there. The closed loop then continues from the pre-run's state 1 ns before that edge, with time
    counted from there, so that the divider's first count is simulated once.
    """
    vdd, work = env["vdd"], env["dir"]
    align_fall = 3e-9
    start = [f".ic v(vctrl)={vstart:.5f} v(xpll.xlf.nz)={vstart:.5f}", PFD_RESET_STATE.format(vdd=vdd),
             "Vhold hold 0 0", f"Valign align 0 pwl(0 {vdd} {align_fall:.4e} {vdd} {align_fall + 100e-12:.4e} 0)"]
    if state:
        start.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(state.items())))
    includes = ("spice/divider.spice", "spice/pll.spice", "benches/ibias_feed.spice")

    # the pre-run, every node stored from PRERUN_STORE_NS until it stops on the first divided edge
    deck = os.path.join(work, f"{name}_prerun.spice")
    raw = f"{name}_prerun.raw"
    body = core(vdd, code) + start + ["Vref refsrc 0 0"]
    control = "\n".join([f"stop when v(fb) > {vdd / 2}", f"tran 10p {PRERUN_NS}n {PRERUN_STORE_NS}n 10p",
                         "set filetype=binary", f"write {raw}"])
    spicerun.write_deck(deck, f"{name} pre-run", env, "\n".join(body), control, includes=includes)
    spicerun.run_ngspice(deck, os.path.join(work, f"{name}_prerun.log"), 1800)
    first_fb, resume_s, nodes = checkpoint(os.path.join(work, raw), RESUME_BEFORE_S, driven_nodes(body))
    os.remove(os.path.join(work, raw))
    print(f"  {name}: first divided edge {first_fb * 1e9:.3f} ns, run continues from {resume_s * 1e9:.3f} ns "
          f"with {len(nodes)} node voltages", flush=True)

    # closed loop from that state, align low and time counted from resume_s
    deck = os.path.join(work, f"{name}.spice")
    body = core(vdd, code, kick=False) + ic_lines(nodes) + [
        "Vhold hold 0 0", "Valign align 0 0", reference(vdd, first_fb - skew_s - resume_s)]
    stop = first_fb - skew_s - resume_s + run_s
    spicerun.write_deck(deck, name, env, "\n".join(body), transient(stop, SAVED, f"{name}.data", current),
                        includes=includes)
    spicerun.run_ngspice(deck, os.path.join(work, f"{name}.log"), 3 * 3600)
    data = pllmeasure.read_wrdata(os.path.join(work, f"{name}.data"))
    ref_edges = pllmeasure.edges(data["time"], data["v(ref)"], vdd / 2)
    fb_edges = pllmeasure.edges(data["time"], data["v(fb)"], vdd / 2)
    return data, ref_edges, fb_edges


def offset_balance(env):
    """Skew fb - ref at which the PFD and pump balance their charge, from the offset bench's own deck."""
    deck = os.path.join(env["dir"], "offset.spice")
    spicerun.write_bench_deck(deck, env, "benches/offset.spice")
    output = spicerun.run_ngspice(deck, os.path.join(env["dir"], "offset.log"), 1800)
    return spicerun.figures(output, ("balance_skew_ps",))["balance_skew_ps"] * 1e-12


def model_lock(env, code, vtuned, ftuned, slope, tuned_points):
    """The lock row's start on the loop model from above and from below, with this corner's blocks and the
    tuning runs' points; returns the settling time of each side (1 above, -1 below)."""
    up, down = modelparams.pump_currents(env)
    r, c1, c2 = modelparams.filter_values(env)
    hold_v, r_hold = modelparams.hold_source(env)

    # The pump's gain is its charge per event over the phase error that the start holds, with fb as the
    # divider makes it, not its DC current. Its first event from idle adds a charge of its own.
    starts = {sign: vtuned + sign * START_OFFSET_V for sign in (1, -1)}
    skews = {sign: modelparams.standing_skew(v_start, vtuned, 0.5 * (up + down), r) for sign, v_start in starts.items()}
    with ThreadPoolExecutor(max_workers=3) as pool:
        pulses = pool.submit(modelparams.pfd_pulses, env)
        jobs = {sign: pool.submit(modelparams.pump_charges, env, starts[sign], skews[sign], TARGET_HZ,
                                  "charge_above" if sign > 0 else "charge_below") for sign in starts}
        charges = {sign: job.result() for sign, job in jobs.items()}
        reset_pulse, pulse_skew = pulses.result()

    # the tuned point, and the other tuning points that lie clear of those kept
    points = [(vtuned, ftuned)]
    for volts, hertz in tuned_points:
        if all(abs(volts - kept) > 0.01 for kept, _ in points):
            points.append((volts, hertz))
    model = loopmodel.LoopModel(os.path.join(env["dir"], "model"))
    settles = {}
    for sign, v_start in starts.items():
        gain, first_charge = charges[sign]
        params = {"icp_up": gain, "icp_dn": gain, "reset_pulse": reset_pulse, "pulse_skew": pulse_skew,
                  "r": r, "c1": c1, "c2": c2, "hold_v": hold_v, "r_hold": r_hold, "v_start": v_start,
                  "kvco_over_f": slope, "first_charge": first_charge, "vco": {(HIGH_RANGE, code): sorted(points)}}
        settles[sign] = model.settle_us(params, RATIO_N, HIGH_RANGE, code, v_start, MODEL_RUN_NS)
        print(f"  model from {sign * START_OFFSET_V * 1e3:+.0f} mV: Icp {up * 1e6:.2f}/{down * 1e6:.2f} uA at DC, "
              f"{gain * 1e6:.2f} uA in charge over {skews[sign] * 1e12:.0f} ps, first event {first_charge * 1e15:.2f} fC, "
              f"R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, settles in {settles[sign]:.3f} us",
              flush=True)
    return settles


def lock(env):
    vdd, work = env["vdd"], env["dir"]
    period = 1 / pllmeasure.REFERENCE_HZ
    with ThreadPoolExecutor(max_workers=3) as pool:
        # the offset bench's deck needs nothing from the tuning, so it runs beside it
        balance_job = pool.submit(offset_balance, env)
        code, _ = bandsearch.trial_codes_search(env, RATIO_N, HIGH_RANGE)
        print(f"  searched code {code}", flush=True)
        vtuned, ftuned, slope, tuned_points = vcochar.locked_vctrl(env, code, HIGH_RANGE, TARGET_HZ, "tune")
        print(f"  tuned vctrl {vtuned:.4f} V ({ftuned / 1e6:.3f} MHz), Kvco/f {slope:.3f} /V", flush=True)

        # Settling from 10 mV off lock on the side that the model finds slower, with ref on the first fb
        # edge, and the locked state beside it. The settling run lasts 1.25 times the model's settling and
        # one window more. A loop slower than that misses the model agreement row anyway, and the bench
        # then fails on too short a run.
        def settling_run():
            settles = model_lock(env, code, vtuned, ftuned, slope, tuned_points)
            sign = max(settles, key=lambda side: (settles[side], side))
            lock_s = LOCK_MARGIN * settles[sign] * 1e-6 + (pllmeasure.WINDOW_PERIODS + 0.4) * period
            return settles, sign, closed_loop(env, "lock", code, vtuned + sign * START_OFFSET_V, lock_s)

        # The locked run starts at its equilibrium: C1 and C2 at the VCO's tuning for 960 MHz, ref placed
        # at the offset bench's balance and the pump's slow nodes as they stand between events.
        def locked_run():
            balance = balance_job.result()
            print(f"  offset bench: charge balances at fb - ref = {balance * 1e12:.2f} ps", flush=True)
            state = pump_state(env, vtuned, balance)
            return balance, closed_loop(env, "locked", code, vtuned, (LOCKED_PERIODS + 0.2) * period, True,
                                        balance, state)

        settling = pool.submit(settling_run)
        locked = pool.submit(locked_run)
        settles, sign, (data, ref_edges, fb_edges) = settling.result()
        model_settle = settles[sign]
        balance, (held, held_ref, held_fb) = locked.result()

    # settling, and the phase error left in the four periods after its window
    end = data["time"][-1]
    skew = fb_edges[0] - ref_edges[0]
    settle = pllmeasure.settle_time(fb_edges, RATIO_N, end, start_time=ref_edges[0])
    shown = (end - (ref_edges[0] + settle)) / period
    if shown < pllmeasure.WINDOW_PERIODS:
        raise pllmeasure.MeasurementError(f"the run shows only {shown:.1f} periods after settling")
    phase_error = pllmeasure.phase_error_after(ref_edges, fb_edges, ref_edges[0] + settle, end)
    plot(data, fb_edges, os.path.join(work, "lock.png"), ref_edges[0], f"lock, {env['name']}")

    # offset, its movement, ripple and power at the end of the locked run
    end = held["time"][-1]
    window = pllmeasure.WINDOW_PERIODS * period
    skews = pllmeasure.period_skews(held_ref, held_fb, end)
    print("  locked run, fb - ref per period (ps): " + " ".join(f"{value * 1e12:.2f}" for value in skews),
          flush=True)
    offset = pllmeasure.static_phase_offset(held_ref, held_fb, end)
    movement = pllmeasure.offset_movement(held_ref, held_fb, end, MOVEMENT_PERIODS)
    ripple = pllmeasure.peak_to_peak(held["time"], held["v(vctrl)"], end - window, end)
    power = mean_power(held, vdd, end - window, end)
    held_window = held["time"] >= end - window
    vlock = float(np.mean(held["v(vctrl)"][held_window]))
    print(f"residual_skew_ps = {skew * 1e12:.2f}")
    print(f"tuned_vctrl_v = {vtuned:.4f}")
    print(f"locked_vctrl_v = {vlock:.4f}")
    print(f"searched_code = {code}")
    print(f"kvco_over_f = {slope:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settled_phase_error_ps = {abs(phase_error) * 1e12:.1f}")
    print(f"static_phase_offset_ps = {abs(offset) * 1e12:.2f}")
    print(f"locked_skew_ps = {offset * 1e12:.2f}")
    print(f"bench_balance_ps = {balance * 1e12:.2f}")
    print(f"offset_gap_ps = {abs(offset - balance) * 1e12:.2f}")
    print(f"offset_movement_ps = {movement * 1e12:.2f}")
    print(f"vctrl_ripple_mv = {ripple * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"start_offset_mv = {sign * START_OFFSET_V * 1e3:+.0f}")
    print(f"model_settle_above_us = {settles[1]:.4f}")
    print(f"model_settle_below_us = {settles[-1]:.4f}")
    print(f"model_settle_us = {model_settle:.4f}")
    print(f"model_error_pct = {100 * abs(model_settle - settle * 1e6) / (settle * 1e6):.2f}")


def acquire(env):
    vdd, work = env["vdd"], env["dir"]
    code, _ = bandsearch.trial_codes_search(env, RATIO_N, HIGH_RANGE)
    print(f"  searched code {code}", flush=True)
    level = vcochar.hold_level(env)
    print(f"  hold level {level:.4f} V", flush=True)

    # kit flip-flops clocked by the buffered reference release align on a rising edge and hold on the next falling one
    # The request comes before the first reference edge, which releases align 10 ns after the ring's kick; the
    # first divided edge, and with it the first event, comes some 50 ns later, when the ring has long started.
    period = 1 / pllmeasure.REFERENCE_HZ
    first_ref = 10e-9
    release_request = first_ref - 2.5e-9
    release = first_ref
    logic = [
        "Xrefbuf1 refb1 ref vdd 0 sg13g2_inv_1",
        "Xrefbuf2 refb2 refb1 vdd 0 sg13g2_inv_1",
        "Xrefinv refn refb2 vdd 0 sg13g2_inv_1",
        f"Vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})",
        f"Vreq request 0 pwl(0 0 {release_request:.4e} 0 {release_request + 100e-12:.4e} {vdd})",
        "Xalign released align refb2 request rst_n vdd 0 sg13g2_dfrbp_1",
        "Xhold held hold refn released rst_n vdd 0 sg13g2_dfrbp_1",
    ]
    body = core(vdd, code) + [reference(vdd, first_ref), f".ic v(xpll.xlf.nz)={level:.4f} v(vctrl)={level:.4f}"]
    includes = ("spice/divider.spice", "spice/pll.spice", "benches/ibias_feed.spice")

    # the release with the flip-flops, every node stored, up to the reference's low phase after hold falls
    deck = os.path.join(work, "acquire_release.spice")
    raw = "acquire_release.raw"
    spicerun.write_deck(deck, "acquire, the release", env, "\n".join(body + logic),
                        "\n".join([f"tran 10p {release + RELEASE_RUN_S:.6e} 0 10p", "set filetype=binary",
                                   f"write {raw}"]),
                        includes=includes + (spicerun.kit_path("libs.ref", "sg13g2_stdcell", "spice",
                                                               "sg13g2_stdcell.spice"),))
    spicerun.run_ngspice(deck, os.path.join(work, "acquire_release.log"), 1800)
    first = pllmeasure.read_raw(os.path.join(work, raw))
    os.remove(os.path.join(work, raw))
    align_fall = pllmeasure.edges(first["time"], first["v(align)"], vdd / 2, rising=False)
    hold_fall = pllmeasure.edges(first["time"], first["v(hold)"], vdd / 2, rising=False)
    if align_fall.size != 1 or hold_fall.size != 1:
        raise pllmeasure.MeasurementError(f"release gave {align_fall.size} align and {hold_fall.size} hold edges")
    if pllmeasure.edges(first["time"], first["v(fb)"], vdd / 2).size:
        raise pllmeasure.MeasurementError("a divided edge came before the release run ended")

    # the loop from there, align and hold held low by sources in place of the flip-flops
    index = len(first["time"]) - 1
    resume = float(first["time"][index])
    gone = {"refb1", "refb2", "refn", "rst_n", "request", "released", "held",
            "xrefbuf1", "xrefbuf2", "xrefinv", "xalign", "xhold"}
    state = node_state(first, index, driven_nodes(body) | {"align", "hold"}, gone)
    next_ref = first_ref + np.ceil((resume - first_ref) / period) * period
    deck = os.path.join(work, "acquire.spice")
    loop = core(vdd, code, kick=False) + ic_lines(state) + [
        "Valign align 0 0", "Vhold hold 0 0", reference(vdd, next_ref - resume)]
    print(f"  acquire: align falls at {align_fall[0] * 1e9:.2f} ns and hold at {hold_fall[0] * 1e9:.2f} ns; "
          f"the loop continues from {resume * 1e9:.2f} ns with {len(state)} node voltages", flush=True)
    spicerun.write_deck(deck, "acquire", env, "\n".join(loop),
                        transient(release + ACQUIRE_US * 1e-6 - resume, SAVED, "acquire.data"), includes=includes)
    spicerun.run_ngspice(deck, os.path.join(work, "acquire.log"), 3 * 3600)
    rest = pllmeasure.read_wrdata(os.path.join(work, "acquire.data"))
    later = rest["time"] > 0
    data = {name: np.concatenate([first[name][first["time"] <= resume], rest[name][later] + (resume if name == "time" else 0)])
            for name in ("time", "v(ref)", "v(fb)", "v(vctrl)")}
    end = data["time"][-1]
    fb_edges = pllmeasure.edges(data["time"], data["v(fb)"], vdd / 2)
    error = pllmeasure.frequency_error_pct(fb_edges, RATIO_N, end)
    settle = pllmeasure.settle_time(fb_edges, RATIO_N, end, start_time=align_fall[0])
    plot(data, fb_edges, os.path.join(work, "acquire.png"), align_fall[0], f"acquisition, {env['name']}")
    print(f"searched_code = {code}")
    print(f"hold_level_v = {level:.4f}")
    print(f"release_gap_ns = {(hold_fall[0] - align_fall[0]) * 1e9:.2f}")
    print(f"frequency_error_pct = {error:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")


def main():
    env = spicerun.corner()
    # the closed loops set the length of a whole sign-off run, so their simulations go first for a core
    spicerun.URGENT = True
    print(f"{sys.argv[1]} at {env['name']}: ratio {RATIO_N}, range {HIGH_RANGE}", flush=True)
    {"lock": lock, "acquire": acquire}[sys.argv[1]](env)
    spicerun.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
