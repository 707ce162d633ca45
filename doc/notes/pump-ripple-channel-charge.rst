Pump: ripple from the mirrors' own channel charge
=================================================

With the PFD driving the pump into the new loop filter (36 kOhm, 26 pF, 0.4 pF and 0.2 pF
of load) and aligned 20 MHz inputs, vctrl moves 54.7 mV peak to peak in every reference
period at typical, 32.8 mV at slow_cold and 73.4 mV at fast_hot on the schematic, and 43.6,
33.0 and 56.7 mV on the extracted pump (``pump_ripple`` bench). The aim is 5 mV.

The switch drive is not the cause. At typical upb falls and dn rises within a few
picoseconds of each other, about 0.35 ns after the reference edge, and both return about
0.33 ns later. The currents that you see at the output are the following, with the output
held at 0.6 V:

- When the UP switch closes, the four 8u/2u PMOS mirror devices form their channels and
  draw about 28 fC out of the output (peaks of 370 uA). Their own 40 uA has reached only
  about 27 uA when the switch opens again, and the channel charge then returns to the
  output. The net is 10.7 fC within 0.5 ns.
- When the DN switch closes, the DN mirror draws its channel charge from dn_casc, which
  rises from 0.53 V to 0.74 V and cuts off the cascode. Almost no DN current reaches the
  output during the pulse. After the switch opens, the cascode recharges dn_casc from the
  output, and the 11.1 fC of the DN side arrive as a tail that takes about 10 ns to reach
  90 %.

On the extracted pump the DN tail is slower still: of the charge that each side delivers
within one reference period, UP gives 12.7 fC and DN 6.3 fC at typical (11.6 and 4.9 fC
at fast_hot, 15.4 and 8.2 fC at slow_cold), against 10.6 and 11.1 fC on the schematic. In
a closed loop that imbalance has to be cancelled by a standing phase error of roughly
(12.7 - 6.3) fC / 40 uA, about 160 ps at typical, so the extracted pump is expected to miss
the 40 ps static phase offset row until the DN tail is removed.

The vctrl waveform in the loop (a dip on the reference edge, a step above rest, and a decay
over about 10 ns) is this sequence on C2.

Cause: the source-switched mirror devices are long (L of 2 um) and carry several times the
signal charge in their channels, and the DN cascode node has to move by about 0.2 V between
its off and on states. Neither is a matter of switch timing, so the pulses can't be made to
coincide by delays inside the pump or in the PFD's output stage.

What was tried, at typical on the schematic:

.. list-table::
   :header-rows: 1

   * - Change
     - Ripple
     - Worst mismatch of 20 samples
   * - none
     - 54.7 mV
     - 3.10 % typical, 4.73 % slow_cold, 4.35 % fast_hot
   * - PMOS mirror units 4u/1u
     - 32.0 mV
     - not run
   * - PMOS mirror units 4u/1u, cascodes 8u/0.5u
     - 26.2 mV
     - 6.99 % slow_cold, 4.84 % fast_hot
   * - cascodes 8u/0.5u only
     - 46.4 mV
     - not run

Shorter mirror devices cut the channel charge but bring the slow_cold mismatch close to the
8 % limit, so none of these changes is applied. Reaching 5 mV needs a change to the pump's
topology: the UP and DN sides must exchange the same channel charge with the output at the
same instants (matched structures on both sides, which the 0.28 V of UP headroom at 1.08 V
does not allow with a PMOS cascode), or the DN cascode node must be held at its on-state
voltage while the side is parked.

Current steering
----------------

Holding dn_casc at its on-state voltage (for example on ref_casc) while the mirror is
parked does not work: with dn_casc at 0.53 V and the cascode gate on vcasc, the cascode
conducts its full 40 uA from out into the reference leg. The node can only stay put if
the current keeps flowing. The pump was therefore changed to steer its currents:

- Both mirrors stay on. The source switches are kept as always-on devices, so the output
  legs still match the reference and diode legs' switch replicas.
- DN: the cascode's drain (dn_drain) goes to out through an NMOS gated by dn, or to vdd
  through an NMOS gated by dn_off. dn_casc no longer moves.
