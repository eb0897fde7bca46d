# ==============================================================================
# drc.tcl    detailed-route design rules on the final layout
# ==============================================================================

read_db $::env(LOGIC_ODB)
drt::check_drc -output_file $::env(LOGIC_DRC_REPORT)
