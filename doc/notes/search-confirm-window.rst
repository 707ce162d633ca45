Band search: the confirming window against the nearest code
===========================================================

The search now ends at the nearer of the two codes around the target, compared over 128
reference periods. A code chosen that way can still run up to half a step plus one count
away from the target, so a 64-period confirming count of 67 or 68 is a correct result,
which the old window of 60 to 67 rejected on every retry and turned into ``error``.

A window of 57 to 71 was tried first. In the testbench a VCO that starts 0.5 us into the
first count keeps a wrong MSB and ends at a code 10.5 % fast (a count near 71), which that
window accepted, so the late start released the loop at the wrong band.

Fix: the window is 60 to 68, symmetric about 64. It holds the nearest code for steps up to
about 9 %, and it rejects the late-start code, so that search starts again and ends at the
right band. The testbench keeps the "code 0 fast" (+5.9 %, released), "too fast" (+16 %,
error) and "late start" cases.
