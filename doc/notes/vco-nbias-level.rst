VCO: nbias from the pump sits above the block bench's
=====================================================

The VCO was designed on its block bench with nbias from an NMOS diode (8 um by 1 um) fed
20 uA through rppd. In the core, nbias comes from the pump's own diode of the same size,
fed from a PMOS mirror leg. At typical it sits at 0.362 V against 0.337 V on the block
bench, because the PMOS leg runs at a larger drain voltage than its diode and delivers
more than 20 uA. The VCO's fixed current grows by about a third, so the core runs about
15 % faster than the block bench at each code, and Kvco/f at the lock point falls from
0.51 to 0.41 /V.

Cause: the nbias contract between the two blocks was stated as a current into a unit
device at a drain of 0.3 V or more, which the pump meets only near 0.4 V.

Fix: not made in this first cut. The band search takes up the frequency shift. The
lower Kvco/f lowers the loop gain, and the lock row at typical (0.593 us against 0.6 us)
has little margin left. The nbias leg should be cascoded or its drain held near its
diode's voltage.
