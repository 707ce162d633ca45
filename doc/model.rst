Loop model
==========

``rtl/pll_model.sv`` is a real-number model of the Merpace loop in SystemVerilog. It
contains the PFD, the charge pump, the loop filter, the VCO with its band and range, and the
divider, and it runs around ``rtl/band_select.sv`` or on a fixed code, in Icarus or in
Verilator. The model is event driven. It solves the filter exactly between events and
integrates the VCO phase with a quadrature, so its edges carry no time-step error that you
would notice next to the transistor loop. Its parameters come from a text file, so that each
corner can be described by its own pump and VCO simulations.

.. list-table:: Ports of ``pll_model``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - 20 MHz reference, rising edges are used
   * - ``band[3:0]``
     - in
     - VCO code
   * - ``range``
     - in
     - high selects the high range
   * - ``hold``
     - in
     - high holds the PFD in reset and pulls ``vctrl`` to ``hold_v`` through ``r_hold``
   * - ``align``
     - in
     - high holds the divider in reset with ``fb`` low, and counting restarts when it falls
   * - ``ratio[4:0]``
     - in
     - N = 32 + ratio
   * - ``fb``
     - out
     - divided VCO clock
   * - ``vctrl``
     - out (``real``)
     - control voltage, updated at every model event

The model starts once every input is known (no X or Z), with C1 and C2 at ``v_start``. An
input that goes unknown later stops the run with an error.

Equations
---------

**PFD and pump.** The PFD is the usual tri-state PFD on rising edges. A ref edge sets UP, an
fb edge sets DN, and once both are set they are cleared together ``reset_pulse`` later. An
edge that arrives while its flip-flop is already set is lost. The pump current is constant
between these events: ``+icp_up`` while UP is set and ``-icp_dn`` while DN is set. Each
reference period therefore delivers one charge packet, ``icp_up`` times the UP width less
``icp_dn`` times the DN width, so no pump current needs a time step.

``pulse_skew`` is the time from an UP pulse's start to the DN pulse's start when the ref and
fb edges coincide. The model delays the fb edge on its way to the DN flip-flop by that amount
(or the ref edge, when the skew is negative), so both pulses still end together at the
reset, as with a skew in the PFD's input paths. In lock the charge packet is zero, which
gives a static phase offset of

    t_fb - t_ref = reset_pulse · (icp_dn / icp_up - 1) - pulse_skew

when fb is late, and ``-reset_pulse · (icp_up / icp_dn - 1) - pulse_skew`` when fb is early.
The tests hold the model to these values (+30 ps for 40 and 44 uA, -30 ps the other way
round, and -10 ps for a 10 ps skew). Note that a skew that delayed the whole DN pulse would
move no charge and would give no offset in a model with ideal current sources.

A transistor pump that has idled since the start or since ``hold`` fell takes a charge of its
own at its first event, because its bias nodes start from their operating point. The model
adds ``first_charge`` to C2 at the reset that ends the first event after the start or after
``hold`` rises. The charge then shares with C1 through R as any other.

**Filter.** C2 is the capacitance at ``vctrl`` (v2), and R in series with C1 (v1) is in
parallel with it. With the pump current i and, while ``hold`` is high, the hold divider,

    C1 · dv1/dt = (v2 - v1) / R

    C2 · dv2/dt = i - (v2 - v1) / R + (hold_v - v2) / r_hold

where the last term is present only during hold. With ``hold`` low, the total charge
Q = C1·v1 + C2·v2 grows as i·t, and the difference d = v2 - v1 relaxes to i·R·C1 / (C1 + C2)
with the time constant R·Cs, where Cs = C1·C2 / (C1 + C2). Then

    v2(t) = (Q(t) + C1 · d(t)) / (C1 + C2),    v1(t) = (Q(t) - C2 · d(t)) / (C1 + C2)

With ``hold`` high, both nodes relax to ``hold_v + i·r_hold`` along the two eigenvalues of the
2 by 2 system (3.2 ns and 1.42 us with the typical file). After every event the model writes
each node as a constant, a ramp and two exponentials, and evaluates that sum at the next
event. The filter therefore has no integration error at all.

