# Block timing at one corner

# Read the routed block with the project's Liberty and the flow's parasitics
read_liberty $::env(BLOCK_LIB)
read_verilog $::env(BLOCK_RESULTS)/6_final.v
link_design $::env(BLOCK_DESIGN)
read_sdc $::env(BLOCK_RESULTS)/6_final.sdc
read_spef $::env(BLOCK_RESULTS)/6_final.spef

# Report the worst path and the slew and load checks
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -digits 3
report_check_types -max_slew -max_capacitance -violators -digits 3

# Print the figures that the block's tables read
set path [lindex [find_timing_paths -path_delay max] 0]
puts "figure worst_setup_slack_ns [format %.3f [get_property $path slack]]"
puts "figure worst_arrival_ns [format %.3f [expr {[$path data_arrival_time] * 1e9}]]"
puts "figure worst_startpoint [get_full_name [get_property $path startpoint]]"
puts "figure worst_endpoint [get_full_name [get_property $path endpoint]]"
set path [lindex [find_timing_paths -path_delay min] 0]
puts "figure worst_hold_slack_ns [format %.3f [get_property $path slack]]"
puts "figure max_slew_slack_ns [format %.3f [sta::max_slew_check_slack]]"
puts "figure max_capacitance_slack_pf [format %.4f [sta::max_capacitance_check_slack]]"
