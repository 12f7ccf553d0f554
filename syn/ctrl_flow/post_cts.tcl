# ------------------------------------------------------------------
# post_cts.tcl: clock propagated once the tree stage has run
# ------------------------------------------------------------------
# SDC_FILE is unset by this stage, so the SDC comes under a name of its
# own. Read again, it times CLK through its placed net.
set ::clock_tree_built 1
source $::env(CTRL_FLOW_SDC)
