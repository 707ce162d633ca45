Bench: the core's operating point fails at rsil wcs and 105 C
=============================================================

At the resistor crossing of tt devices, 1.2 V and 105 C with res wcs, the lock bench
(``signoff sim benches/blocks.toml lock --corner rsil_wcs_hot``, schematic, outside CI)
gives no figure. Its first attempt stopped in the tuning run, which then loaded the VCO with
the whole divider. Dynamic gmin stepping, true gmin stepping and source stepping all failed
there, and the transient operating point did not finish within the run's hour. The trial
codes before it, on the first divider cell only, converged in 11 to 14 s.

With the tuning moved onto the first divider cell, as in the other tuning runs, the tuning
converges. The closed loop's pre-run then fails in the same way, with "timestep too small"
and "trouble with node ibias". Its deck has the core with its whole divider.

Tried, each on the pre-run deck cut to 1 ns: a ``.nodeset`` of 0.5 V on ibias, and
``itl1=500`` with 50 gmin and 50 source steps. Neither converged.

Cause: not found. The failure needs the whole divider, but ibias, where the iteration
stops, is the pump's bias node. The same core converges at typical, slow_cold, fast_hot and
at rsil bcs and -40 C. The crossing has no lock figure and stays listed in
``signoff/pending``. The next step is an operating-point scan of the core at that crossing
that leaves out one block at a time.
