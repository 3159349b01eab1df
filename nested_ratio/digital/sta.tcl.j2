# OpenSTA on {{ top }} at {{ corner }} ({{ check }} check), written by nested_ratio.digital.sta from this
# template; run: sta -no_init -exit sta.tcl
read_liberty {{ liberty }}
read_verilog {{ netlist }}
link_design {{ top }}
read_sdc {{ sdc }}
puts "NESTED_BEGIN check_setup"
check_setup -verbose
puts "NESTED_END check_setup"
report_checks -path_delay {{ path_delay }} -format full_clock_expanded -fields {slew cap} -digits 4 -group_path_count 3
report_worst_slack -{{ path_delay }} -digits 6
report_tns -{{ path_delay }} -digits 6
puts "NESTED_BEGIN violators"
report_check_types -max_slew -max_capacitance -violators -digits 6
puts "NESTED_END violators"
# every checked pin with its limit, value and slack (OpenSTA's counts above leave out an overshoot
# within its float tolerance, 1e-15 in SI units: 1 fF of capacitance; these lines are counted as printed)
puts "NESTED_BEGIN checks"
report_check_types -max_slew -max_capacitance -max_count 1000000 -digits 6
puts "NESTED_END checks"
puts "NESTED_COUNT max_slew [sta::max_slew_violation_count] max_capacitance [sta::max_capacitance_violation_count]"