- UP: the mirror's drain (up_drain) goes to out through a PMOS gated by upb, or to vss
  through a PMOS gated by up_on. The UP mirror's channel charge no longer passes
  through out.
- The park paths and their drive on vcasc are gone; the inverters now drive the dump
  gates. The pump draws about 80 uA more, about 0.1 mW at 1.2 V.
- The cascode bias rppd carries sw_et=1, and so do the resistors of the ibias feed and
  of the ripple bench's filter. The ripple bench has nodesets for up_drain and dn_drain:
  without them the operating point at slow_cold failed and vctrl started at a rail.

Ripple bench (``signoff sim signoff/chargepump.toml pump_ripple --corner C [--schematic]``),
ripple as the worst of the three precharge levels, charge of each side within the period
and the start of each pulse after the reference edge:

.. list-table::
   :header-rows: 1

   * - Corner, view
     - Ripple before / after
     - UP / DN charge before
     - UP / DN charge after
     - Starts after (UP / DN)
   * - typical, schematic
     - 54.7 / 20.6 mV
     - 10.6 / 11.1 fC (DN 4.1 fC within 2 ns)
     - 8.8 / 9.6 fC
     - 612 / 763 ps before, 434 / 423 ps after
   * - slow_cold, schematic
     - 32.8 / 16.2 mV
     - not rerun
     - 11.2 / 10.9 fC
     - 664 / 641 ps after
   * - fast_hot, schematic
     - 73.4 / 29.3 mV
     - not rerun
     - 6.8 / 7.1 fC
     - 328 / 334 ps after
   * - typical, extracted
     - 43.6 / 20.0 mV
     - 12.7 / 6.3 fC
     - 4.7 / 2.6 fC
     - 518 / 599 ps after
   * - slow_cold, extracted
     - 33.0 mV / not measured (operating point fails, vctrl starts near 0 V)
     - 15.4 / 8.2 fC
     - 7.3 / 4.0 fC
     - 803 / 896 ps after
   * - fast_hot, extracted
     - 56.7 / 30.7 mV
     - 11.6 / 4.9 fC
     - 1.9 / 0.6 fC
     - 394 / 457 ps after

Mismatch (pump bench, worst of 20 samples, extracted): 3.41 % at typical, 5.60 % at slow_cold and 4.34 % at fast_hot (``signoff sim signoff/chargepump.toml pump --corner C``); on the schematic 2.52, 4.49 and 4.63 %. The 8 % row is met; the 4 % budget is not, at slow_cold and fast_hot, as before.

The DN side now delivers all of its charge within the pulse, and on the schematic the two
sides match to about 1 fC and start within 25 ps. The extracted pump is not balanced yet:
the DN pulse starts about 80 ps after UP at typical and delivers less charge, so the
extracted pulses are short and unequal. Its cause was not measured; the wiring of dn and
dn_off to the steering gates is the first suspect. The remaining ripple is largest at 0.4 V
and 0.8 V. A likely cause, not yet measured, is that the dump nodes sit at a gate-source
drop from their rail (up_drain above vss, dn_drain below vdd) rather than at out, so the
steered node swings at every edge. Next steps: match the steering gate drive on the
extracted pump, bring the dump nodes toward out, and make the extracted slow_cold
operating point converge. The item stays open.

Not taken into the pump
-----------------------

The steering pump halves the ripple on the schematic, but it is not the landed pump. It
gives up the source switching that the specification asks for (switches in the sources of
the mirror devices, so that the mirror shields the output from switch charge injection),
its ripple still misses the 10 mV row at every corner, its extracted UP and DN charges do
not match, and its extracted operating point at slow_cold does not converge. The landed
pump is the source-switched one above, and vctrl_ripple and static_phase_offset stay open
after two attempts: shorter mirror and cascode devices (rejected on slow_cold mismatch),
and current steering (rejected on topology).

Attempt 3: both paths cascoded, sources parked at half the supply
-----------------------------------------------------------------