**VCO.** Each code of each range has a table of points (vctrl, f). Between two points the
frequency is log-linear, f = f_k · exp(k_k · (v - v_k)), and beyond the first and last points
the end segments are extended. A code with a single point uses ``kvco_over_f`` as its slope
k. A code with no point stops the run with an error as soon as the divider runs on it. The
VCO phase is the integral of f(v2(t)), taken by three-point Gauss-Legendre quadrature. The
step is at most the time constant of each filter mode that is still excited (13.3 ns for
R·Cs in the free loop), at most a 0.1 V ramp of ``vctrl``, and at most 1 us.

**Divider.** ``fb`` rises every N VCO cycles and falls floor(N/2) cycles after it rises. The
instant of each edge is found inside the step by Newton iteration on the integrated phase.
While ``align`` is high the count stays at zero and ``fb`` is low, so the first ``fb`` edge
comes N VCO cycles after ``align`` falls. A change of ``ratio`` applies to the count in
progress.

**Accuracy.** In the tests the model's ``fb`` edges agree with an RK4 integration of the
same loop at 0.1 ns steps within 6 fs over 1 us from 0.5 V. With a twentieth of its normal
step they move by 9 fs over 1.5 us from 0.45 V. You can shorten the step with the plusarg
``+step_scale=0.05`` to check a table with steeper segments.

Parameter file
--------------

The file is named by the plusarg ``+model=PATH``. It has one ``name value`` a line in SI
units, and ``#`` starts a comment. Every scalar below must appear exactly once. A value is a
decimal number such as ``40e-6``, ``-0.5`` or ``1.5E+3``, and a range or code is one or two
digits. A missing, repeated, unknown or unreadable line (``30k``, for example) stops the model at
time 0 with an ``ERROR`` line and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - ``icp_up``, ``icp_dn``
     - A
     - pump UP and DN currents
   * - ``reset_pulse``
     - s
     - time both flip-flops stay set after the later edge
   * - ``pulse_skew``
     - s
     - DN pulse start minus UP pulse start for coincident edges
   * - ``r``, ``c1``, ``c2``
     - ohm, F, F
     - loop filter
   * - ``hold_v``, ``r_hold``
     - V, ohm
     - Thevenin equivalent of the hold divider seen by ``vctrl``
   * - ``v_start``
     - V
     - C1 and C2 when the model starts
   * - ``kvco_over_f``
     - 1/V
     - d ln f / d vctrl for a code with a single point
   * - ``first_charge``
     - C
     - extra charge into vctrl at the first PFD event after the start or a hold, UP positive
   * - ``vco RANGE CODE VCTRL FREQ``
     - V, Hz
     - one tuning point, up to eight a code, frequency rising with vctrl

``tests/cases/model_typical.params`` is a hand-made typical parameter set. Its filter is
the schematic's nominal one with about 0.2 pF of pump, VCO and wire added to C2, its pump,
reset pulse, hold and Kvco/f are round values near the typical corner, its first event has no
extra charge, and its VCO points are the frequencies at 0.6 V that the typical calibration
run printed.

Parameters at each corner
-------------------------

The calibration and lock benches write a parameter file for their own corner from block runs
that they make themselves, with the corner's models and the extracted PFD and pump
(``tools/modelparams.py``).

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - ``icp_up``, ``icp_dn``
     - both the pump's charge gain: the PFD driving the pump from idle for three events, fb
       high for one VCO period as the divider makes it, output at the run's start voltage,
       once with coincident edges and once at the start's standing skew. The gain is the
       difference of the third events' charges over the difference of their skews
   * - ``first_charge``
     - the same coincident run: the first event's charge less the third's
   * - ``reset_pulse``, ``pulse_skew``
     - the PFD driving the pump with coincident ref and fb edges, output at 0.6 V: the mean
       width of upb and dn, and dn's rise less upb's fall, at the second edge
   * - ``r``, ``c1``, ``c2``
     - the loop filter with the pump's idle output and the 20 fF route on vctrl, in ac:
       C1 + C2 from the admittance at 100 Hz, then the split that fits the admittance at 1 MHz,
       checked against the admittance at 5 MHz within 10 %
   * - ``hold_v``, ``r_hold``
     - the VCO with its hold divider on and vctrl open, then loaded with 1 uA
   * - VCO table
     - calibration: every code at the hold level, and each searched code at 0.4, 0.6 and 0.8 V;
       lock: the tuning runs of its searched code

