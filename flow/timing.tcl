# lux_sar timing of the routed layout at one corner, run by scripts/flow_sar.py
read_liberty $::env(LUX_LIBERTY)
read_db $::env(LUX_RESULTS)/6_final.odb
read_sdc $::env(LUX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LUX_RESULTS)/6_final.spef

# derates
# We set them again after the SDC, so that the figures carry the 5 % derates whatever it holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units

# constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4

# figures
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
