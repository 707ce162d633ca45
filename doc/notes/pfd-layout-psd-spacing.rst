PFD layout: pSD spacing between PMOS columns
============================================

The first PFD layout placed its device columns 0.6 um apart, diffusion to diffusion. The
kit's KLayout deck reported 23 pSD.b errors (pSD space at least 0.31 um) and 8 Metal3
off-grid errors, while LVS already matched.

Cause: each PMOS PCell draws its own pSD 0.18 um beyond its diffusion, which left the pSD
of neighbouring PMOS columns 0.24 um apart. The off-grid Metal3 came from short tracks
that were widened about their centre to the minimum length, which put their ends between
the 5 nm grid points.

Fix: the column gap is 0.7 um, so that neighbouring pSD regions are 0.34 um apart, and
every drawn rectangle is snapped to the 5 nm grid. The deck then reported no errors.
