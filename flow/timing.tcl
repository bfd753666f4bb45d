#------------------------------------------------------------------------------
# timing.tcl
# Routed timing of the channel logic at one corner
#------------------------------------------------------------------------------

# Routed design
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Clock period timed
puts "clock period clk [get_property [get_clocks clk] period]"

# Constraint coverage
check_setup -verbose -unconstrained_endpoints

# Worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