The pump now has the same path on both sides: a source switch, four mirror units and a
short cascode to out. The DN path is an 8u/0.13u switch, four 4u/2u NMOS units and an
8u/0.2u NMOS cascode. The UP path is an 8u/0.13u switch, four 8u/1u PMOS units of two
fingers and a 12u/0.2u PMOS cascode of two fingers. The PMOS reference is a copy of the
UP path (switch replica, four units, cascode), with pgate taken at the cascode's drain. A
PMOS diode stack fed by one NMOS mirror unit biases the PMOS cascodes, and the NMOS cascode
bias now ends in an rppd instead of a triode device, which holds the DN mirror between
0.18 and 0.31 V over the corners and the output range. Both idle sources park on vhalf,
an rppd divider at half the supply with 1.35 pF, and the park inverters are 2u/4u. The
two new bias legs draw about 21 uA.

Cause
~~~~~

Neither mirror reaches its steady current within the reset pulse. With the output held at
0.6 V and an ideal 330 ps drive, the old UP side (four 8u/2u units) had drawn 24.3 fC out
of the output by the end of the pulse and had delivered 11.0 fC one nanosecond later. An
unshielded DN side of four 4u/2u units gave 6.8 fC the other way at turn-on, 1.0 fC by the
end of the pulse and 13.0 fC one nanosecond later. Each side fills its channel from the
source while the switch is closed and empties it into the drain when the switch opens, so
the charge per pulse is set by the channel charge and the switch timing rather than by
current times pulse width. The old pump mixed an unshielded UP side, whose channel charge
reached the output at once, with a cascoded DN side, whose charge arrived through dn_casc
over nanoseconds. That difference was the ripple, and the different tails were the offset.

Fix
~~~

Give both sides the same structure and the same dynamics. Both outputs sit behind a short
cascode, so neither side's channel charge reaches the output while the switch closes, and
both deliver their charge through the cascode just after the pulse. The PMOS units are half
as long as the NMOS units, which gives both sides about the same channel charge per unit of
current, and the UP units have two fingers, which halves the drain area on up_casc. The
extracted up_casc and dn_casc carry 23.0 fF and 22.4 fF of wiring.

Parking both sources at half the supply makes their swings equal at every supply. With the
sources parked on vcasc the UP swing shrank at 1.08 V and the UP side delivered 1.26 fC
more than DN at slow_cold (schematic, UP alone and DN alone behind the PFD). On vhalf the
difference was 0.73 fC.

The drawn pump was sensitive to the drive wiring. In the first drawing the extracted pump
delivered 13.6 fC on UP and 10.1 fC on DN at typical. Removing the extracted capacitance of
up_on alone brought UP to 11.2 fC, and removing that of dn alone brought DN to 13.4 fC. The
0.5u/1u park inverters switched their park gates late into about 27 fF of wiring. With
2u/4u inverters the extracted difference fell to 0.35 fC at typical. The UP switch was then
reduced from 10u to 8u, together with its replica, which moved the extracted offset from
16.0, 46.9 and 1.0 ps to 0.5, 23.5 and 13.6 ps at typical, slow_cold and fast_hot.

The layout was redrawn to match. The UP and DN paths sit at the right end of the two switch
rows, next to the spines and in the same order (park inverters, park switch, source switch,
cascode). The out, upb and dn spines run only between the switch rows, with the vss and vdd
spines between out and the drives, where the old spines ran the whole height of the cell
and put 8.7 fF between dn and out and 10.6 fF between dn and upb. The gate tracks keep a
quiet track between dn and upb. The PMOS mirror row has a well tie at its centre, and the
NMOS mirror row a substrate tie on either side of its centre unit, which the longer rows need
for the latch-up rule.

Ideas that were not taken
~~~~~~~~~~~~~~~~~~~~~~~~~

Dropping the DN cascode does not hold the mismatch row. One 4u/2u NMOS unit moves its
current by 10.3 % over 0.4 to 0.8 V at typical, 11.8 % at slow_cold and 8.8 % at fast_hot,
and still by 8.9 % at 8u/4u. Centred by the reference drain voltages, this alone leaves
about 6 % at each end of the range before any random mismatch. Source degeneration of
0.15 to 0.2 V brings the NMOS to 3.7 to 4.6 %, but the resistor and the four units' gate
capacitance of about 0.3 pF delay the turn-on by about a nanosecond, and DN then delivered
4.1 to 4.8 fC instead of 13 fC.

