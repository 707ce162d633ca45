VCO
===

The VCO is a pseudo-differential current-starved ring of four stages (``vco_stage``) with
cross-coupled keepers. Its supply node ``vr`` is fed by a PMOS bank that mirrors the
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
schematic with estimated wire loads. These figures were made with the bench's own model
header for each corner's models, supply and temperature. You now run it with
``signoff sim benches/blocks.toml vco --corner NAME`` (typical, slow_cold, fast_hot or a
crossing), and at typical with ``make unit``.

.. list-table:: Frequency at the hold level in MHz (change against typical)
   :header-rows: 1

   * - Range
     - Code
     - typical
     - slow_cold
     - fast_hot
   * - 0
     - 0
     - 609
     - 556 (-8.7 %)
     - 656 (+7.7 %)
   * - 0
     - 1
     - 643
     - 588 (-8.7 %)
     - 690 (+7.2 %)
   * - 0
     - 2
     - 677
     - 618 (-8.7 %)
     - 724 (+6.9 %)
   * - 0
     - 3
     - 710
     - 647 (-8.8 %)
     - 757 (+6.8 %)
   * - 0
     - 4
     - 741
     - 676 (-8.8 %)
     - 790 (+6.5 %)
   * - 0
     - 5
     - 773
     - 704 (-8.9 %)
     - 822 (+6.4 %)
   * - 0
     - 6
     - 803
     - 730 (-9.0 %)
     - 854 (+6.3 %)
   * - 0
     - 7
     - 833
     - 757 (-9.1 %)
     - 885 (+6.2 %)
   * - 0
     - 8
     - 862
     - 782 (-9.3 %)
     - 914 (+6.1 %)
   * - 0
     - 9
     - 890
     - 807 (-9.4 %)
     - 944 (+6.0 %)
   * - 0
     - 10
     - 918
     - 831 (-9.5 %)
     - 973 (+5.9 %)
   * - 0
     - 11
     - 946
     - 854 (-9.7 %)
     - 1002 (+5.9 %)
   * - 0
     - 12
     - 973
     - 876 (-9.9 %)
     - 1029 (+5.8 %)
   * - 0
     - 13
     - 999
     - 898 (-10.1 %)
     - 1057 (+5.8 %)
   * - 0
     - 14
     - 1025
     - 919 (-10.3 %)
     - 1084 (+5.8 %)
   * - 0
     - 15
     - 1050
     - 940 (-10.5 %)
     - 1111 (+5.8 %)
   * - 1
     - 0
     - 841
     - 756 (-10.1 %)
     - 893 (+6.2 %)
   * - 1
     - 1
     - 886
     - 795 (-10.3 %)
     - 940 (+6.1 %)
   * - 1
     - 2
     - 930
     - 831 (-10.7 %)
     - 986 (+6.0 %)
   * - 1
     - 3
     - 972
     - 866 (-11.0 %)
     - 1030 (+5.9 %)
   * - 1
     - 4
     - 1013
     - 898 (-11.4 %)
     - 1072 (+5.8 %)
   * - 1
     - 5
     - 1053
     - 929 (-11.8 %)
     - 1115 (+5.9 %)
   * - 1
     - 6
     - 1091
     - 957 (-12.3 %)
     - 1155 (+5.8 %)
   * - 1
     - 7
     - 1129
     - 983 (-12.9 %)
     - 1195 (+5.9 %)
   * - 1
     - 8
     - 1165
     - 1008 (-13.5 %)
     - 1233 (+5.8 %)
   * - 1
     - 9
     - 1200
     - 1030 (-14.1 %)
     - 1271 (+5.9 %)
   * - 1
     - 10
     - 1235
     - 1051 (-14.9 %)
     - 1308 (+5.9 %)
   * - 1
     - 11
     - 1268
     - 1070 (-15.6 %)
     - 1344 (+6.0 %)
   * - 1
     - 12
     - 1300
     - 1088 (-16.3 %)
     - 1379 (+6.0 %)
   * - 1
     - 13
     - 1332
     - 1104 (-17.1 %)
     - 1414 (+6.1 %)
   * - 1
     - 14
     - 1363
     - 1120 (-17.9 %)
     - 1447 (+6.2 %)
   * - 1
     - 15
     - 1393
     - 1133 (-18.6 %)
     - 1481 (+6.3 %)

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
     - 0.52 /V
     - 0.40 /V
     - 0.59 /V
   * - Kvco/f over 0.4 to 0.8 V, 0.1 V segments
     - 0.48 to 0.54 /V
     - 0.34 to 0.42 /V
     - 0.54 to 0.63 /V
   * - VCO power at 960 MHz, own supply only
     - 0.38 mW
     - 0.35 mW
     - 0.44 mW
   * - Start from the common-mode latch, codes 0 and 15 of both ranges
     - 3.0 to 6.9 ns
     - 3.7 to 7.5 ns
     - 3.4 to 5.5 ns

At tt, 1.2 V and vctrl of 0.6 V, codes 0 and 15 of both ranges move by +1.2 to +2.5 % at
-40 C and by -3.6 to -4.9 % at 105 C against 27 C. The hold level at the crossings is 0.656 V at ss,
1.32 V and -40 C, and 0.531 V at ff, 1.08 V and 105 C.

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
     - 607 MHz
   * - slow_cold
     - 374 ns
     - 555 MHz
   * - fast_hot
     - 209 ns
     - 654 MHz
   * - ss, 1.32 V, -40 C
     - 466 ns
     - 593 MHz
   * - ff, 1.08 V, 105 C
     - 241 ns
     - 608 MHz

At ss, 1.32 V and -40 C the kick turns on and off a few times while ``ra`` charges, which
is why the deck runs 1.1 us past the ramp.

Open items
----------

- The high range at slow_cold compresses at the top codes and does not reach N = 61 to
  63 within 0.77 V (``doc/notes/vco-slow-cold-headroom.rst``). Its fixed-code change is
  -10 to -19 % against typical, beyond the ±10 % target.
- Kvco/f is 0.34 to 0.42 /V at slow_cold and up to 0.63 /V at fast_hot, outside 0.45 to
  0.55 /V (``doc/notes/vco-kvco-spread.rst``).
- The period jitter estimate of ``benches/jitter.spice`` is 1.99 ps at typical, most of
  it (1.94 ps) from the reference noise at ``pd``. The row is a stretch row.
