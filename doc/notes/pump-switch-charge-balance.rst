Pump: UP and DN charge at equal switch edges
============================================

The pump's mirrors are switched in their sources and parked on vhalf while idle. With the
PFD's edges aligned at the pump's pins, the charge of each side per event should be the
same, and the static phase offset should be near zero.

With the first cut of the shared drive (8u switches on both sides), the offset bench read
52.1, 66.0 and 36.3 ps at typical, slow_cold and fast_hot (schematic). The old PFD had hidden
most of this by letting dn rise about 25 ps after upb fell.

Cause: almost no current reaches the output during the pulse, because each mirror first
draws its own channel charge from its cascode node. The output charge arrives after the
switch opens, while the cascode node recovers. The 8u PMOS switch fills the PMOS mirror's
source more slowly than the 8u NMOS switch fills the NMOS mirror's. At typical and zero skew,
UP delivered 9.9 fC and DN 12.2 fC within 29 ns of the edge (schematic, buffered drive). The
reset pulse has little part in it: 15 fF more on the reset node at fast_hot lengthened the
pulse by 15 ps and moved the net charge by 0.02 fC.

Fix: the charge is balanced in the pump, not by skewing the PFD's edges again.

- The UP switch is 20u, and its replica in the PMOS reference leg is too, so that the
  reference still copies the output leg's drop.
- The UP park switch is 16u, which added about 0.2 fC to UP's charge at typical within the
  same 29 ns.
- The PFD's spare output on the DN side carries a 24u PMOS load in place of 12u.

Offset bench results (schematic) on the way:

.. list-table::
   :header-rows: 1

   * - UP switch
     - typical
     - slow_cold
     - fast_hot
   * - 8u, first cut of the drive
     - 52.1 ps
     - 66.0 ps
     - 36.3 ps
   * - 24u, UP park 16u, buffered drive
     - -3.3 ps
     - -20.5 ps
     - -3.0 ps
   * - 20u, UP park 16u, buffered drive
     - 3.7 ps
     - -9.3 ps
     - 1.4 ps

A negative figure means that fb must lead ref, so that UP delivers more. In the last row,
typical and slow_cold were run with a 2.5u pull-up in the reset delay and fast_hot with the
final 2u one (see the note on the reset pulse at fast_hot). A switch wider than 20u moves
slow_cold further negative.

The sign-off run of ``signoff/pfd.toml`` (extracted PFD and pump, final sizes) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - static_phase_offset_ps
     - balance_skew_ps
     - drive_skew_ps
   * - typical
     - 2.8
     - 2.8
     - -1.6
   * - slow_cold
     - 23.4
     - -23.4
     - -3.1
   * - fast_hot
     - 0.3
     - 0.3
     - 0.5

Every corner meets the 40 ps row, but slow_cold misses the 10 ps aim. On the extracted
netlist, aligning the edges at slow_cold (drive_skew from 14.0 to -3.1 ps) moved its offset
from -19.0 to -23.4 ps. Most of that came with the narrower inverter path, which alone read
-22.7 ps. Halving the UP park switch to 8u read 0.9 ps at slow_cold on the schematic with the
earlier drive sizes, but -29.3 ps on the extracted netlist with the final ones, so it was not
applied. The slow_cold offset is left open against the aim.

The mismatch run of the pump bench (20 samples at each corner, extracted) read at worst
4.53 % at slow_cold in the sign-off run of ``signoff/chargepump.toml``, against the 8 % row.
