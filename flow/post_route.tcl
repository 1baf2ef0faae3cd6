# ANTENNAS AFTER ROUTING
# Diodes placed now have no pin access in the database, so the reroute runs
# its own instead of the -no_pin_access of the first pass.
set passes 0
while { [check_antennas] && $passes < 5 } {
  if { ![repair_antennas] } {
    break
  }
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log -droute_end_iter 64 -verbose 1
  incr passes
}
