PFD: skew and flip-flop loading in the shared output drive
==========================================================

Each side of the PFD drives the pump through the same circuit. The flip-flop output is
buffered, then split into an inverter and an always-on transmission gate that meet in a
weak cross-coupled pair, and two output inverters give a true and a complement output.
UP takes the inverter path's output (upb) and DN the gate path's (dn). Each spare output
carries a MOS-capacitor copy of the other switch's gate load, so both halves are drawn as
mirrors of each other, device for device, except for these load copies.

The first cut of this circuit had no buffer, and its output stages were not sized to centre
the two paths. On the offset bench (schematic) the edges at the pump's pins were:

.. list-table::
   :header-rows: 1

   * - Corner
     - drive_skew_ps
     - release_skew_ps
     - reset_pulse_ps
   * - typical
     - -2.0
     - -4.5
     - 354.7
   * - slow_cold
     - -5.4
     - -9.2
     - 543.4
   * - fast_hot
     - 1.4
     - -3.3
     - 273.3

Cause: the cross-coupled pair drove up_q and dn_q back through the always-on gate and
fought the flip-flop, which lengthened clock-to-Q and the reset pulse. The gate path also
ran ahead of the inverter path, most at slow_cold.

Fix: an inverter (1u/2u) buffers each flip-flop output before the split, so the pair no
longer loads the flip-flop. The inverter path's output stage is 4u/8u, because it drives the
20u UP switch. On the schematic, a gate of 0.9u/1.8u and an inverter path's first stage of
1.25u/2.5u put both edges within 2 ps of each other at every corner.

The extracted layout with those sizes did not hold the row. The offset bench read:

.. list-table::
   :header-rows: 1

   * - Corner
     - drive_skew_ps
     - release_skew_ps
   * - typical
     - 7.8
     - 11.4
   * - slow_cold
     - 14.0
     - 17.5
   * - fast_hot
     - 6.4
     - 5.2

Cause: the wiring delays the inverter path more than the gate path. up_o1 carries 11.1 fF of
wire against 9.1 fF on up_g, and upb carries 4.5 fF against 3.0 fF on dn.

Fix: the gate is 1u/2u and the inverter path's first stage 1.1u/2.2u, set on the extracted
netlist. At slow_cold, 0.1u more gate width moved drive_skew by -7 ps, and 0.15u less on the
first stage by -10 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - drive_skew_ps
     - release_skew_ps
   * - typical
     - -1.6
     - 1.7
   * - slow_cold
     - -3.1
     - -0.2
   * - fast_hot
     - 0.5
     - -1.5

These are from the sign-off run of ``signoff/pfd.toml`` on the extracted PFD and pump.
