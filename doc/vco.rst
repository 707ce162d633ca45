VCO
===

The VCO is a pseudo-differential current-starved ring of four stages (``vco_stage``) with
cross-coupled keepers. Each stage also has a skew PMOS beside each driver PMOS, driven from
the opposite output of the stage two back, so that every rising edge starts one stage delay
early. Its supply node ``vr`` is fed by a PMOS bank that mirrors the
reference diode at ``pd``. The diode sums a fixed current from the VCO's own threshold
reference and a degenerated V-to-I from ``vctrl``, and the 4-bit binary bank and the range
pin multiply that sum, so Kvco is proportional to the frequency. A level shifter and an
inverter drive ``out`` to full swing.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vctrl``
     - in
     - control voltage from the loop filter
   * - ``band0`` to ``band3``
     - in
     - bank code, ``band3`` the most significant bit
   * - ``range``
     - in
     - high selects the high range (current gain 1.6)
   * - ``hold``
     - in
     - high connects the hold divider to ``vctrl``
   * - ``out``
     - out
     - clock to the divider and the output buffer
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal

Threshold reference
-------------------

``XMsense`` sees the voltage of ``XRref`` (rppd) on its gate and compares its own current
with the mirrored reference current. ``XMloop`` closes the loop through the PMOS mirror, so
Iref settles at Vgs/R (about 5 uA and 0.36 V at typical). Iref rises at ss and cold, where
the ring is slow, and falls at ff and hot, and it does not depend on the supply. Three
copies of ``XMloop`` (``XMfix``) give the fixed part of the tuning current. The 1.5 pF at
``ra`` sets the dominant pole of the loop.

The loop also rests at zero current. While ``rb`` sits near vss, ``XMkick`` pulls the
mirror gate down and injects current; once the loop runs, ``XMsensor`` holds its gate low
and the kick device carries no current. The long pull-up ``XMweak`` draws a few hundred nA
in operation.

Hold
----

While ``hold`` is high, ``vctrl`` is held by a divider of 26 kOhm from vdd and 7.8 kOhm
to an NMOS diode (``hth``) that carries four times Iref plus the divider current. The
diode voltage rises at ss and cold while vdd falls, and the weights are chosen so that the
two cancel at the corners. Every switch is a stacked pair, including the diode's feed.

Results
-------

The figures below are from the block bench ``benches/unit/vco.spice`` on the VCO's real
load (the first divider cell, its retiming inverter and the output buffer into 50 fF),
schematic with estimated wire loads, run with
``signoff sim benches/blocks.toml vco --corner NAME`` at each corner. You can also run it
at a crossing, and at typical with ``make unit``. The bench took 7 to 8 minutes of CPU time
a corner.

.. list-table:: Frequency at the hold level in MHz (change against typical)
   :header-rows: 1

   * - Range
     - Code
     - typical
     - slow_cold
     - fast_hot
   * - 0
     - 0
     - 542
     - 486 (-10.3 %)
     - 599 (+10.7 %)
   * - 0
     - 1
     - 578
     - 519 (-10.2 %)
     - 637 (+10.2 %)
   * - 0
     - 2
     - 614
     - 552 (-10.1 %)
     - 675 (+9.9 %)
   * - 0
     - 3
     - 649
     - 584 (-10.0 %)
     - 711 (+9.6 %)
   * - 0
     - 4
     - 683
     - 615 (-9.9 %)
     - 746 (+9.3 %)
   * - 0
     - 5
     - 716
     - 646 (-9.9 %)
     - 782 (+9.1 %)
   * - 0
     - 6
     - 749
     - 675 (-9.9 %)
     - 816 (+8.9 %)
   * - 0
     - 7
     - 781
     - 705 (-9.8 %)
     - 850 (+8.7 %)
   * - 0
     - 8
     - 813
     - 733 (-9.8 %)
     - 882 (+8.5 %)
   * - 0
     - 9
     - 844
     - 761 (-9.8 %)
     - 915 (+8.4 %)
   * - 0
     - 10
     - 874
     - 789 (-9.8 %)
     - 947 (+8.2 %)
   * - 0
     - 11
     - 904
     - 816 (-9.8 %)
     - 978 (+8.1 %)
   * - 0
     - 12
     - 934
     - 843 (-9.8 %)
     - 1009 (+8.0 %)
   * - 0
     - 13
     - 963
     - 869 (-9.8 %)
     - 1039 (+7.9 %)
   * - 0
     - 14
     - 992
     - 894 (-9.8 %)
     - 1069 (+7.8 %)
   * - 0
     - 15
     - 1020
     - 919 (-9.8 %)
     - 1099 (+7.8 %)
   * - 1
     - 0
     - 762
     - 681 (-10.7 %)
     - 829 (+8.8 %)
   * - 1
     - 1
     - 812
     - 726 (-10.6 %)
     - 882 (+8.6 %)
   * - 1
     - 2
     - 860
     - 769 (-10.6 %)
     - 932 (+8.4 %)
   * - 1
     - 3
     - 907
     - 811 (-10.6 %)
     - 982 (+8.2 %)
   * - 1
     - 4
     - 953
     - 852 (-10.6 %)
     - 1029 (+8.0 %)
   * - 1
     - 5
     - 998
     - 892 (-10.7 %)
     - 1077 (+7.9 %)
   * - 1
     - 6
     - 1042
     - 930 (-10.7 %)
     - 1123 (+7.7 %)
   * - 1
     - 7
     - 1085
     - 967 (-10.8 %)
     - 1168 (+7.7 %)
   * - 1
     - 8
     - 1127
     - 1003 (-11.0 %)
     - 1211 (+7.5 %)
   * - 1
     - 9
     - 1168
     - 1038 (-11.1 %)
     - 1254 (+7.4 %)
   * - 1
     - 10
     - 1208
     - 1072 (-11.3 %)
     - 1296 (+7.3 %)
   * - 1
     - 11
     - 1247
     - 1104 (-11.4 %)
     - 1338 (+7.3 %)
   * - 1
     - 12
     - 1286
     - 1136 (-11.7 %)
     - 1378 (+7.2 %)
   * - 1
     - 13
     - 1324
     - 1166 (-11.9 %)
     - 1419 (+7.2 %)
   * - 1
     - 14
     - 1361
     - 1195 (-12.2 %)
     - 1458 (+7.1 %)
   * - 1
     - 15
     - 1397
     - 1222 (-12.5 %)
     - 1497 (+7.1 %)