The standing skew is the phase error whose average pump current holds the start's offset
from the lock voltage across R, -(v_start - v_lock) · 50 ns / (Icp · R), with the DC Icp of
the pump alone (UP and then DN held on, output at 0.6 V). It is never taken below 100 ps.
fb is the divider's first-cell modulus output, high for about one VCO period. Once fb leads
by a few hundred picoseconds it has fallen before the PFD's reset, and the DN flip-flop then
clears about 40 ps sooner, so the charge gain over a start's phase error is below both the
DC current and the slope near the balance (``doc/notes/model-agreement-pump-charge.rst``).
The calibration bench's phase margin keeps the DC currents.

C2 includes the pump's output and the route but not the VCO's control input. That input was
70 to 74 fF in ac runs of the schematic VCO at the locked point of each corner, and it moved
the lock row's model settling by less than 0.2 % (the note above). At slow_cold, for example,
the calibration run (outside CI, ``signoff sim signoff/merpace.toml calibration --corner
slow_cold``) gave DC pump currents of 28.3 and 28.4 uA, a reset pulse of 520 ps, 30.1 ps
of skew, 27.2 kOhm, 39.8 pF and 0.478 pF, and a hold level of 0.593 V through 9.4 kOhm.

Testbench and runner
--------------------

``benches/model_tb.sv`` runs the model in one of three modes, chosen by plusargs. Every mode
also takes ``+model=PATH`` and ``+n=N`` (32 to 63).

.. list-table::
   :header-rows: 1

   * - Mode
     - Other plusargs
     - What it does and prints
   * - ``+mode=loop``
     - ``+range=R +band=CODE +run_ns=T +edges=PATH``
     - The model alone on a fixed code with ``hold`` low. ``align`` falls at 3 ns and the
       first reference edge is placed on the first ``fb`` edge, as in the transistor lock
       bench. Writes ``ref T`` and ``fb T`` lines (s) for every rising edge to PATH and prints
       ``vctrl_end = X``.
   * - ``+mode=search``
     - ``+range=R +run_ns=T``
     - ``band_select`` around the model, reset released after four reference periods. Prints
       ``result RANGE N DONE ERROR BAND VCTRL_END`` at T.
   * - ``+mode=margin``
     - ``+kvco=HZ_PER_V``
     - Prints ``phase_margin_deg`` and ``crossover_hz`` of the sampled loop, with
       ``half_period_margin_deg``, ``continuous_margin_deg`` and ``continuous_crossover_hz``
       beside them, from the package functions, with the mean of ``icp_up`` and ``icp_dn`` and
       the file's filter.

The package ``pll_model_pkg`` (``rtl/pll_model_pkg.sv``) holds the loop's small-signal
figures. The continuous-time loop gain is
G(s) = (icp/2π) · Z(s) · (2π·Kvco/s) / N with Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·Cs)),
and ``phase_margin_deg(icp, kvco_hz_per_v, n, r, c1, c2)`` and ``crossover_hz`` find its
crossover by bisection.

The pump acts once per reference period, so the margin that the rows judge is that of the
sampled loop. Each period's charge enters the filter as an impulse and the divided edge samples
the phase, which gives the impulse-invariant loop gain

L(z) = T · Σ g(kT) z^-k, with g(t) = K · (t + (τz − τp) · (1 − e^(−t/τp))),

