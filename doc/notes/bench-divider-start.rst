Bench: divider counted from an arbitrary start
==============================================

The first tuning and divider-ratio runs held align low for the whole run. From an
arbitrary start the chain of 2/3 cells needs up to about 90 input periods to fall into
its N cycle, while the runs discarded only the first 10 ns, so they could report a wrong
ratio that the divider does not have.

Fix: every VCO run pulses align high for its first 3 ns, as the band-select logic does
before each release.
