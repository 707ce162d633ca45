CI time: the closed loops alone exceed the budget
=================================================

Failure: the clean-clone CI runs took 52 min 51 s and 400.7 CPU minutes (60d73f4), 48 min 16 s
and 361.0 (b00e798) and 48 min 59 s and 371.1 (6d77282) on 8 cores, against the 40 minutes and
200 CPU minutes that a two-core machine with 120 minutes needs.

Cause: the budget had been planned on a closed loop of the core costing about 1.2 s of CPU per
simulated ns alone, and twice that only under the full load of a CI run. Measured alone, the
lock bench at typical took 2981 s (60d73f4) and its settling run 1.9 s per ns; in CI it took 6 to
20 % more, not twice. The rows need about 1.7 us of closed loop per corner (settling, locked and
acquisition runs), 188 to 202 CPU minutes in these runs before any sweep. `make cost` shows where a
closed loop's time goes: about half in the extracted PFD and pump, a quarter in the divider's four
slower cells, and the rest in the VCO and the first cell; each kit MOS device carries three inner
nodes, so the core's 546 devices solve about 1950 nodes some 110 times per ns.

What was done: one machine-wide pool of cores with the closed loops first, the lock bench's runs
continued from their pre-runs, an earlier release in the acquire bench, and the release
flip-flops only for the release. These cut the CPU time by about 10 % (400.7 to 361.0 minutes);
attempt 3's run came out 10 minutes above attempt 2's although its acquire bench was cheaper,
because the same decks' CPU time varied by 10 to 15 % from one run to the next.

Not fixed: 200 CPU minutes needs a closed loop at about half its present cost per ns, which only
fewer devices in the core could give (the PFD and pump from their schematics would save 11 %).
`ci_time` stays in `signoff/pending` with the best run (README, Run time).
