# Sign-off timing of the routed bg_cal at one Liberty corner, in a session of its own
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# Parasitics
# OpenRCX has one rule set for this kit: we scale it by 1.11 (slow) and 0.89 (fast)
# to get the max and min RC corners.
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC's loads are timed only after the SPEF is read again
read_spef $::env(FLOW_SPEF)

report_checks -path_delay $::env(FLOW_CHECK) -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack = [sta::format_time [sta::worst_slack_cmd $::env(FLOW_CHECK)] 4]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# Die of the routed block
lassign [ord::get_die_area] x0 y0 x1 y1
puts "die_width_um = [expr {$x1 - $x0}]"
puts "die_height_um = [expr {$y1 - $y0}]"

# Antenna rule of the routed nets
check_antennas
puts "antenna_violations = [ant::antenna_violation_count]"
