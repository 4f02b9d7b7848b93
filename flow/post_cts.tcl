# The port budgets count from the built tree, so the SDC is read again before
# repair. The flow has dropped SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(TIMING_SDC)

source $::env(DESIGN_DIR)/padding.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
