Bench: a VCO run without the divider never finished
===================================================

A VCO tuning run with the divider removed to save time left the fb net with only
capacitors on it. ngspice took more than ten minutes on 30 ns instead of 9 s.

Fix: the tuning runs keep the whole divider, which is the VCO's real load (it moves the
frequency by only 0.06 %, but it is what the core has), and no net of a bench is left
with capacitors alone.
