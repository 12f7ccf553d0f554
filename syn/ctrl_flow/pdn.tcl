# ------------------------------------------------------------------
# pdn.tcl: the platform's power grid, one strap pair each way
# ------------------------------------------------------------------
# The platform's straps repeat every 27.2 um, so its grid needs a core
# about 28.8 um wide and tall (PDN-0185), and would set the controller's
# size rather than its cells. This grid keeps the platform's layers,
# widths and pins, with one VDD and one VSS strap each way, at a quarter
# and three quarters of the core.

# Global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Strap places
set core   [[ord::get_db_block] getCoreArea]
set micron [[ord::get_db_block] getDbUnitsPerMicron]
set strap  1.6
foreach {layer extent} [list met4 [$core dx] met5 [$core dy]] {
  set pitch($layer)  [expr {round($extent * 100.0 / $micron) / 100.0}]
  set offset($layer) [expr {round($pitch($layer) * 25.0) / 100.0}]
}

# Grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width $strap -pitch $pitch(met4) -offset $offset(met4)
add_pdn_stripe -grid {grid} -layer {met5} -width $strap -pitch $pitch(met5) -offset $offset(met5)
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
