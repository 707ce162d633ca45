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
