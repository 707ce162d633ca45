CI: the margin bench waited for a core until it timed out
=========================================================

The project's CI run of 25c6713 failed after 2933 s. At fast_hot the margin bench had not
finished after its 10 minutes, so filter_margin had no value there, and the planted fault
``fault_filter_value`` could then catch nothing. The same bench takes 2 to 4 s of CPU.

Cause: every ngspice run of the command benches takes a slot from one pool of lock files as
large as the machine (``tools/spicerun.py``, ``CoreSlot``), and no sweep takes a slot while a
closed loop waits for one. In that run the closed loops of the lock and acquire benches held
the slots, and the margin bench's two block runs (the pump's current and the filter's
admittance, about 1 s each) waited behind them. The clean-clone run of 6d77282 before it had
already shown the hazard without failing: its margin bench waited 504 s for a core at one
corner, against its 600 s limit.

Fix: a block characterisation of seconds (the pump's current, the PFD's pulses, the filter's
admittance and the hold divider) asks for a short slot. Short slots are a class of their own, a
quarter as many as there are cores, and a short request never waits behind the sweeps or the
closed loops. At most two more processes then share the 8 cores for a few seconds.
``tests/test_spicerun.py`` holds every slot of the sweeps and the loops, with a loop waiting,
and checks that a short request still starts at once.
