Bench: operating point ends in NaN at slow_cold
===============================================

At slow_cold, the operating point of many VCO runs (hold high, ring start condition set
with ``.ic``) failed with "trouble with node ibias", and every node of the pump's bias
read NaN. Gmin and source stepping failed as well. Which runs failed changed with the band
code and with the ``.nodeset`` given to the pump's bias nodes: an operating-point scan of
all 32 codes at slow_cold failed 16 of them with the ``.nodeset``, 4 without it, and 2 with
``itl1=400 itl6=400``.

Cause: every kit resistor (rppd, rsil) is an r3_cmc element with a thermal node ``dt``.
With the kit's default ``sw_et=0`` that node has no defined conductance, and at ss and
-40 C Newton's iteration runs it into NaN, which then spreads through the bias. The same
scan with ideal resistors in place of the rppd, or with ``.option rshunt=1e10``, converged
at every code.

Fix: every rppd and rsil instance carries ``sw_et=1``, which turns on the kit's own
self-heating network and gives ``dt`` its thermal resistance to ambient. The largest
resistor power in the macro is a few tens of uW, so the resistors' values do not change
measurably. With it the scan converges at all 32 codes with or without the ``.nodeset``,
and the ``.nodeset`` was removed from the benches.

Once the pump was drawn, the same failure came back at slow_cold in the lock bench's tuning
run on the whole divider ("trouble with node vctrl") and in the acquire run ("trouble with
node ibias"). The extracted pump's resistor comes from the layout without ``sw_et=1``, and
the VCO's new threshold reference adds a self-biased loop whose zero-current state the
iteration can wander into. Both decks converged with ``rshunt=1e10`` in the simulator
options, which puts 10 GOhm from every node to ground, so every configuration now carries
it. Its current is under 0.1 nA at any node, well below the hold switches' leakage into
vctrl (a few nA at fast_hot), so it changes no figure measurably.
