# ------------------------------------------------------------------
# hold_netlist.tcl: every cell and signal net kept as synthesised
# ------------------------------------------------------------------
# This is set_dont_touch's flag. The resizer skips a held cell or net,
# and the database refuses to reconnect a held cell's pins (ODB-0370).
# The supply nets stay free, because global_connect skips a held net.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} {
    $net setDoNotTouch 1
  }
}