Equal channel charge on two unshielded sides (four 4u/1u PMOS against four 4u/2u NMOS)
balanced the turn-on charge to 0.1 fC and kept the sum within 4.6 fC, but it needs the
unshielded DN side above. Its sizing rule, PMOS units half as long as the NMOS units, is
kept in the cascoded pump.

A park level just below the turn-on of each mirror changed the charge by less than 0.7 fC
with ideal drive, and parking nearer the on level adds a standing leak. A common park at
about 0.4 V, which holds the DN mirror just off, unbalanced the corners (UP 11.4 fC against
DN 13.7 fC at fast_hot, schematic).

Candidates
~~~~~~~~~~

Each candidate was run on the pump_ripple deck directly in ngspice, at typical, on the
schematic. The sizing sweeps between candidates used the UP-alone and DN-alone halves of
the same deck.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Ripple
     - UP / DN charge
   * - 1: both paths cascoded (UP 8u/1u with a 16u/0.2u cascode, DN cascode 8u/0.2u),
       DN switch 2u, parked on vcasc
     - 6.85 mV
     - 12.38 / 9.81 fC
   * - 2: DN switch 8u, UP cascode 8u/0.2u
     - 5.43 mV
     - 12.58 / 12.15 fC
   * - 3: common park at about 0.4 V
     - not run
     - 12.18 / 12.47 fC, 11.39 / 13.66 fC at fast_hot
   * - 4: both cascodes 12u/0.3u, rppd in the NMOS cascode bias, parked on vhalf
     - 8.68 mV
     - 12.81 / 12.54 fC
   * - 5: cascodes 12u/0.2u (UP) and 8u/0.2u (DN)
     - 7.63 mV
     - 12.59 / 12.52 fC
   * - 6: UP units and cascode of two fingers
     - 6.10 mV
     - 12.65 / 12.52 fC
   * - 7: park inverters 2u/4u
     - not run
     - 11.01 / 11.41 fC
   * - 8: UP switch and its replica 8u (taken)
     - see below
     - see below

Figures of the taken pump
~~~~~~~~~~~~~~~~~~~~~~~~~

Ripple is the worst of the three precharge levels of the ``pump_ripple`` bench, with the
0.6 V level in parentheses. Charge is what each side delivers within the reference period
in the same bench. The commands are ``signoff sim signoff/chargepump.toml pump_ripple
--corner C``, ``signoff sim signoff/pfd.toml offset --corner C`` and ``signoff sim
signoff/chargepump.toml pump --corner C`` (20 samples), each with ``--schematic`` for the
schematic rows.

.. list-table::
   :header-rows: 1

   * - Corner, view
     - Ripple
     - UP / DN charge
     - Static phase offset
     - Worst mismatch of 20 samples
   * - typical, schematic
     - 5.61 mV (3.90 mV)
     - 10.46 / 11.38 fC
     - 17.9 ps
     - 2.61 %
   * - slow_cold, schematic
     - 3.97 mV (3.94 mV)
     - 11.61 / 12.18 fC
     - 14.0 ps
     - 4.04 %
   * - fast_hot, schematic
     - 12.61 mV (5.37 mV)
     - 10.16 / 11.38 fC
     - 20.0 ps
     - 3.01 %
   * - typical, extracted
     - 5.11 mV (2.25 mV)
     - 10.63 / 10.91 fC
     - 0.5 ps
     - 2.65 %
   * - slow_cold, extracted
     - 3.24 mV (2.09 mV)
     - 11.95 / 11.80 fC
     - 23.5 ps
     - 3.74 %
   * - fast_hot, extracted
     - 11.11 mV (3.88 mV)
     - 10.19 / 10.84 fC
     - 13.6 ps
     - 3.10 %

