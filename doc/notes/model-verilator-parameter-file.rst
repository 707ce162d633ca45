Model: Verilator stopped at the parameter file's first number
=============================================================

Built with Verilator 5.046 (``verilator --binary --timing``) around ``benches/model_tb.sv``, the
model stopped at the first numeric line of every parameter file ("expected 'icp_up VALUE'"), and
``verilator --lint-only`` stopped on two warnings. Icarus read the same files.

Cause: the model read each line with ``$sscanf`` and a spare ``%s`` to catch trailing text.
Verilator 5.046 returns -1 instead of the count of filled fields when the line ends before the
last conversion, so a clean line looked unreadable. The two simulators' ``%f`` also disagree on
what a number is (Verilator takes ``1e``, ``-`` and ``1.2.3``). Three more faults showed once the
file was read: ``$realtime`` multiplied by a real is cut to whole nanoseconds, a reference edge
that falls at the end of a ``fork ... join_any`` delay is lost, and a two-state simulator never
sees the reset fall at time 0.

Fix: the model splits each line into words and checks every number and code itself, so both
simulators accept and refuse exactly the same files. Times are divided by 1e9 instead of
multiplied, the delay runs in a process of its own that triggers an event, and the bench drops
its reset after a ``#0``. ``tests/test_model_verilator.py`` builds the model in Verilator and
holds its search, every acquisition edge (within 1 fs), the settling time and the margins to the
Icarus run, and refuses eight kinds of bad line in both simulators. The mend of each Verilator
fault carries a comment in the source.
