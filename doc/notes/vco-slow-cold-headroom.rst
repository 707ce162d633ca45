VCO: the high range compresses at slow_cold
===========================================

At slow_cold (ss, 1.08 V, -40 C) the ring's supply node vr sat at 0.93 V at range 1,
code 4 and at 0.99 V at code 15, so the bank PMOS devices had 90 to 150 mV across them
and worked in triode. The top codes of the high range then added little (1105, 1120 and
1134 MHz at codes 13 to 15 at the hold), and 7 % more bank current raised code 15 by
only 2 %. The range reached about 1.2 GHz at 0.77 V, short of the 1.26 GHz that N = 63
needs, so the band search ended in error for N = 62 and 63.

The same compression lowered Kvco/f at slow_cold to 0.34 to 0.42 /V, against 0.52 /V at
typical.

Cause: the four-stage ring needed close to 1 V on vr for 1.2 GHz with the ss thresholds at
-40 C, which left too little of the 1.08 V supply for the current source.

Attempt 1
---------

Bank devices three times wider at the same length (1.5 um by 0.3 um) raised code 15 to
1197 MHz at 0.6 V and 1231 MHz at 0.77 V, still short, and tripled the gate load that the
band switches must settle. Ring stages a third wider ran slower at the same current
(1084 MHz). Neither was applied.

Attempt 2
---------

Attempt 2 makes the ring faster at a given vr, so that the bank keeps its headroom. Each
stage has a skew PMOS in parallel with each driver PMOS (negative skewed delay). Its gate
is the opposite output of the stage two back, which falls one stage delay ahead of the
main input, so every rising edge starts early. The keepers drop from 0.6 to 0.4 of the
driver. A ring with keepers at 0.4 and no skew devices stays in the common-mode latch. With
them it starts, because in the latch the skew devices of every low pair are on and pull
both of its nodes up, which gives the keepers the gain to break the tie.

The ring alone on an ideal vr at slow_cold, with the level shifter and 15 fF on ``out``,
shows what each change buys (a deck outside the project, schematic):

.. list-table:: Ring alone at slow_cold, ideal vr
   :header-rows: 1

   * - Stage
     - At 0.9 V
     - At 1.0 V
     - Current at 0.9 V
     - Start from the latch, vr 0.75 and 0.95 V
   * - keepers 0.6 (before)
     - 806 MHz
     - 1167 MHz
     - 180 uA
     - starts
   * - keeper NMOS 0.4, PMOS 0.6
     - 839 MHz
     - 1220 MHz
     - 177 uA
     - starts
   * - keepers 0.4
     - 898 MHz
     - 1305 MHz
     - 174 uA
     - stays latched
   * - skew PMOS 1.5 um, keepers 0.6
     - 969 MHz
     - 1404 MHz
     - 274 uA
     - starts
   * - skew PMOS 1.5 um, keepers 0.4 (applied)
     - 1074 MHz
     - 1565 MHz
     - 259 uA
     - starts

Weaker keepers alone gain about 12 %, while the ring needs about a third more at the same vr. The
skew ring runs at the same frequency as the old one for the same current at slow_cold
(about 626 MHz at 130 uA), but 10 % faster at fast_hot (784 against 712 MHz). Its spread
over the corners is therefore wider, and the bank had to be re-centred.

The circuit was then brought to the targets in four steps. Each row below is the VCO on
its first divider cell and the buffer, one 36 ns transient a point, as the calibration
bench loads it (a script outside the project, schematic).

.. list-table:: Steps of attempt 2
   :header-rows: 1

   * - Step
     - Code 15 high, hold, slow_cold
     - Code 0 high, hold, fast_hot
     - Kvco/f typical / fast_hot
     - Result
   * - skew ring, keepers 0.4, bank as before
     - 1303 MHz
     - 994 MHz
     - 0.56 / 0.58 /V
     - code 0 low at fast_hot gives no output, because the level shifter loses a ring
       swing below about 0.6 V at 1.32 V
   * - level shifter NMOS 2.5 um, pull-ups 1 and 1.5 um, base 76 units
     - 1246 MHz
     - 852 MHz
     - 0.56 / 0.62 /V
     - Kvco/f above 0.55 /V at typical
   * - base 79 units, tuning resistor 47 kOhm
     - 1242 MHz
     - 847 MHz
     - 0.50 / 0.56 /V
     - calibration at slow_cold: every ratio releases, but ``divider_errors`` is 7
   * - level shifter NMOS 3 um, pull-ups 1.5 and 2 um, output inverter 2 and 1.2 um
     - 1222 MHz
     - 829 MHz
     - 0.50 / 0.56 /V
     - every row passes at every corner

