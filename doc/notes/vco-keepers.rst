VCO: weak keepers leave the ring latched
========================================

Started from the common-mode latch (both nodes of each pair equal, pairs alternately low
and high), a ring with keepers at 0.3 of the driver width stayed latched, and at 0.45 it
took up to 9 ns to start.

Fix: keepers at 0.6 of the driver width. The ring then starts within 1.5 to 4.2 ns at
codes 0 and 15 of both ranges at typical (block bench ``benches/unit/vco.spice``).
