#------------------------------------------------------------------------------
# power.tcl
# Routed logic power from simulated activity
#------------------------------------------------------------------------------

# Routed design, typical library
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(POWER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Activity
read_vcd -scope power_stimulus/channel $::env(POWER_VCD)
report_activity_annotation -report_unannotated

# Power
report_power -digits 4
