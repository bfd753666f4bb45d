#------------------------------------------------------------------------------
# routed_checks.tcl
# Routing and antenna checks of the final layout
#------------------------------------------------------------------------------

# Final layout, fill included
read_db $::env(FLOW_RESULTS)/6_final.odb

# Routing rules
drt::check_drc -output_file $::env(CHECK_DIR)/final_drc.rpt

# Antenna rules
check_antennas -report_file $::env(CHECK_DIR)/final_antennas.rpt
