Loop: acquisition from the hold level at every ratio
=====================================================

The own row acquisition_every_ratio times the loop model from the hold level on each ratio's
searched code, over every ratio of both ranges, against the 1.5 us that the datasheet asks you
to allow after ``done``. On the calibration bench's parameter sets of the clean-clone CI run of
6d77282 (model), the slowest ratio settles in 0.953 us at typical (range 0, ratio 35), 2.317 us at
slow_cold (range 1, ratio 63) and 0.346 us at fast_hot (range 1, ratio 48). Slow_cold misses.
With the pump gain taken from its charge per event (doc/notes/model-agreement-pump-charge.rst),
the clean-clone CI run of a418fe4 gives 1.103, 2.452 and 0.465 us (model), with the same ratio
setting the figure at slow_cold. The attempts below were run on the parameter sets of 6d77282.

Cause: two things meet at slow_cold. First, range 1 reaches only 1222 MHz on code 15 at the hold
level, so ratio 63 (1260 MHz) starts 98 mV below its lock voltage of 0.691 V. Every other ratio
starts within about half a code step, which is 46 to 52 mV at slow_cold for the ratios near a
code's edge (ratios 33, 47 and 62 take 1.53, 1.64 and 1.67 us). Second, slow_cold has the
loop's lowest gain (Icp 28.3 uA, Kvco/f down to 0.31 /V), and the filter's zero at R·C1 = 1.08 us
leaves a slow tail whose height grows with the start step. The model shows no cycle slip at
ratio 63: the phase error peaks at 5 ns, the frequency overshoots to +0.36 % at 1 us and then
decays with a time constant of about 1.3 us.

The limit on the other side is fast_hot, where the pump gives 53.5 uA and the crossover is
highest. The sampled loop's margin over Kvco/f of 0.30 to 0.60 /V (own row filter_margin) is
55.9 degrees there with today's filter, so the loop cannot be made faster at every corner.

Attempts, each on the same parameter sets (model) unless stated:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slowest, slow_cold
     - Least filter margin, fast_hot
     - Outcome
   * - 1. Larger R, for more bandwidth and damping: R times 1.15, 1.3, 1.5
     - 2.255, 2.149, 1.946 us
     - 51.0, 46.0, 39.7 degrees
     - the margin falls below 50 degrees long before slow_cold reaches 1.5 us
   * - 2. Smaller C1, for a shorter tail: C1 of 13 pF (0.36 times) with R unchanged
     - 1.388 us (1.444 us with Icp from the offset bench's charge slope)
     - 51.9 degrees
     - met in the model, but N = 48 from the hold level is then 0.151 % off at 0.65 us at
       slow_cold in the model (0.074 % today). The acquire bench on transistors with that
       filter (extracted PFD and pump, slow_cold, run on the branch of the attempt) ended
       0.159 % off at 0.65 us, so loop_corners would fail. Not taken. Larger C1 (1.5 and 2
       times) is slower: 2.686 and 2.849 us.
   * - 3. Every start centred: each ratio started half its code's local step from its lock
       voltage, on either side, which is the best that any hold level, search threshold or
       finer final step can give with this bank
     - 1.636 us (range 1, ratio 45, 52 mV)
     - unchanged
     - still above 1.5 us, and ratio 63 cannot be centred without more range at slow_cold

The row therefore stays in ``signoff/pending`` with its best figure, 2.317 us at slow_cold, and
the datasheet states the time to allow after ``done`` at each corner from the sign-off run.
Meeting it needs a narrower spread of loop gain over the corners (the pump's current follows
the bench's bias from 28 to 54 uA, and Kvco/f spans 0.31 to 0.59 /V) or a finer code step at
the top of range 1, both outside this filter.

The model figures of this note come from ``python3`` runs of ``tools/loopmodel.py``'s
``LoopModel.settle_us`` on the parameter files that the calibration bench wrote in that CI run,
with R or C1 scaled as listed.

The row uses the pump gain and the first event's charge that the calibration bench measures for
N = 48 from 0.6 V. The first event's charge moves steeply with the start voltage, and the hold
level lies 7 to 20 mV from 0.6 V at the corners, so each ratio's figure carries that
approximation.
