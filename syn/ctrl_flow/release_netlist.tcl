# ------------------------------------------------------------------
# release_netlist.tcl: cells freed for the supply connections
# ------------------------------------------------------------------
# global_connect skips a held cell, so the cells are released after the
# floorplan's timing repair and held again once the power grid has tied
# their supply pins.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 0
}
foreach net [$block getNets] {
  $net setDoNotTouch 0
}
