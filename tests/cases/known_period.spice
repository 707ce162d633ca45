* Known-period source for the measurement tests
* Generates known_period.data: fb at 19.2 MHz (52.0833 ns) with 100 ps edges, ref at 20 MHz.
* Regenerate with: cd tests/cases && ngspice -b known_period.spice
Vfb fb 0 pulse(0 1.2 10n 100p 100p 25.94165n 52.0833n)
Vref ref 0 pulse(0 1.2 10n 100p 100p 24.9n 50n)
Rfb fb 0 1k
Rref ref 0 1k
.control
set num_threads=1
tran 100p 400n 0 250p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata known_period.data v(fb) v(ref)
.endc
.end
