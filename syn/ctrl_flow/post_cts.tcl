# ------------------------------------------------------------------
# post_cts.tcl: timing repair once the clock tree is built
# ------------------------------------------------------------------
# SDC_FILE is unset by this stage, so the SDC comes under a name of its
# own. Read again, it gives the recreated clock the tree's latency.
set ::clock_tree_built 1
source $::env(CTRL_FLOW_SDC)
estimate_parasitics -placement

repair_timing_helper

# Legalisation
source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
