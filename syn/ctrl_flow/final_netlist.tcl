# ------------------------------------------------------------------
# final_netlist.tcl: logic netlist of the final database
# ------------------------------------------------------------------
# Only the platform's tap and fill cells are left out, so that a diode,
# decap or any other cell the flow adds shows against the synthesised
# netlist.
write_verilog -remove_cells $::env(CTRL_FLOW_PHYSICAL_CELLS) \
  $::env(RESULTS_DIR)/6_final_logic.v
