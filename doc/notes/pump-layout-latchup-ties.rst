Pump layout: substrate ties in the NMOS mirror row
=================================================

The latch-up rule LU.b of the kit's rule manual puts every part of N+ diffusion outside an
n-well within 20 um of a substrate tie. The pump's NMOS mirror row broke it at three places
in its middle (x = 22.19, 25.72 and 29.1 um, y = 4.55 um). The same cell broke it in the
PFD's configuration, which checks the pump's layout too. The kit's KLayout deck, which
signoff runs, did not report it. That deck flags only a transistor's diffusion that lies
wholly beyond the ties grown by 20 um, and the middle units reached into that area at one
end.

Cause: the row of eleven mirror units and two dummies had substrate ties only at its two
ends. Parts of the ref, sink and dn units near the centre lay up to 22.0 um from either
tie.

Fix: one substrate tie on each side of the sink unit at the row's centre, so the row stays
symmetric about it. Every part of the row's N+ diffusion is then within 11.5 um of a tie.
This was measured in KLayout on the layout of c2881a7 by growing the ties until they cover
the diffusion, a measurement outside CI. The PFD's diffusion is within 7.8 um of a tie.
The row is 4.6 um longer and still ends left of the resistors, so no spine moved. The
extracted pump's rows moved by a few hundredths of their limits: pump_mismatch is 2.51,
4.28 and 2.73 % at typical, slow_cold and fast_hot (clean-clone CI run of c2881a7).
