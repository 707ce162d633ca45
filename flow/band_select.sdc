# Band select: timing constraints
# Times in ns, loads in pF (the kit's Liberty units).

current_design band_select

# The reference clock, 20 MHz. The flow reads the first period here for synthesis.
set clk_period 50.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# fb is the divided VCO clock that the counter counts. It is fastest at code 15 of the low range
# over N = 32, 1.08 GHz / 32 = 34 MHz at the fastest device crossing (Crossings section), so 20 ns bounds it with room.
create_clock -name fb -period 20.0 [get_ports fb]

# The two clocks are asynchronous, and every path between them is a designed crossing:
# - window enters the fb domain through the two-stage synchroniser window_meta, window_fb.
# - count_clear clears the fb counter asynchronously. It falls on the reference edge on which window
#   rises, and window_fb stays low for at least one more fb edge, so the counter holds zero whichever
#   fb edge sees the release.
# - count is read in the reference domain four reference periods (200 ns) after window falls. The
#   counter stops within two fb periods of that, which is sooner for fb above 10 MHz, so it is static.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb]

# Reference jitter and the tree's residual skew
set_clock_uncertainty 0.1 [all_clocks]

# 5 % derate on every cell and net delay: 5 % longer where a check takes it late (data and launch clock
# of setup and recovery, capture clock of hold and removal), 5 % shorter where it takes it early (the
# other side). Set here, the flow repairs against the derated timing.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the controller's registers on the reference clock, and rst_n is released
# on it, so each has 20 % of the period outside. The outputs drive the VCO's bank switches,
# the PFD's hold and the divider's align, each with 20 % of the period outside.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk_ref [get_ports {rst_n ratio[*] range}]
set_output_delay $io_delay -clock clk_ref [get_ports {band[*] hold align done error}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n ratio[*] range fb clk_ref}]
set_load 0.02 [all_outputs]
