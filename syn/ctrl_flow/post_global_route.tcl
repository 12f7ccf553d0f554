# ------------------------------------------------------------------
# post_global_route.tcl: clock waveform restored after global routing
# ------------------------------------------------------------------
# The stock stage recreates the clock with its period alone to write
# updated_clks.sdc, which drops the 4 ns high phase from every later
# stage. Reading the SDC again restores it before 5_1_grt.sdc is written.
set ::clock_tree_built 1
source $::env(CTRL_FLOW_SDC)
