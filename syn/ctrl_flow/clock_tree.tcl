# ------------------------------------------------------------------
# clock_tree.tcl: no clock tree on CLK
# ------------------------------------------------------------------
# The benches simulate the synthesised netlist, which drives CLK straight
# to its latches and flops, so the tree builder leaves the net alone.
set_cts_config -skip_nets [get_nets CLK]
