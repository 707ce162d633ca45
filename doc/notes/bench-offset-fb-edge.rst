Offset bench: the PFD sees the divider's fb edge late at slow_cold
==================================================================

At slow_cold the locked run of the lock bench ends with fb about 41 ps ahead of ref at the
PFD pins. The offset bench balances the same extracted PFD and pump at -23.5 ps. At
typical and fast_hot the two agree within 1.6 ps. Most of the gap comes from the shape of
fb's rising edge. The offset bench drives fb from a 50 ohm source with 100 ps ramps. In the
core, fb comes from the divider's output buffer, and the PFD's fb input stage sees that
edge about 12 ps later than a ramp with the same mid-supply crossing.

What was seen
-------------

Every run below is at slow_cold (ss, 1.08 V, -40 C, res and cap wcs) on the extracted PFD
and pump, with code 7, range 1 and N = 48 where the VCO runs. The balance is the skew
fb - ref at the PFD pins at which the pump's net charge per reference period is zero. The
first row is the signoff run of the offset bench. The others were run directly in ngspice
with that corner's header and netlist from the signoff runs and the same solver options.

.. list-table::
   :header-rows: 1

   * - Run
     - fb drive
     - Pump output
     - Balance
   * - offset bench
     - 50 ohm source, 100 ps ramps
     - ideal, 0.6 V
     - -23.52 ps
   * - offset bench, filter
     - as above
     - loop filter and route, from 0.5751 V
     - -21.41 ps
   * - offset bench, filter and VCO
     - as above
     - loop filter, route and running VCO
     - -20.91 ps
   * - walk
     - divider on the VCO, vctrl held at 0.5743 V
     - ideal, 0.5751 V
     - -36.90 ps
   * - walk without VCO
     - 50 ohm source, the walk's period and high time
     - ideal, 0.5751 V
     - -23.20 ps
   * - replay
     - the walk's fb as recorded at the pin
     - ideal, 0.5751 V
     - -35.73 ps
   * - replay of rising edges
     - recorded rising edges, ramps for the falling edges
     - ideal, 0.5751 V
     - -35.44 ps
   * - replay of falling edges
     - ramps for the rising edges, recorded falling edges
     - ideal, 0.5751 V
     - -22.91 ps
   * - locked run, metered
     - divider, closed loop
     - loop filter
     - -38.2 ps at zero charge, -40.96 ps over the last four periods
   * - locked run, fb regenerated
     - divider, then a comparator, 100 ps ramps and 50 ohm
     - loop filter
     - -26.5 ps at zero charge, -52.90 ps over the last four periods

In the walk runs the VCO is held 0.8 mV below its tuned voltage, so that fb slides past ref
by about 17 ps a period, from -68 ps to +120 ps over twelve periods. The balance is the zero
of a straight line through periods 3 to 9. The first two periods of these runs carry about
8 fC of extra DN charge from the start and are left out. The metered locked run is the lock
bench's locked run with a 0 V source between the pump and vctrl. It reproduces the bench's
run (-40.96 ps over the last four periods, 3.9 ps of drift, 4.45 mV of ripple and a mean
vctrl of 0.5751 V). Its zero-charge skew is the zero of a straight line through periods 9
to 19.

The output side does not carry the gap. The filter and the running VCO on out move the
offset bench by +2.1 and +2.6 ps, away from the loop. The fb drive does. With fb recorded
from the divider and everything else as in the pulse-driven run, the balance moves from
-23.2 ps to -35.7 ps, and the rising edges alone account for all of it.

Cause
-----

The divider's rising fb edge follows the 100 ps ramp within 2 ps up to 80 % of the supply,
but its top is slow. The buffer's 2.2u PMOS leaves saturation as fb nears vdd, so the last
part of the swing takes longer:

.. list-table::
   :header-rows: 1

   * - Edge
     - 10 %
     - 50 %
     - 90 %
     - 95 %
     - 99 %
   * - ref, 50 ohm source
     - -40 ps
     - 0
     - +40 ps
     - not read
     - +49 ps
   * - fb from the divider
     - -42 ps
     - 0
     - +50 ps
     - +66 ps
     - +120 ps

