VCO: the high range compresses at slow_cold
===========================================

At slow_cold (ss, 1.08 V, -40 C) the ring's supply node vr sits at 0.93 V at range 1,
code 4 and at 0.99 V at code 15, so the bank PMOS devices have 90 to 150 mV across them
and work in triode. The top codes of the high range then add little (1105, 1120 and
1134 MHz at codes 13 to 15 at the hold), and 7 % more bank current raised code 15 by
only 2 %. The range reaches about 1.2 GHz at 0.77 V, short of the 1.26 GHz that N = 63
needs.

The same compression lowers Kvco/f at slow_cold to 0.34 to 0.42 /V, against 0.52 /V at
typical.

Tried: bank devices three times wider at the same length (1.5 um by 0.3 um) raised code 15
to 1197 MHz at 0.6 V and 1231 MHz at 0.77 V, still short, and triples the gate load that
the band switches must settle. Ring stages a third wider ran slower at the same current
(1084 MHz). Neither is applied.

Cause: the four-stage ring needs close to 1 V on vr for 1.2 GHz with the ss thresholds at
-40 C, which leaves too little of the 1.08 V supply for the current source. A fix needs
a ring that reaches the frequency at a lower vr, and it is not made in this cut.
