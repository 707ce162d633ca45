# Final checks of the routed band select, run by the flow bench through the flow's run target,
# so that the flow's own variables (CORNERS, their Liberty, RESULTS_DIR) are set.
# Each figure is printed on a line 'result NAME VALUE'; the bench reads them all, and the last line
# says that the script got to its end.

source $::env(SCRIPTS_DIR)/load.tcl
# Liberty at each of CORNERS (slow and fast), then the final database and SDC
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

# Wires from the final layout. The kit's extraction rules have one process corner, so both
# Liberty corners read the same extracted SPEF.
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Derate: every cell and net delay 5 % longer where a check takes it late (data and launch clock of
# setup and recovery, capture clock of hold and removal) and 5 % shorter where it takes it early.
# The SDC sets the same, so the flow repaired against it; it is set again here, since the printed
# slacks must carry it whatever the written SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner $::env(CORNERS) {
  puts "result setup_$corner [format %.4f [worst_slack -corner $corner -max]]"
  puts "result hold_$corner [format %.4f [worst_slack -corner $corner -min]]"
}

# Liberty's and the SDC's electrical limits at both corners; the report names any violator
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "result electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# Antenna rule on the routed wires: the number of violating nets
puts "result antenna [check_antennas -verbose]"

# Placement legality, fillers included, and nets left unrouted
puts "result placement [catch {check_placement -verbose} message]"
if { $message ne "" } {
  puts "check_placement: $message"
}
puts "result unrouted [expr {![design_is_routed -verbose]}]"

puts "result end 1"
