# ------------------------------------------------------------------
# zapsram8_draw.tcl: drawing procedures shared by the block scripts
# ------------------------------------------------------------------

# A rectangle in microns, from any two opposite corners
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box {*}[lmap value [list $xa $ya $xb $yb] {format %.3fum $value}]
    paint $layer
}

# A label needs paint of its own under it, so each one sits on a 0.1 um
# square inside the wire that it names.
proc tag {name layer x y} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc place {cell name x y orient} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
