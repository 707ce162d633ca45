VCO: the level shifter stalled at low ring swing
================================================

At the crossing of ff devices, 1.32 V and 105 C with res and cap wcs, the VCO block bench
(``signoff sim benches/blocks.toml vco --corner ff_passives_wcs``, schematic) gave no
frequency for code 0 of the low range at the hold level. The ring itself ran, with its
nodes swinging from 0 to 0.62 V, but ``out`` stopped after its first few edges.

Cause: the ring supply vr sat at 0.605 V at the hold and 0.584 V at vctrl = 0.4 V. With
the ring node high at that level, the level shifter's series input PMOS still sees about
0.7 V of gate drive from the 1.32 V supply, and the 1.5 um input NMOS, with less than
0.3 V of overdrive, could not pull its side below the switching point of the
cross-coupled PMOS. Short runs of that case (same crossing, code 0, range 0) stalled at
every vr below about 0.59 V.

Fix, first step: input NMOS 2.5 um and series PMOS 1 um, so that the ring still sees 3.5 um
of gate at each output node. The same runs then toggle down to vr = 0.556 V (vctrl = 0.2 V).
The table below compares the sizes that were tried on the ring of that time, before its
skew devices.

.. list-table::
   :header-rows: 1

   * - Level shifter
     - Lowest vr that toggles (ff, 1.32 V, 105 C, wcs)
     - Top speed, slow_cold / typical / fast_hot
     - Duty cycle at top speed
   * - NMOS 1.5 um, series PMOS 2 um (before)
     - about 0.59 V
     - 1199 / 1657 / 1951 MHz
     - 0.63 / 0.61 / 0.59
   * - cross-coupled PMOS 1 um or 0.6 um
     - 0.58 V or 0.57 V
     - 1204 / 1666 / 1961 MHz (0.6 um)
     - up to 0.78
   * - NMOS 2.5 um only
     - below 0.554 V
     - 1177 / 1626 / 1912 MHz
     - 0.65 at slow_cold
   * - NMOS 2.5 um, series PMOS 1 um (applied)
     - below 0.556 V
     - 1193 / 1649 / 1940 MHz
     - 0.69 / 0.66 / 0.63

Top speed is code 15 of the high range with vctrl at the supply, from short runs of the
block bench's circuit (schematic). With the applied sizes the whole divider still divides
exactly at top speed for every ratio of the division_ratio row at slow_cold (1.19 GHz) and
fast_hot (1.94 GHz), from the calibration bench's divider check run alone at those
corners. The top of the high range at slow_cold is about 0.5 % lower than before.

The skewed ring (attempt 2 of ``doc/notes/vco-slow-cold-headroom.rst``) runs faster on the
same current, so code 0 of the low range reaches a ring swing of 0.55 V already at fast_hot.
With it the level shifter became NMOS 3 um and series PMOS 1.5 um, and the output inverter
2 um and 1.2 um to hold the duty cycle at the top speed to 59 to 66 %. Those are the sizes in
``spice/vco.spice``. The VCO block bench at the four device crossings was run again on them
(README, section Crossings).
