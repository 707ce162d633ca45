PFD: reset pulse below 250 ps at fast_hot
=========================================

The reset pulse is the time that both pump switches are on together after aligned edges.
Only its lower bound of 250 ps matters to the pump, and the pulse is shortest at fast_hot.
A longer pulse costs little charge. With 30 fF more on the reset node at slow_cold (schematic),
the pulse grew by 65 ps and the offset moved by 3.4 ps.

Once the flip-flop outputs were buffered, the flip-flops no longer carried the drive's
cross-coupled pair, and the pulse on the offset bench (schematic) fell to 313.7 ps at
typical, 478.6 ps at slow_cold and 224.1 ps at fast_hot.

Cause: the pulse had been held up by the load on up_q and dn_q. Without it, the flip-flop,
AND and NOR delays and the single delay inverter fall short at fast_hot.

Fix: the delay inverter's pull-up is 2u in place of 4u, so that the reset node rises more
slowly. The pulse then read 252.2 ps at fast_hot (schematic). No fixed gate delay can hold
250 to 350 ps over the 2:1 spread of the corners, so slow_cold runs above 350 ps.

The sign-off run of ``signoff/pfd.toml`` (extracted) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - reset_pulse_ps
   * - typical
     - 417.9
   * - slow_cold
     - 660.6
   * - fast_hot
     - 288.8

The wiring on reset_b (37.6 fF) and reset adds about 60 ps at typical and 36 ps at fast_hot
over the schematic. Only the lower bound is held, with 39 ps of margin at fast_hot.