The divider errors came from the duty cycle. With the weak level shifter pull-ups, ``y``
rose 144 ps after ``x`` fell and ``out`` fell 113 ps later, against 60 and 71 ps on the
other edge, so at the top speed of slow_cold (1.38 GHz) ``out`` was high 76 % of the
period. The divider alone at
slow_cold, driven through 200 Ohm by a 1.38 GHz pulse, divides at duty cycles of 50 to
70 % and gives no output at 76 %. The last step brings the duty cycle at the top speed to
66 % at slow_cold, 61 % at typical and 59 % at fast_hot.

.. list-table:: Attempt 2 as applied, schematic
   :header-rows: 1

   * - Quantity
     - slow_cold
     - typical
     - fast_hot
   * - Code 15 high at the hold (before)
     - 1222 MHz (1133)
     - 1397 MHz (1393)
     - 1497 MHz (1481)
   * - Code 15 high at 0.8 V (before)
     - 1304 MHz (1175)
     - 1532 MHz (1518)
     - 1652 MHz (1637)
   * - vr at code 15 high, hold (before)
     - 0.936 V (0.991)
     - 0.878 V (0.971)
     - 0.782 V (0.883)
   * - Kvco/f at range 1, code 4, 0.5 to 0.7 V
     - 0.44 /V
     - 0.50 /V
     - 0.56 /V
   * - Code 0 low at the hold and at 0.4 V (vr at 0.4 V)
     - 486 and 444 MHz
     - 542 and 489 MHz
     - 599 and 533 MHz (0.551 V)
   * - Top speed (code 15 high, vctrl at vdd), duty cycle
     - 1356 MHz, 66 %
     - 1714 MHz, 61 %
     - 1983 MHz, 59 %
   * - ``search_failures``
     - 0
     - 0
     - 0
   * - ``coverage_margin_mv``
     - 109.8
     - 156.4
     - 152.7
   * - ``divider_errors``
     - 0
     - 0
     - 0
   * - ``startup_failures``
     - 0
     - 0
     - 0
   * - ``kvco_over_f_min`` to ``kvco_over_f_max``
     - 0.31 to 0.46 /V
     - 0.46 to 0.53 /V
     - 0.52 to 0.59 /V
   * - CPU time of the calibration bench
     - 1992 s
     - 2152 s
     - 2660 s

The first six rows come from the short runs described above. The block bench
(``signoff sim benches/blocks.toml vco --corner NAME``) gives the same frequencies at the
hold and the same Kvco/f. The calibration rows come from ``signoff sim`` of
``benches/calibration.py`` at each corner, run from a configuration in the build folder
with three workers in place of four and with the pump's schematic in place of its layout,
which changes only ``icp_ua``. With three workers the bench took 14 to 18 minutes of wall
time.

Verdict: met. N = 62 and 63 release at slow_cold on code 15 and lock at 0.639 and
0.690 V, and typical and fast_hot keep every ratio with at least 150 mV of margin. The
margin at the top of the high range is small, because code 15 at slow_cold runs only
3.5 % above 1181 MHz, where N = 63 would fail its confirming count of 60.

Two weaknesses remain. The bank still compresses at the top codes of slow_cold, where
Kvco/f falls from 0.42 /V at code 5 to 0.31 /V at code 15 over 0.6 to 0.8 V. The bottom
step is now 6.3 to 6.9 % instead of 5.6 %, which the confirming window holds.

The lock and acquire benches, the drift bench and the crossings were not run for this
attempt, nor ``benches/jitter.spice`` at other corners than typical (2.22 ps there, against
1.99 ps before). The reference start-up deck gives 260, 374 and 209 ns as before.

Attempt 3
---------

Not made, because attempt 2 meets the rows at all three corners. The ten short-run circuits
that this work allowed were all used by attempt 2: four ring variants and two level
shifters on an ideal vr, and the four VCO steps in the table.