where K = icp · Kvco / (N · (C1 + C2)), τz = R·C1, τp = R·Cs and T is the reference period.
On z = e^(jωT) the sum has a closed form, and ``sampled_phase_margin_deg(t_ref, ...)`` and
``sampled_crossover_hz`` evaluate it below half the reference frequency. Because g(0) = 0, the
same L equals Σ G(jω + j·2πm/T) over every alias m, which the model's tests use as an independent
check. ``half_period_margin_deg`` is the continuous margin less the lag ω·T/2 of a half-period
delay at the continuous crossover. It is printed as a rough check only; for this loop it reads 8 to
12 degrees below the sampled figure, because the impulses' aliases also raise the gain near the
crossover.

``tools/loopmodel.py`` writes parameter files and runs the bench. ``LoopModel(folder)``
compiles the model once into ``folder`` with Icarus, and ``LoopModel(folder,
simulator="verilator")`` builds a Verilator binary in ``folder/verilator`` instead. Every run
leaves its parameter file, log and edge file in ``folder``. A build or run that exits non-zero,
a run that prints ``ERROR``, runs past 120 s or leaves out an expected line raises
``ModelError``.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``read_params(path)``, ``write_params(path, params)``
     - a dict of the scalars, with ``vco`` mapping (range, code) to a list of (vctrl, Hz)
   * - ``loop(params, n, high, code, v_start, run_ns)``
     - dict of ``ref`` and ``fb`` edge arrays (s), ``end`` (s) and ``vctrl_end`` (V)
   * - ``settle_us(params, n, high, code, v_start, run_ns)``
     - settling time within 0.1 % in us, timed from the first reference edge
   * - ``search(params, n, high, run_ns)``
     - ``SearchResult(done, error, band, vctrl_end)``
   * - ``open_loop(params, n, kvco_hz_per_v)``
     - ``OpenLoop``: the sampled loop's margin (degrees) and crossover (Hz), the half-period
       estimate, and the continuous-time margin and crossover
   * - ``phase_margin_deg(params, n, kvco_hz_per_v)``
     - the sampled loop's phase margin in degrees

Run as a script, ``python3 tools/loopmodel.py PARAMS FOLDER [--n N] [--range R] [--sweep]
[--simulator verilator]`` prints the figures below for one file, and ``--sweep`` adds the search
for every ratio of both ranges.

Simulators
----------

The model and its bench were run in Icarus Verilog and in Verilator, whose versions print as
"Icarus Verilog version 13.0 (stable) (v13_0)" (``iverilog -V``) and "Verilator 5.046 2026-02-28
rev conda-forge build 0" (``verilator --version``). Both read the same parameter files and give
the same figures. Icarus stays the default of ``LoopModel`` and of the benches. To build the
bench in Verilator and run a search, you can use

.. code-block:: sh

   verilator --binary --timing --top-module model_tb --Mdir FOLDER/verilator -o loopmodel \
       rtl/band_select.sv rtl/pll_model_pkg.sv rtl/pll_model.sv benches/model_tb.sv
   FOLDER/verilator/loopmodel +model=tests/cases/model_typical.params +mode=search +n=48 \
       +range=1 +run_ns=60000

The binary takes the plusargs of the bench table above. With the same four files,
``verilator --lint-only -Wall --timing --top-module model_tb`` and ``iverilog -g2012 -Wall``
print no warning. ``tests/test_model_verilator.py`` builds the binary and holds its search
(code, done, error and final vctrl), every edge of an acquisition (within 1 fs) and the
settling time (within 1e-9 relative) to the Icarus run, and the margin mode's five figures
(within 1e-6 relative). Comments in the sources mark the three
places where the code avoids a Verilator 5.046 fault: the count that ``$sscanf`` returns, a
``$realtime`` that is multiplied, and a reference edge lost by a ``fork ... join_any`` wait.

Hand check at typical
---------------------

The hand check uses ``tests/cases/model_typical.params`` at N = 48 on the high range. The
time constants of the filter are

* T1 = R·C1 = 30 kOhm · 36 pF = 1.08 us, a zero at 147 kHz,
* Cs = 36 pF · 0.45 pF / 36.45 pF = 0.444 pF, and T2 = R·Cs = 13.3 ns, a pole at 11.9 MHz.

Kvco is 0.49 /V · 960 MHz = 470.4 MHz/V. The open-loop gain is

    |G(jω)| = K / ω² · sqrt(1 + (ω·T1)²) / sqrt(1 + (ω·T2)²),   K = Icp · Kvco / (N · (C1 + C2))

