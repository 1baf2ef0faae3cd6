# FIGURES OF THE ROUTED LOGIC
# Run through the flow's own "make run", so the platform's variables are set.
# Every corner reads the extracted parasitics of the routed block, and the SDC
# carries the 5 % derates.
define_corners {*}$::env(CORNERS) typical
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_liberty -corner typical $::env(TYP_LIB_FILE)

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PUFLOC_ROOT)/flow/pufloc_logic.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# TIMING
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts [format "flow.setup_slack_%s_ns = %.4f" $corner $setup]
  puts [format "flow.hold_slack_%s_ns = %.4f" $corner $hold]
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/pufloc_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/pufloc_hold_$corner.rpt
}

# ANTENNAS
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/pufloc_antennas.log]
puts "flow.antenna_violations = $antennas"

# POWER AT TYPICAL
# Both clocks run at 125 MHz from the SDC, and OpenSTA takes no activity on a
# clock port. Every other input toggles on a tenth of its clock's cycles, and
# the activities are propagated through the netlist.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -corner typical > $::env(REPORTS_DIR)/pufloc_power_typical.rpt
set total [lindex [sta::design_power [sta::find_scene typical]] 3]
puts [format "flow.logic_power_mw = %.4f" [expr {$total * 1e3}]]
