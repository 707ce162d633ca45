VCO: the threshold reference rang with a small compensation capacitor
=====================================================================

The first cut of the threshold reference had 0.15 pF at the gain node ``ra`` and PMOS
mirrors of 2 um by 2 um. Started from a supply ramp at typical (``benches/vcostart.spice``),
``rb`` still swung between 0.15 and 0.51 V 600 ns after the ramp and the ring ran at
250 MHz instead of 626 MHz.

Cause: the loop crosses over near 20 MHz, while the mirror gate ``rd`` carries seven
2 um by 2 um gates and has its pole near 30 MHz, so the phase margin was small.

Fix: 1.5 pF of cap_cmim at ``ra`` and mirrors of 1 um length, which halve the gate load
on ``rd``. The reference then settles 261 ns after the ramp at typical. At ss, 1.32 V and
-40 C, the start-up device toggles a few times while ``ra`` charges, and the reference
settles about 490 ns after the ramp, which is why the start-up deck runs 1.1 us past the
ramp.
