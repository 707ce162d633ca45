Loop filter: the 10 mV lock tail grazed the 0.1 % band
======================================================

The first filter (28 kOhm, 14 pF, 0.4 pF) locked from 10 mV above the locked control
voltage in 0.594 us at typical, against 0.6 us. The standing phase error that drains the
10 mV from C1 peaked at -564 ps and decayed with R·C1 (0.39 us), and the frequency error
it leaves is about 10 mV / (Icp·R·R·C1·fref), 0.11 % at typical. Every four-period window
then sits near the 0.1 % band, so the settling time is set by the tail's slow decay rather
than by the loop's bandwidth, and it jumps wherever the tail crosses the band.

Cause: the filter was sized for bandwidth and phase margin at nominal Icp, with no budget
for the tail. At slow_cold Icp is 28.5 uA and rsil runs about 0.9 of nominal, which makes
the tail about 1.7 times larger.

Fix: 30 kOhm, 36 pF and 0.25 pF (plus about 0.2 pF of pump, VCO and wire), for a tail of
about 0.04 % at typical and 0.064 % at slow_cold, and a phase margin near 54 degrees at
fast_hot with the 20 MHz sampling delay (linear estimate). R·C1 grows to about 1.1 us, so
the acquisition from the hold needs a start within about 65 mV of the locked control
voltage at slow_cold, which the centred search provides.
