VCO reference start-up from a supply ramp

* supply ramped from zero in 100 ns, every node starting at zero
Vdd vdd 0 pwl(0 0 100n {vdd})

* pins from logic that follows the supply: code 0, low range, hold asserted
Vhold hds 0 pwl(0 0 100n {vdd})
Rhold hds hold 1k
Vband band 0 0
Rband0 band band0 1k
Rband1 band band1 1k
Rband2 band band2 1k
Rband3 band band3 1k
Rrange band range 1k

* vctrl on the pump's 0.25 pF and the buffer load on out
Xdut vctrl band0 band1 band2 band3 range hold out vdd 0 vco
Xc2 vctrl 0 cap_cmim w=12.9u l=12.9u
Cload out 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd out xdut.rb xdut.kick
set tstop = 1200n

* run the ramp and the settling
echo "ramping the supply in 100 ns"
tran 0.1n $tstop 0 20p uic

* take the final reference level from the last 100 ns and check that it has stopped moving
meas tran final avg xdut.rb from=1100n to=1200n
meas tran early avg xdut.rb from=1000n to=1100n
meas tran kickend avg xdut.kick from=1100n to=1200n
let drift = abs(final - early)/final
echo "reference level $&final V, drift over the last 200 ns $&drift, kick gate $&kickend V"

* find the last time the reference lies outside 5 percent of its final level
* Every node starts at zero, so a reference that never left zero ends with k at the last sample and fails below.
let upper = 1.05*final
let lower = 0.95*final
let outside = (xdut.rb gt upper) | (xdut.rb lt lower)
let n = length(outside)
let k = n - 1
while (k gt 0) and (outside[k] eq 0)
  let k = k - 1
end
let settled = time[k] - 100e-9
if settled lt 0
  let settled = 0
end
let start_ns = settled*1e9

* count the ring's edges after the start
let half = v(vdd)[n-1]/2
meas tran tfirst when v(out)=$&half td=1100n rise=1
meas tran tlast when v(out)=$&half rise=last
let cycles = 0
if (tfirst gt 1100n) and (tlast gt tfirst)
  meas tran tsecond when v(out)=$&half td=1100n rise=2
  let cycles = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
end
let fring = 0
if cycles gt 10
  let fring = cycles/(tlast - tfirst)/1e6
end
echo "ring after the start: $&cycles periods from 1100 ns, $&fring MHz"

* refuse a figure from a reference that never started, still moves, or a ring that stands
if (final lt 0.1) or (drift gt 0.01) or (kickend gt 0.2) or (cycles le 10) or (k ge n - 1)
  echo "reference or ring did not start"
  let start_ns = 1e9
end
echo "reference_start_ns = $&start_ns"
echo "ring_start_mhz = $&fring"
.endc
.end
