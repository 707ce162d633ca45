Pump: DN mirror too soft for the mismatch budget
================================================

A plain NMOS mirror moved its current by 4 to 5 % over 0.4 to 0.8 V even at L of 4 to
8 um, which alone would use up the 4 % mismatch budget.

Fix: an NMOS cascode on the DN output. Its first bias was taken from the PMOS mirror,
which made a loop with a stable zero-current state. One slow_cold mismatch sample fell
into it and read 200 %. The cascode bias now has its own rppd from vdd.