with K = 40 uA · 470.4 MHz/V / (48 · 36.45 pF) = 1.075e13 /s². Well above the zero
|G| ≈ K·T1 / ω, so the first guess for the crossover is K·T1 = 1.161e7 rad/s. Setting
|G| = 1 and iterating ω = K·T1 · sqrt(1 + 1/(ω·T1)²) / sqrt(1 + (ω·T2)²) gives 1.1514e7 and
then 1.1517e7 rad/s, so the crossover is 1.833 MHz. There ω·T1 = 12.44 and ω·T2 = 0.1536,
and the phase margin is atan(12.44) - atan(0.1536) = 85.40° - 8.73° = 76.67°.

The lock tail follows from the closed loop. With C2 left out, the characteristic equation is
s² + K·T1·s + K = 0. In units of 1/T1 it reads x² + a·x + a = 0 with a = K·T1² = 12.54, whose
roots are x = 1.096 and 11.45. The slow root gives a tail time constant of
T1 / 1.096 = 0.986 us, a little shorter than R·C1 itself, and the fast one 94 ns.

.. list-table:: Hand check against the model, typical parameter set, N = 48, code 4 of the high range
   :header-rows: 1

   * - Figure
     - By hand
     - Model
   * - Crossover frequency, continuous-time loop
     - 1.833 MHz
     - 1.8330 MHz
   * - Phase margin, continuous-time loop
     - 76.67°
     - 76.673°
   * - Crossover frequency, sampled loop
     - 1.8958 MHz (sum over the aliases)
     - 1.8958 MHz
   * - Phase margin, sampled loop
     - 67.905° (sum over the aliases)
     - 67.905°
   * - Phase error tail time constant
     - 0.986 us
     - 1.003 us
   * - Searched code
     - 4 (953 MHz at 0.6 V is the nearest)
     - 4
   * - Locked vctrl
     - 0.6 V + ln(960/953) / 0.49 = 0.6150 V
     - 0.6149 V
   * - Acquisition from 0.6 V
     -
     - 0.249 us

The sampled loop's figures by hand come from summing G(jω + j·2πm/T) over m = -100000 to
100000, as ``tests/test_model.py`` does, and agree with the closed form to the digits shown.
The model figures come from the model with the hand-made typical parameter set, in the run
``python3 tools/loopmodel.py tests/cases/model_typical.params build/model --sweep``. Its
tail is fitted to ln|t_fb - t_ref| from 1 to 4 us of a 5 us acquisition. The model's tail is
1.7 % longer than the continuous-time value. The model delivers one charge packet a reference
period, and with the crossover at 9 % of the reference frequency a difference of that size is
expected from the sampling, which the continuous-time equations leave out.

The same run searched every ratio of both ranges. Every search released without an error,
and the loop locked between 0.563 V (range 1, N = 49) and 0.650 V (range 0, N = 35).

Run time
--------

The model runs on one core. The same run measured 12.5 s of CPU time for the 35 searches of
both ranges (60 us of simulated time each, in one vvp process a ratio) and 0.025 s for one
1.5 us acquisition run, process start included. The model's tests take about 4 s.

The same run in Verilator, ``python3 tools/loopmodel.py tests/cases/model_typical.params
build/model_verilator --sweep --simulator verilator``, printed every figure and every search
result of the Icarus run unchanged. Its build took 10.9 s, and it measured 0.46 s of CPU time
for the 35 searches and 0.003 s for one acquisition. The comparison tests take about 15 s, most
of it for the build.

What the model leaves out
-------------------------

The pump is two ideal current sources, so the output resistance and the channel charge of the
transistor pump appear only as far as they are folded into ``icp_up`` and ``icp_dn``. Its
charge is linear in the skew, while the transistor pump's gain drops where fb falls before the
reset, so the gain is taken over the skews of the run it serves. Only the first event after
idle carries extra charge. The reference has ideal edges, the divider has no delay, and the
PFD has no delay other than the skew. The model has no noise.
