Lock bench: model agreement compared in two units
=================================================

The first clean-clone CI run with the loop model (commit aefffc9) failed model_agreement at
every corner, at about 1e8 %. The lock bench printed ``model_settle_us`` in microseconds
but took the transistors' settling time for the comparison straight from
``pllmeasure.settle_time``, which returns seconds. The model itself agreed: in that run it
settled in 0.238, 0.300 and 0.217 us against 0.238, 0.353 and 0.212 us on the transistors.

The fix compares both in microseconds (commit 2971eb6). The next clean-clone run reads 0.0,
15.0 and 2.1 %, against the 20 % limit.
