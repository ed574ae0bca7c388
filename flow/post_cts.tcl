# ---------------------------------------------------------------------------
# post_cts.tcl   Port budgets and timing repair after the tree
# ---------------------------------------------------------------------------

# SDC_FILE is unset in this stage, so the constraints come from PLL_CTRL_SDC.
# Read again with the tree built, the port budgets count from the registers'
# mean clock arrival at each corner.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
