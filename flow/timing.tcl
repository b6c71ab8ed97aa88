# ROUTED BLOCK AT ONE CORNER
# Only this corner's Liberty is read, so no other corner's delays mix in. The derate is in the SDC.
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -from [get_ports RST_N] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
# sta::worst_slack is in ns, the Liberty time unit
puts "corner $::env(CORNER) setup_slack [format %.4f [sta::worst_slack -max]]"
puts "corner $::env(CORNER) hold_slack [format %.4f [sta::worst_slack -min]]"

# ELECTRICAL
puts "corner $::env(CORNER) max_slew_violations [sta::max_slew_violation_count]"
puts "corner $::env(CORNER) max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "corner $::env(CORNER) max_fanout_violations [sta::max_fanout_violation_count]"

# ANTENNA
puts "corner $::env(CORNER) antenna_violations [check_antennas]"
