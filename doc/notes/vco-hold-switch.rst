VCO: the hold switch above the threshold diode had no gate drive
================================================================

The first hold divider placed its stacked NMOS switch between the lower resistor and the
threshold diode, whose drain sits near 0.5 V. With the body at vss and 0.6 V of gate drive
the stack measured about 39 kOhm at typical, and the hold level came out at 1.0 V
instead of 0.6 V. At ss and -40 C it was worse.

Fix: the switch stack was moved below the diode, so its sources sit at vss and see the
full supply on the gates. With the divider retuned, the hold is 0.593 V at typical with
8.6 kOhm Thevenin resistance, and leakage into vctrl with hold low stays below 0.1 nA at
typical.