Before this attempt the extracted pump gave 43.6, 33.0 and 56.7 mV of ripple, 75 to 226 ps
of offset and 2.99, 5.07 and 3.30 % of mismatch. The pump is centred for the extracted
layout, so the schematic now reads 14 to 20 ps of offset with DN the stronger side. The
extracted mismatch is within the 4 % budget at all three corners. The schematic's
slow_cold figure is 4.04 %. At slow_cold, 1.08 V and 0.8 V out, the extracted UP current
stays within 1 % of its 0.6 V value up to 0.79 to 0.81 V (``headroom_1pct_mv`` of 270 to
287 mV), with about 0.13 V across the UP mirror and 0.14 V across its cascode.

The ripple misses 10 mV only at fast_hot with the output at 0.4 V. There the NMOS cascode
stays fully on while DN is parked, so dn_casc sits at out and the DN side loses its
shielding. The DN mirror also conducts backwards from vhalf (0.66 V) into out, 22.3 nA with
both sides parked against 0.98 nA at 0.6 V, and the old pump shows 32.4 nA at the same
point (operating point of the schematic pump alone, run directly in ngspice). The closed loop locks near 0.6 V, where the extracted ripple is 2.3, 2.1 and
3.9 mV.

Verdict
~~~~~~~

Taken into the pump. The extracted offset (``signoff run signoff/pfd.toml``) and the
extracted ripple at 0.6 V meet their block-level stand-ins at every corner, the mismatch
row holds with margin, and both planted faults are still caught (``signoff run
signoff/chargepump.toml``). The settling and acquire runs of the core were not run on
it. The crossings, the fast_hot reverse leak at 0.4 V and the ripple of
the 0.4 V level at fast_hot were not worked on.

Closed loop
~~~~~~~~~~~

The lock bench on the skewed ring with the extracted PFD and pump, run outside CI on
2026-12-24 (``signoff sim signoff/merpace.toml lock`` at each corner on 245ce49, with the
locked run still 0.5 us long and started from the VCO's static tuning):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock
     - Static phase offset
     - Offset drift, last eight periods
     - Ripple
     - Power
   * - typical
     - 0.238 us
     - 2.3 ps
     - 7.5 ps
     - 4.0 mV
     - 0.900 mW
   * - slow_cold
     - 0.353 us
     - 1.7 ps
     - 83.7 ps
     - 5.3 mV
     - 0.745 mW
   * - fast_hot
     - 0.212 us
     - 15.6 ps
     - 27.5 ps
     - 7.4 mV
     - 1.126 mW

The ripple meets the vctrl_ripple row at every corner, and the offset settles at typical
and fast_hot. At slow_cold the run has not settled, and its 1.7 ps is a passing point of a
phase that is still moving. The first pump event from an aligned start takes about 6.5 fC
more DN charge than an event in lock, because the pump's inner nodes start from their
operating point. Through R that slows the first period, so fb arrives 75 ps late at the
next edge, and the phase then returns by a ratio of about 0.73 a period. A 0.6 us run from
the same start, with C1 saved (outside CI), shows C1 itself within 0.3 mV of the tuned
voltage throughout, and its skews of -17.7, -24.9 and -30.2 ps at the last three edges head
for about -44 ps.

Two starts were tried and dropped. The earlier bench took the start from a 0.3 us finding
run, whose mean control voltage was still 1.7 mV off at slow_cold, and read 99.6 ps with
111.5 ps of drift. Leading the first reference pulse by the first event's extra charge over
Icp (230 ps at slow_cold) did not shorten the return (15.9 ps with 59.9 ps of drift at
0.5 us). The locked run therefore starts from the tuned voltage and lasts 1 us at every
corner, so that the return has about 15 periods before the last four. The finding run is
gone, so the bench's longest chain is no longer than before.

At slow_cold the 1 us run (outside CI, on the same commit with the longer run) settles at
41.1 ps, mean of its last four periods, with 3.9 ps of drift over its last eight, 4.5 mV of
ripple and a locked mean control voltage of 0.5751 V, equal to the tuned one. The skew moves
by 0.1 ps over the last two periods. That is 1.1 ps over the 40 ps row, against 23.5 ps on
the offset bench at 0.6 V and 22.9 ps there with the output held at 0.575 V, the lock point.
The gap of about 18 ps between the drawn pump in the loop and on its bench was not found.
This was the third attempt on the row, which stays open with this figure.