.. list-table:: Reference, hold, tuning and power
   :header-rows: 1

   * - Quantity
     - typical
     - slow_cold
     - fast_hot
   * - Reference voltage ``rb``
     - 0.363 V
     - 0.441 V
     - 0.269 V
   * - Hold level
     - 0.593 V
     - 0.593 V
     - 0.604 V
   * - Hold Thevenin resistance
     - 8.6 kOhm
     - 9.4 kOhm
     - 8.2 kOhm
   * - Leakage into vctrl, hold low, vctrl at 0.4 / 0.8 V
     - 0.02 / 0.01 nA
     - below 0.01 nA
     - 4.5 / 3.9 nA
   * - Kvco/f at 0.6 V (range 1, code 4)
     - 0.50 /V
     - 0.44 /V
     - 0.56 /V
   * - Kvco/f over 0.4 to 0.8 V, 0.1 V segments
     - 0.47 to 0.51 /V
     - 0.42 to 0.44 /V
     - 0.52 to 0.59 /V
   * - VCO power at 960 MHz, own supply only
     - 0.38 mW
     - not reached at code 4
     - 0.43 mW
   * - Start from the common-mode latch, codes 0 and 15 of both ranges
     - 5.0 to 9.5 ns
     - 5.0 to 10.4 ns
     - 4.7 to 9.1 ns

The leakage row was made without the simulator's node shunts. The block configuration puts
``rshunt=1e10`` on every node, and the shunts of the hold divider's internal nodes then
draw about 0.44 nA at 0.4 V and 0.97 nA at 0.8 V from vctrl at typical, which the bench
reports as leakage.

The hold circuit is unchanged since the following figures, but the ring is not, so they
are from the ring without skew devices. At tt, 1.2 V and vctrl of 0.6 V, codes 0 and 15 of
both ranges moved by +1.2 to +2.5 % at -40 C and by -3.6 to -4.9 % at 105 C against 27 C.
The hold level at the crossings is 0.656 V at ss, 1.32 V and -40 C, and 0.531 V at ff,
1.08 V and 105 C.

The level shifter must switch at the ring's smallest swing, which is 0.55 V at code 0 of
the low range, vctrl of 0.4 V and fast_hot. Its output duty cycle grows with frequency
because the rising edges of ``x`` and ``y`` come through two PMOS in series. At the top
speed (code 15, high range, vctrl at vdd) it is 66 % at 1356 MHz at slow_cold, 61 % at
1714 MHz at typical and 59 % at 1983 MHz at fast_hot. The divider at slow_cold fails near
76 %.

The reference start-up deck ``benches/vcostart.spice`` ramps the supply from zero in
100 ns with every node at zero, and prints ``reference_start_ns``, the last time after the
ramp at which ``rb`` lies outside 5 % of its level over the last 100 ns. It prints 1e9
when the reference has not settled, the kick is still on or the ring does not run. You
run it with ``signoff sim signoff/merpace.toml vcostart --corner typical``.

.. list-table:: Reference start-up after a 100 ns supply ramp
   :header-rows: 1

   * - Corner
     - ``reference_start_ns``
     - Ring after the start
   * - typical
     - 260 ns
     - 541 MHz
   * - slow_cold
     - 374 ns
     - 486 MHz
   * - fast_hot
     - 209 ns
     - 599 MHz
   * - ss, 1.32 V, -40 C (ring without skew devices)
     - 466 ns
     - 593 MHz
   * - ff, 1.08 V, 105 C (ring without skew devices)
     - 241 ns
     - 608 MHz

At ss, 1.32 V and -40 C the kick turns on and off a few times while ``ra`` charges, which
is why the deck runs 1.1 us past the ramp. The crossings were not run again after the skew
devices were added.

Open items
----------

- The fixed-code change against typical is -10.2 to -12.5 % at slow_cold and +7.2 to
  +10.7 % at fast_hot, beyond the ±10 % target at the ends. The ranges still cover their
  ratios at every corner (``doc/notes/vco-slow-cold-headroom.rst``).
- The bank still compresses at the top codes of the high range at slow_cold, where vr sits
  at 0.94 V. Kvco/f there falls to 0.31 /V over 0.6 to 0.8 V at code 15.
- Kvco/f at range 1, code 4 is 0.44 /V at slow_cold and up to 0.59 /V at fast_hot,
  outside 0.45 to 0.55 /V (``doc/notes/vco-kvco-spread.rst``).
- The period jitter estimate of ``benches/jitter.spice`` is 2.22 ps at typical, most of
  it (2.14 ps) from the reference noise at ``pd``. The row is a stretch row.
