# ------------------------------------------------------------------
# tie_padding.tcl: a clear site each side of conb_1
# ------------------------------------------------------------------
# conb_1 beside some cells breaks the kit's npc.2 rule, so each tie cell
# keeps one site clear on either side through every legalisation.
set tie_cells [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__conb_1" *]
if {[llength $tie_cells]} {
  puts "Padding [llength $tie_cells] tie cells by one site each side"
  set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