At slow_cold the PFD's input inverters are slow. The fb inverter's output crosses
mid-supply 76 ps after its input does, when a 100 ps ramp has already reached the rail, and
its pull-down current still depends on how close to vdd its gate is. With the divider's
edge the first inverter is 10.8 ps slower and fb_clk comes 12.1 ps later (170.3 ps instead
of 158.2 ps after the pin's crossing), while ref_clk stays at 158.5 ps. The flip-flops
therefore see fb about 12 ps later than the pin skew says, and the loop moves the pin 12 ps
earlier to balance the pump.

The locked run with fb regenerated (the divider's fb into a steep comparator, 100 ps ramps
and the bench's 50 ohm) confirms this in the loop. Its zero-charge skew moves from -38.2 ps
to -26.5 ps (-24.1 ps with the bench's slope of 27.1 uA instead of the fitted 29.9 uA).
Its end figure can't be compared, because the added elements changed the solver's time
grid and with it the VCO's frequency. At the tuned voltage, the VCO tuning deck gives:

.. list-table::
   :header-rows: 1

   * - Time step
     - Frequency
   * - 10 ps, as in the benches
     - 959.998 MHz
   * - 10 ps with one comparator and slew element added
     - 960.243 MHz
   * - 5 ps
     - 960.610 MHz
   * - 2 ps
     - 960.793 MHz

The regenerated loop therefore needed vctrl 0.7 mV lower than the tuned voltage that C1
started from. Its pump was still sinking 0.72 fC a period at the end, so its -52.9 ps is a
tail. The tuning runs and the locked run use the same 10 ps step and agree (the walk slid by
17.07 ps a period against 16.88 ps from Kvco/f of 0.422 /V, about 10 uV of vctrl), so this
does not enter the metered run. You must keep the VCO's runs on one time step when you
compare them, because the step alone moves the frequency by up to 0.08 %.

About 5 ps of the gap stays in the loop. The metered run ends at -41.0 ps with the pump
still sinking 0.086 fC a period and C1 falling by 3.5 uV a period. Its zero-charge skew is
-38.2 ps, and the vctrl pin and rshunt draw about 1 nA that the pump must supply at
equilibrium, worth about 2 ps toward positive skew. So 3 to 5 ps of the 41 ps is the slow
tail of the 1 us run through R and C1. Between the offset bench with the divider's buffer,
filter and VCO (-32.6 ps) and the loop's zero-charge skew (-38.2 ps) about 5.6 ps are not
assigned.

Fix
---

The cause is fixed where it arises, and the offset bench is made to stand for the loop.

- The divider's fb buffer is three times stronger (1.2u/2.7u and 3u/6.6u), so that fb's
  top reaches the rail about as fast as the reference's ramp. On the schematic PFD at
  slow_cold, the skew that the two edge shapes add in the PFD's input buffers
  (``input_skew_ps``) went from +10.1 ps with the old buffer to -3.1 ps at twice and
  -7.7 ps at three times the size, and the balance from -18.4 ps to -5.1 and -0.6 ps. At
  fast_hot the input skew was -6.9, -11.0 and -12.5 ps. Three times is the smallest
  worst case over the two corners. Larger input inverters in the PFD made it worse
  (+22.3 ps at four times), because they load fb more.
- The offset bench drives fb from a 50 ohm source through a copy of that buffer and the 10 fF
  fb route. Without the 50 ohm the stronger buffer stopped the run with "timestep too small". The
  first of its three runs has coincident sources and finds the buffer's delay, the second
  puts the pins together, where the drive and input skews are read and the slope is taken,
  and the third refines the balance.
- The lock bench runs the same deck at its corner and places the locked run's reference
  at the balance. The own row offset_agreement holds the locked run's skew within 5 ps of
  that balance.

Runs not made
-------------

- A locked run longer than 1 us, to read the loop's settled offset instead of its tail.
- A regenerated-fb locked run started from its own lock voltage.
- A comparison of the pump's slow bias nodes after many events against three periods.
  These nodes were only watched in the runs above: vhalf stayed between 528 and 540 mV,
  and vcasc, pgate, vpcasc and ibias stayed within 0.4 mV.
