VCO: the bank ratio of the plan gave too small a span
=====================================================

The plan took the ring frequency as proportional to the bank current and set I0 to
16 Iu and the range step to 1.37. The ring runs at about I^0.65, so that bank spans
only about 1.5 times and the range pin moves the frequency by about 1.23.

Fix: I0 is 9.6 Iu (base 67 units, bits of 7, 14, 28 and 56) and the range pin removes
6 of the 16 reference diode units, a current step of 1.6. The frequency steps are then
6.6 % per code at code 0 and 2.6 % at code 15, against the plan's 6.3 % and 3.2 %.
