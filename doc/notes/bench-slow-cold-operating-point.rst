Bench: operating point ends in NaN at slow_cold
===============================================

At slow_cold, the operating point of many VCO runs (hold high, ring start condition set
with ``.ic``) failed with "trouble with node ibias", and every node of the pump's bias
read NaN. Gmin and source stepping failed as well. The runs that failed changed with the
band code, so about half of the calibration points and the trial codes of lock and
acquire were lost, and with them every figure at slow_cold.

A ``.nodeset`` on the six bias nodes of the pump converged the first point but not the
others. A larger gmin did not help either.

Cause: not found yet. The failures follow the operating point's iteration, not the
circuit's behaviour, since the same circuit without the ring's start condition, or with
more iterations, converges.

Fix, tried on one failing run only: ``itl1=400 itl6=400`` in the simulator options (more
Newton iterations and more source-stepping steps) converged it, and so did a 10 GOhm
shunt on every node. The iteration limits change no element of the circuit and are the
fix to apply; they are not in this landing, so the slow_cold rows stay open.
