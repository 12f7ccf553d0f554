# ------------------------------------------------------------------
# zapsram8_corner.tcl: core_ctrl and predecoders at the spine crossing
# ------------------------------------------------------------------
# Run by `make build/layout/corner/zapsram8_corner.gds` in
# build/layout/corner with the kit's sky130A.magicrc. Coordinates are in
# microns on the 5 nm grid, with the row slices above y = 0 and the
# column slices right of x = 0.

drc off
snap internal

source [file join [file dirname [info script]] zapsram8_draw.tcl]

# ------------------------------------------------------------------
# Row cross-section
# ------------------------------------------------------------------
# Each row is an n strip over its VSS rail, a routing channel of metal 1
# tracks and a p strip under its VDD rail, given here upright with the
# VSS rail at y = 0. Devices grow from the channel side of their strip.
# Gate contacts sit in a row on either side of the channel, and local
# interconnect crosses the channel to reach the tracks.
set rail_gap   0.40
set pc_gap     0.36
set pitch      0.40
set left      -20.00

# Rows from the top, with their strip heights and tracks. The
# predecoder row runs on VDD_ROW, the others on VDD_CTRL.
#   row        n_height  p_height  tracks  flipped
set row_table {
    predecode  2.00      2.00      9       0
    address    0.84      1.68      7       1
    enables    1.68      2.00      7       0
    replica    1.11      2.00      5       1
    done       2.00      2.00      7       0
}

# An upright row's VDD rail is at its top, a flipped row's at its bottom.
# Rows pair about their shared rails, and the top rail is 0.9 um under
# the row slices' bottom rail.
set top_rail -0.90
set y $top_rail
foreach {name n_height p_height tracks flipped} $row_table {
    set n_edge   [expr {$rail_gap + $n_height}]
    set n_pc     [expr {$n_edge + $pc_gap}]
    set first    [expr {$n_pc + $pitch}]
    set p_pc     [expr {$first + $pitch * $tracks}]
    set p_edge   [expr {$p_pc + $pc_gap}]
    set height   [expr {$p_edge + $p_height + $rail_gap}]
    if {$flipped} {
        set base  $y
        set y     [expr {$y - $height}]
        set sign -1
    } else {
        set y     [expr {$y - $height}]
        set base  $y
        set sign  1
    }
    dict set row $name [dict create base $base sign $sign n_edge $n_edge n_pc $n_pc \
        first $first p_pc $p_pc p_edge $p_edge n_height $n_height p_height $p_height]
}
set bottom_rail $y

# A row's local y, upright, to the layout's y
proc ry {name y} {
    set r [dict get $::row $name]
    expr {[dict get $r base] + [dict get $r sign] * $y}
}
proc rv {name key} {
    dict get $::row $name $key
}
proc track_y {name index} {
    expr {[rv $name first] + $::pitch * $index}
}

# A rectangle in a row's local coordinates
proc rrect {name layer x1 y1 x2 y2} {
    rect $layer $x1 [ry $name $y1] $x2 [ry $name $y2]
}
proc square {name layer x y half} {
    rrect $name $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------
# A stage is a list of columns from left to right. A contact column
# {c N P} names the net of its n and p diffusion contacts; "~" continues
# the diffusion without a contact and "" leaves it out. A gate column
# {g N P Ln Lp Wn Wp side} names the gate nets of its n and p devices
# and their sizes; side puts the contact of a shared gate on the n or p
# row, or on "rail" to tie the gate to the VDD rail beyond its device.
# A split gate marked "from" carries its n gate in poly across the
# channel to the p gate of the one marked "to".
# A net on both sides of a contact column crosses the channel in local
# interconnect; its other contacts join it in metal 1 over their strip.
proc gate_length {column} {
    lassign $column kind n p ln lp
    expr {max($n eq "" ? 0 : $ln, $p eq "" ? 0 : $lp)}
}
proc pad_half {column} {
    expr {max(0.135, [gate_length $column] / 2.0)}
}
proc is_strap {column} {
    lassign $column kind n p
    expr {$n eq $p && $n ni {"" "~" VSS VDD}}
}

# Column centres: 0.36 um from a gate to a crossing column, 0.24 um to
# any other contact, 0.48 um between gates with a junction between them.
proc column_x {x0 columns} {
    set xs {}
    set x $x0
    set last ""
    set gate ""
    foreach column $columns {
        if {$last ne ""} {
            set a [lindex $last 0]
            set b [lindex $column 0]
            if {$a eq "g" && $b eq "g"} {
                set step [expr {max([pad_half $last] + [pad_half $column] + 0.21, 0.48)}]
            } elseif {$a eq "g"} {
                set step [expr {max([is_strap $column] ? 0.36 : 0.24, 0.14 + [gate_length $last] / 2.0)}]
            } else {
                set step [expr {max([is_strap $last] ? 0.36 : 0.24, 0.14 + [gate_length $column] / 2.0)}]
            }
            set x [expr {round(($x + $step) * 200) / 200.0}]
            # a wider neighbour's diffusion reaches 0.25 um past its gate
            # and stays 0.075 um from this one
            if {$b eq "g" && $gate ne "" && [lrange $gate 5 6] ne [lrange $column 5 6]} {
                set least [expr {$gate_x + ([gate_length $gate] + [gate_length $column]) / 2.0 + 0.325}]
                set x [expr {max($x, round($least * 200) / 200.0)}]
            }
        }
        if {[lindex $column 0] eq "g"} {
            set gate   $column
            set gate_x $x
        }
        lappend xs $x
        set last $column
    }
    return $xs
}

# Width of a side's device at column index i, 0 where there is none
proc side_width {columns i side} {
    set column [lindex $columns $i]
    if {[lindex $column 0] ne "g"} {
        return 0
    }
    lassign $column kind n p ln lp wn wp
    if {$side eq "n"} {
        return [expr {$n eq "" ? 0 : $wn}]
    }
    expr {$p eq "" ? 0 : $wp}
}

# A stage in row name from x0; its pins go to ::pin(stage,...)
proc stage {name stage x0 columns} {
    set xs [column_x $x0 $columns]
    set count [llength $columns]
    foreach side {n p} {
        set edge [rv $name ${side}_edge]
        set dir  [expr {$side eq "n" ? -1 : 1}]
        set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
        # diffusion, gate by gate, at least 0.25 um past its poly where
        # a neighbour is narrower, and its ends past the end contacts
        for {set i 0} {$i < $count} {incr i} {
            set w [side_width $columns $i $side]
            if {$w == 0} continue
            set x    [lindex $xs $i]
            set half [expr {[lindex [lindex $columns $i] [expr {$side eq "n" ? 3 : 4}]] / 2.0 + 0.25}]
            set xa [expr {min([lindex $xs [expr {$i - 1}]], $x - $half)}]
            set xb [expr {max([lindex $xs [expr {$i + 1}]], $x + $half)}]
            rrect $name $diff $xa $edge $xb [expr {$edge + $dir * $w}]
        }
        for {set i 0} {$i < $count} {incr i} {
            set column [lindex $columns $i]
            if {[lindex $column 0] ne "c"} continue
            set net [lindex $column [expr {$side eq "n" ? 1 : 2}]]
            if {$net in {"" "~"}} continue
            set w {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $count && [side_width $columns $j $side] > 0} {
                    lappend w [side_width $columns $j $side]
                }
            }
            set w [tcl::mathfunc::min {*}$w]
            set x [lindex $xs $i]
            rrect $name $diff [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + $dir * $w}]
            # contacts from the channel side inwards, 0.34 apart
            set first [expr {$edge + $dir * 0.06}]
            set last  $first
            for {set y $first} {$dir * ($y + $dir * 0.17 - $edge) <= $w - 0.06 + 0.001} {set y [expr {$y + $dir * 0.34}]} {
                set cut [expr {$side eq "n" ? "ndc" : "pdc"}]
                rrect $name $cut [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $dir * 0.17}]
                set last [expr {$y + $dir * 0.17}]
            }
            set inner [expr {$last + $dir * 0.08}]
            set outer [expr {$first - $dir * 0.08}]
            if {$net in {VSS VDD}} {
                set rail [expr {$side eq "n" ? 0 : [rv $name p_edge] + [rv $name p_height] + $::rail_gap}]
                rrect $name li [expr {$x - 0.085}] $outer [expr {$x + 0.085}] $rail
            } elseif {[is_strap $column]} {
                if {$side eq "n"} {
                    set top [expr {[rv $name p_edge] + 0.02}]
                    rrect $name li [expr {$x - 0.085}] $inner [expr {$x + 0.085}] $top
                }
                if {$side eq "p"} {
                    rrect $name li [expr {$x - 0.085}] $outer [expr {$x + 0.085}] $inner
                    lappend ::pin($stage,out) $x
                }
            } else {
                rrect $name li [expr {$x - 0.085}] $outer [expr {$x + 0.085}] $inner
            }
            lappend joins($side,$net) $x
        }
        # parallel contacts of one net join in metal 1 over the strip
        set join_y [expr {$edge + $dir * 0.145}]
        foreach key [array names joins $side,*] {
            set net [lindex [split $key ,] 1]
            if {$net in {VSS VDD} || [llength $joins($key)] < 2} continue
            set xa [tcl::mathfunc::min {*}$joins($key)]
            set xb [tcl::mathfunc::max {*}$joins($key)]
            foreach x $joins($key) {
                square $name mcon $x $join_y 0.085
            }
            rrect $name m1 [expr {$xa - 0.145}] [expr {$join_y - 0.13}] [expr {$xb + 0.145}] [expr {$join_y + 0.13}]
        }
    }
    # gates, their poly and their contacts
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[lindex $column 0] ne "g"} continue
        lassign $column kind n p ln lp wn wp side
        set x [lindex $xs $i]
        set n_edge [rv $name n_edge]
        set p_edge [rv $name p_edge]
        set middle [expr {([rv $name n_pc] + [rv $name p_pc]) / 2.0}]
        set n_top  $middle
        set p_low  $middle
        if {$n ne "" && $p ne "" && $n ne $p} {
            set n_top [expr {[rv $name n_pc] + 0.165}]
            set p_low [expr {[rv $name p_pc] - 0.165}]
            if {$side eq "from"} {
                set n_top [expr {$middle + 0.075}]
                set ::cross($stage,from) $x
            }
            if {$side eq "to"} {
                set p_low [expr {$middle - 0.075}]
                set ::cross($stage,to) $x
            }
        }
        if {$n ne ""} {
            rrect $name poly [expr {$x - $ln / 2}] [expr {$n_edge - $wn - 0.13}] [expr {$x + $ln / 2}] $n_top
            rrect $name nfet [expr {$x - $ln / 2}] [expr {$n_edge - $wn}] [expr {$x + $ln / 2}] $n_edge
        }
        if {$p ne ""} {
            set p_top [expr {$p_edge + $wp + 0.13}]
            if {$side eq "rail"} {
                set p_top [expr {$p_edge + $wp + $::pc_gap + 0.165}]
            }
            rrect $name poly [expr {$x - $lp / 2}] $p_low [expr {$x + $lp / 2}] $p_top
            rrect $name pfethvt [expr {$x - $lp / 2}] $p_edge [expr {$x + $lp / 2}] [expr {$p_edge + $wp}]
        }
        if {$n ne "" && $p ne "" && $n eq $p} {
            set sides [list $side]
        } else {
            set sides {}
            if {$n ne ""} { lappend sides n }
            if {$p ne ""} { lappend sides p }
        }
        if {$side eq "to"} {
            set sides [lsearch -all -inline -not $sides p]
        }
        foreach s $sides {
            set half [pad_half $column]
            if {$s eq "rail"} {
                set y [expr {$p_edge + $wp + $::pc_gap}]
                set rail [expr {$p_edge + [rv $name p_height] + $::rail_gap}]
                set next [lindex $xs [expr {$i + 1}]]
                rrect $name poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
                square $name pc $x $y 0.085
                rrect $name li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$next + 0.085}] $rail
                continue
            }
            set y [rv $name ${s}_pc]
            rrect $name poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
            square $name pc $x $y 0.085
            rrect $name li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
            set net [expr {$s eq "n" ? $n : $p}]
            lappend ::pin($stage,$net) [list $x $s]
        }
    }
    if {[info exists ::cross($stage,to)]} {
        set y [expr {([rv $name n_pc] + [rv $name p_pc]) / 2.0}]
        rrect $name poly [expr {$::cross($stage,from) - 0.075}] [expr {$y - 0.075}] \
            [expr {$::cross($stage,to) + 0.075}] [expr {$y + 0.075}]
    }
    return [lindex $xs end]
}

# Stages from x0 to the right, 0.575 um from contact to contact
proc stages {name x0 list} {
    set x $x0
    foreach {stage columns} $list {
        set x [expr {[stage $name $stage $x $columns] + 0.575}]
    }
    return [expr {$x - 0.575}]
}

# An inverter in fingers, its contacts alternating supply and output
proc inverter {in out wn wp {fingers 1} {length 0.15}} {
    set columns [list {c VSS VDD}]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend columns [list g $in $in $length $length $wn $wp n]
        lappend columns [expr {$i % 2 ? {c VSS VDD} : [list c $out $out]}]
    }
    return $columns
}

# A NAND2 with a next to the output, b next to VSS
proc nand2 {a b out wn wp} {
    list [list c VSS $out] [list g $b $b 0.15 0.15 $wn $wp n] {c ~ VDD} \
        [list g $a $a 0.15 0.15 $wn $wp n] [list c $out $out]
}

# ------------------------------------------------------------------
# Rails, taps and wells
# ------------------------------------------------------------------
# Each row's rails run its whole width in metal 1 over a tap strip, with
# tap contacts and metal 1 contacts every 0.48 um. The n-well stops
# 1.3 um short of the column slices' wells at x = 0, which sit on VDD_COL.
proc rails {name x1 x2} {
    set vdd   [expr {[rv $name p_edge] + [rv $name p_height] + $::rail_gap}]
    set right [expr {min($x2 + 0.45, -1.30)}]
    set end   [expr {$right - 0.18}]
    foreach {y tap contact} [list 0 psd psc $vdd nsd nsc] {
        rrect $name $tap [expr {$x1 - 0.25}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
        rrect $name li   [expr {$x1 - 0.25}] [expr {$y - 0.085}] $end [expr {$y + 0.085}]
        rrect $name m1   [expr {$x1 - 0.4}] [expr {$y - 0.17}] [expr {$x2 + 0.4}] [expr {$y + 0.17}]
        for {set x $x1} {$x + 0.205 <= $end + 0.001} {set x [expr {$x + 0.48}]} {
            square $name $contact $x $y 0.085
            square $name mcon $x $y 0.085
        }
    }
    rrect $name nwell [expr {$x1 - 0.45}] [expr {[rv $name p_edge] - 0.34}] $right [expr {$vdd + 0.34}]
}

# ------------------------------------------------------------------
# Wordline load
# ------------------------------------------------------------------
# The replica write wordline's 34 write access gates, two on each poly
# column over two strips of n diffusion tied to VSS.
proc wordline_load {name x0 columns} {
    set edge [rv $name n_edge]
    set strips [list $edge [expr {$edge - 0.69}]]
    set x_end [expr {$x0 + 0.48 * $columns}]
    foreach top $strips {
        rrect $name ndiff [expr {$x0 - 0.145}] [expr {$top - 0.42}] [expr {$x_end + 0.145}] $top
    }
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$x0 + 0.48 * $i}]
        foreach top $strips {
            rrect $name ndc [expr {$x - 0.085}] [expr {$top - 0.295}] [expr {$x + 0.085}] [expr {$top - 0.125}]
        }
        rrect $name li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$edge - 0.045}]
    }
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$x0 + 0.48 * $i + 0.24}]
        rrect $name poly [expr {$x - 0.075}] [expr {$edge - 1.24}] [expr {$x + 0.075}] [expr {[rv $name n_pc] + 0.165}]
        foreach top $strips {
            rrect $name nfet [expr {$x - 0.075}] [expr {$top - 0.42}] [expr {$x + 0.075}] $top
        }
    }
    # one poly bar joins the gates at their contact row
    set y [rv $name n_pc]
    set x [expr {$x0 + 0.24}]
    rrect $name poly [expr {$x0 + 0.105}] [expr {$y - 0.165}] [expr {$x_end - 0.105}] [expr {$y + 0.165}]
    square $name pc $x $y 0.085
    rrect $name li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    lappend ::pin(load,WWL_R) [list $x n]
    return $x_end
}

# ------------------------------------------------------------------
# Routing procedures
# ------------------------------------------------------------------
# A net in a row takes one metal 1 track from its leftmost to its
# rightmost point. A point is STAGE.out for the stage's crossing
# outputs, STAGE.NET for its gates on NET, or @X for a via down from a
# metal 2 riser at X. Gate contacts reach the track in local
# interconnect from their own side of the channel.
proc route {name table} {
    foreach {net index points} $table {
        set y [track_y $name $index]
        set xs {}
        foreach point $points {
            if {[string index $point 0] eq "@"} {
                set x [string range $point 1 end]
                via $x [ry $name $y]
                lappend ::drop($net) [list $x [ry $name $y]]
                lappend xs $x
                continue
            }
            lassign [split $point .] stage key
            if {![info exists ::pin($stage,$key)]} {
                error "no pin $stage.$key"
            }
            foreach item $::pin($stage,$key) {
                lassign $item x side
                square $name mcon $x $y 0.085
                lappend xs $x
                if {$side eq ""} continue
                set pc [rv $name ${side}_pc]
                rrect $name li [expr {$x - 0.085}] [expr {min($pc - 0.165, $y - 0.085)}] \
                    [expr {$x + 0.085}] [expr {max($pc + 0.165, $y + 0.085)}]
                lappend ::gate_li($name,$x) [list $side $index $net]
            }
        }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        foreach other [array names ::segment $name,$index,*] {
            lassign $::segment($other) oa ob onet
            if {$xa < $ob + 0.14 && $oa < $xb + 0.14} {
                error "$name track $index: $net meets $onet"
            }
        }
        set ::segment($name,$index,$net) [list $xa $xb $net]
        rrect $name m1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
    }
    # split gates: the n gate's track lies below the p gate's
    foreach key [array names ::gate_li $name,*] {
        set n_index -1
        set p_index 99
        foreach item $::gate_li($key) {
            lassign $item side index net
            if {$side eq "n"} { set n_index [expr {max($n_index, $index)}] }
            if {$side eq "p"} { set p_index [expr {min($p_index, $index)}] }
        }
        if {$n_index >= $p_index} {
            error "$key: gate contacts of both sides meet"
        }
    }
}

# A via from metal 1 to metal 2, its metal 1 pad along the track and its
# metal 2 pad along the riser
proc via {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal 2 risers, 0.26 um wide, from y1 to y2; any two that share a
# stretch of height stay 0.4 um apart
proc riser {net x y1 y2} {
    set ya [expr {min($y1, $y2) - 0.16}]
    set yb [expr {max($y1, $y2) + 0.16}]
    foreach {other item} [array get ::risers] {
        lassign $item ox oa ob
        if {[lindex [split $other ,] 0] ne $net && abs($ox - $x) < 0.399 && $ya < $ob && $oa < $yb} {
            error "riser $net at $x meets $other"
        }
    }
    set ::risers($net,$x,$ya) [list $x $ya $yb]
    rect m2 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
}

# A riser through all the drops of a net at each x
proc risers {net} {
    foreach item $::drop($net) {
        lassign $item x y
        lappend heights($x) $y
    }
    foreach x [array names heights] {
        riser $net $x [tcl::mathfunc::min {*}$heights($x)] [tcl::mathfunc::max {*}$heights($x)]
    }
}

# ------------------------------------------------------------------
# Predecoder
# ------------------------------------------------------------------
# Input inverters, then the four NAND2 of each address pair. Each NAND
# has the inverted low address bit next to its output, as in the
# schematic.
load zapsram8_predecoder -silent

set predecode_right [stages predecode $left [list \
    inv0  [inverter A0 A0_N 0.42 0.84] \
    inv1  [inverter A1 A1_N 0.42 0.84] \
    pl0   [nand2 A0_N A1_N PL_N0 1.0 1.0] \
    pl1   [nand2 A0   A1_N PL_N1 1.0 1.0] \
    pl2   [nand2 A0_N A1   PL_N2 1.0 1.0] \
    pl3   [nand2 A0   A1   PL_N3 1.0 1.0] \
    inv2  [inverter A2 A2_N 0.42 0.84] \
    inv3  [inverter A3 A3_N 0.42 0.84] \
    ph0   [nand2 A2_N A3_N PH_N0 1.0 1.0] \
    ph1   [nand2 A2   A3_N PH_N1 1.0 1.0] \
    ph2   [nand2 A2_N A3   PH_N2 1.0 1.0] \
    ph3   [nand2 A2   A3   PH_N3 1.0 1.0] \
]]
rails predecode $left $predecode_right

# The risers of the address bits come up from core_ctrl, and the outputs
# go up to the row slices' spines from their drops here.
route predecode {
    A0     0  {inv0.A0 pl1.A0 pl3.A0 @-14.30}
    A2     0  {inv2.A2 ph1.A2 ph3.A2 @-6.20}
    A0_N   1  {inv0.out pl0.A0_N pl2.A0_N}
    PL_N3  1  {pl3.out @-4.57}
    A1     2  {inv1.A1 pl2.A1 pl3.A1 @-12.95}
    A2_N   2  {inv2.out ph0.A2_N ph2.A2_N}
    A1_N   3  {inv1.out pl0.A1_N pl1.A1_N}
    PL_N1  3  {pl1.out @-6.50}
    PH_N2  3  {ph2.out @-2.16}
    PL_N0  4  {pl0.out @-7.10}
    PH_N1  4  {ph1.out @-3.37}
    PL_N2  5  {pl2.out @-5.17}
    PH_N3  5  {ph3.out @-1.56}
    A3     6  {inv3.A3 ph2.A3 ph3.A3 @-8.50}
    A3_N   7  {inv3.out ph0.A3_N ph1.A3_N}
    PH_N0  8  {ph0.out @-3.97}
}

# The rails reach the supply risers at the right edge.
rect m1 $predecode_right [expr {[ry predecode 0] - 0.17}] -0.70 [expr {[ry predecode 0] + 0.17}]
set predecode_vdd [ry predecode [expr {[rv predecode p_edge] + [rv predecode p_height] + $rail_gap}]]
rect m1 $predecode_right [expr {$predecode_vdd - 0.17}] -0.20 [expr {$predecode_vdd + 0.17}]
via -0.96 [ry predecode 0]
via -0.36 $predecode_vdd
save zapsram8_predecoder

# ------------------------------------------------------------------
# core_ctrl
# ------------------------------------------------------------------
load zapsram8_core_ctrl -silent

# address hold: ADDRESS_OPEN, its inverse and the four address latches,
# each a clocked inverter and its clocked feedback around one output.
# ADDRESS_OPEN crosses from the forward n gate to the feedback p gate in
# poly, under the output's local interconnect.
set latches {}
foreach bit {0 1 2 3} {
    lappend latches latch$bit [list {c VSS VDD} \
        [list g ADDR$bit ADDR$bit 0.15 0.15 0.42 0.84 n] {c ~ ~} \
        {g ADDRESS_OPEN ADDRESS_OPEN_N 0.15 0.15 0.42 0.84 from} [list c A${bit}_B A${bit}_B] \
        {g ADDRESS_OPEN_N ADDRESS_OPEN 0.15 0.15 0.42 0.42 to} {c ~ ~} \
        [list g A$bit A$bit 0.15 0.15 0.42 0.42 n] {c VSS VDD}]
    lappend latches out$bit [inverter A${bit}_B A$bit 0.84 1.68]
}
set address_right [stages address $left [list \
    open [list {c VSS VDD} {g WWL_EN WWL_EN 0.15 0.15 0.42 1.26 n} {c ADDRESS_OPEN ~} \
        {g RWL_EN RWL_EN 0.15 0.15 0.42 1.26 n} {c VSS ~} {g IDLE_N IDLE_N 0.15 0.15 0.42 1.26 n} \
        {c ADDRESS_OPEN ADDRESS_OPEN}] \
    open_n [inverter ADDRESS_OPEN ADDRESS_OPEN_N 0.84 1.68] \
    {*}$latches \
]]

# precharge and park with their break-before-make, the wordline and
# write data enables
set enables_right [stages enables $left [list \
    pre_x [list {c PRE_N_X VDD} {g PRE_N PRE_N 0.15 0.15 1.0 2.0 n} {c VSS ~} \
        {g PARK_I PARK_I 0.15 0.15 1.0 2.0 n} {c PRE_N_X PRE_N_X}] \
    pre_i  [inverter PRE_N_X PRE_N_I 0.5 2.0 2] \
    park_x [list {c VSS PARK_X} {g PARK PARK 0.15 0.15 0.42 0.84 n} {c ~ VDD} \
        {g PRE_N_I PRE_N_I 0.5 0.15 0.42 0.84 n} {c PARK_X PARK_X}] \
    park_i [inverter PARK_X PARK_I 1.5 2.0] \
    rwl_x  [list {c VSS RWL_EN_X} {g PRE_N_I PRE_N_I 0.5 0.15 1.0 1.68 n} {c ~ VDD} \
        {g RWL_EN RWL_EN 0.15 0.15 1.68 1.68 n} {c RWL_EN_X RWL_EN_X}] \
    rwl_i  [inverter RWL_EN_X RWL_EN_I 0.5 1.5 2] \
    wwl_x  [list {c VSS WWL_EN_X} {g WBLB_R WBLB_R 0.5 0.15 1.0 1.68 n} {c ~ VDD} \
        {g WWL_EN WWL_EN 0.15 0.15 1.68 1.68 n} {c WWL_EN_X WWL_EN_X}] \
    wwl_i  [inverter WWL_EN_X WWL_EN_I 0.75 2.0 4] \
    wde_n  [inverter WDE WDE_N 0.84 1.68] \
    wde_i  [inverter WDE_N WDE_I 0.665 1.665 3] \
]]

# replica wordline driver with SEL tied high, and the write wordline's load
set replica_right [stages replica $left [list \
    rwl_n  [list {c VSS RWL_N} {g VDD VDD 0.15 0.15 1.0 1.0 rail} {c ~ VDD} \
        {g RWL_EN_I RWL_EN_I 0.15 0.15 1.0 1.0 n} {c RWL_N RWL_N}] \
    rwl_r  [inverter RWL_N RWL_R 0.75 2.0 2] \
    wwl_n  [list {c VSS WWL_N} {g VDD VDD 0.15 0.15 1.0 1.0 rail} {c ~ VDD} \
        {g WWL_EN_I WWL_EN_I 0.15 0.15 1.0 1.0 n} {c WWL_N WWL_N}] \
    wwl_r  [inverter WWL_N WWL_R 0.835 2.0 3] \
]]
set replica_right [wordline_load replica [expr {$replica_right + 0.575}] 17]

# write replica delay, read and write done, the gate that ends SAE, idle.
# READ_DONE_N's pull-up in SAE_X takes a second finger beyond the
# output. The row starts 0.6 um further left, where the n-well allows.
set done_right [stages done [expr {$left - 0.60}] [list \
    delay1 [inverter WWL_R DELAY1 0.42 0.42 1 0.5] \
    delay2 [inverter DELAY1 DELAY2 0.42 0.42 1 0.5] \
    delay3 [inverter DELAY2 DELAY3 0.42 0.42 1 0.5] \
    delay4 [inverter DELAY3 DELAY4 0.42 0.42 1 0.5] \
    write_done [nand2 DELAY4 WWL_R WRITE_DONE_N 0.84 0.84] \
    read_done  [nand2 DETECT RWL_R READ_DONE_N 1.68 0.84] \
    done   [nand2 READ_DONE_N WRITE_DONE_N DONE 1.26 1.26] \
    sae_x  [list {c VSS VDD} {g WRITE_DONE_N WRITE_DONE_N 0.15 0.15 2.0 1.68 n} {c ~ SAE_X} \
        {g READ_DONE_N READ_DONE_N 0.15 0.15 2.0 1.68 n} {c ~ VDD} \
        {g SAE SAE 0.15 0.15 2.0 1.68 n} {c SAE_X SAE_X} \
        {g "" READ_DONE_N 0.15 0.15 0 1.68 p} {c "" VDD}] \
    sae_i  [inverter SAE_X SAE_I 1.5 2.0 2] \
    idle_early [list {c VSS VDD} {g SAE_I SAE_I 0.15 0.15 0.42 2.0 n} {c IDLE_EARLY ~} \
        {g RWL_R RWL_R 0.15 0.15 0.42 2.0 n} {c VSS ~} {g WWL_R WWL_R 0.15 0.15 1.5 2.0 n} \
        {c IDLE_EARLY IDLE_EARLY}] \
    idle_n [inverter IDLE_EARLY IDLE_N 0.84 1.68] \
    idle   [inverter IDLE_N IDLE 0.84 1.68] \
]]
foreach name {address enables replica} {
    rails $name $left [set ${name}_right]
}
rails done [expr {$left - 0.60}] $done_right

# ------------------------------------------------------------------
# core_ctrl routing
# ------------------------------------------------------------------
# Track 0 is on the n side of each channel. In the latches
# ADDRESS_OPEN's track lies below ADDRESS_OPEN_N's, because both reach
# the forward gate's column from opposite sides.
route address {
    WWL_EN          0  {open.WWL_EN @-19.80}
    A0_B            0  {latch0.out out0.A0_B}
    A1_B            0  {latch1.out out1.A1_B}
    A2_B            0  {latch2.out out2.A2_B}
    A3_B            0  {latch3.out out3.A3_B}
    ADDRESS_OPEN    1  {open.out open_n.ADDRESS_OPEN latch0.ADDRESS_OPEN latch1.ADDRESS_OPEN
                        latch2.ADDRESS_OPEN latch3.ADDRESS_OPEN}
    ADDRESS_OPEN_N  2  {open_n.out latch0.ADDRESS_OPEN_N latch1.ADDRESS_OPEN_N
                        latch2.ADDRESS_OPEN_N latch3.ADDRESS_OPEN_N}
    RWL_EN          3  {open.RWL_EN @-19.40}
    ADDR0           3  {latch0.ADDR0 @-16.80}
    ADDR1           3  {latch1.ADDR1 @-12.45}
    ADDR2           3  {latch2.ADDR2 @-10.00}
    ADDR3           3  {latch3.ADDR3 @-5.20}
    IDLE_N          4  {open.IDLE_N @-19.00}
    A0              4  {out0.out latch0.A0 @-14.30}
    A2              4  {out2.out latch2.A2 @-6.20}
    A1              5  {out1.out latch1.A1 @-12.95}
    A3              5  {out3.out latch3.A3 @-8.50}
}

route enables {
    PRE_N     0  {pre_x.PRE_N @-20.20}
    PRE_N_X   0  {pre_x.out pre_i.PRE_N_X}
    PARK      0  {park_x.PARK @-16.00}
    PARK_X    0  {park_x.out park_i.PARK_X}
    RWL_EN_X  0  {rwl_x.out rwl_i.RWL_EN_X}
    WWL_EN_X  0  {wwl_x.out wwl_i.WWL_EN_X}
    WDE       0  {wde_n.WDE @-4.30}
    WWL_EN    1  {wwl_x.WWL_EN @-19.80}
    WWL_EN_I  1  {wwl_i.out @-2.76}
    RWL_EN    2  {rwl_x.RWL_EN @-19.40}
    RWL_EN_I  2  {rwl_i.out @-5.77}
    WDE_N     2  {wde_n.out wde_i.WDE_N}
    PARK_I    3  {pre_x.PARK_I park_i.out @-7.56}
    WDE_I     3  {wde_i.out @-0.50}
    PRE_N_I   4  {pre_i.out park_x.PRE_N_I rwl_x.PRE_N_I @-8.02}
    WBLB_R    5  {wwl_x.WBLB_R @-1.00}
}

route replica {
    RWL_EN_I  0  {rwl_n.RWL_EN_I @-5.77}
    RWL_N     1  {rwl_n.out rwl_r.RWL_N}
    WWL_N     1  {wwl_n.out wwl_r.WWL_N}
    RWL_R     2  {rwl_r.out @-9.00}
    WWL_EN_I  3  {wwl_n.WWL_EN_I @-2.76}
    WWL_R     4  {wwl_r.out load.WWL_R @-14.00}
}

route done {
    DELAY1        0  {delay1.out delay2.DELAY1}
    DELAY2        6  {delay2.out delay3.DELAY2}
    DELAY3        0  {delay3.out delay4.DELAY3}
    DELAY4        6  {delay4.out write_done.DELAY4}
    DONE          0  {done.out @-10.50}
    SAE           0  {sae_x.SAE @-8.00}
    IDLE_EARLY    0  {idle_early.out idle_n.IDLE_EARLY}
    IDLE          0  {idle.out @-2.00}
    WWL_R         1  {delay1.WWL_R write_done.WWL_R idle_early.WWL_R @-14.00}
    IDLE_N        2  {idle_n.out idle.IDLE_N @-19.00}
    WRITE_DONE_N  3  {write_done.out done.WRITE_DONE_N sae_x.WRITE_DONE_N}
    SAE_X         3  {sae_x.out sae_i.SAE_X}
    RWL_R         4  {read_done.RWL_R idle_early.RWL_R @-9.00}
    DETECT        5  {read_done.DETECT @-0.50}
    READ_DONE_N   6  {read_done.out done.READ_DONE_N sae_x.READ_DONE_N}
    SAE_I         6  {sae_i.out idle_early.SAE_I @-1.50}
}

# Risers between the rows of core_ctrl
foreach net {IDLE_N WWL_R RWL_R RWL_EN_I WWL_EN_I WWL_EN RWL_EN} {
    risers $net
}

# ------------------------------------------------------------------
# Write wordline capacitor
# ------------------------------------------------------------------
# The MIM capacitor for the replica write wordline's wire sits over the
# replica row, its top plate reaching the WWL_R riser in metal 4 at
# least 1.34 um from the plate, its bottom plate tied to VSS.
set mim_y     [expr {[ry replica [track_y replica 4]] - 0.60}]
set mim_left  -12.20
set mim_right -10.00
rect mimcap $mim_left [expr {$mim_y - 1.1}] $mim_right [expr {$mim_y + 1.1}]
rect m3 [expr {$mim_left - 0.14}] [expr {$mim_y - 1.24}] [expr {$mim_right + 0.14}] [expr {$mim_y + 1.24}]
rect mimcc [expr {$mim_left + 0.5}] [expr {$mim_y - 0.6}] [expr {$mim_left + 1.7}] [expr {$mim_y + 0.6}]
rect m4 [expr {$mim_left + 0.45}] [expr {$mim_y - 0.65}] [expr {$mim_left + 1.75}] [expr {$mim_y + 0.65}]
rect m4 -14.165 [expr {$mim_y - 0.2}] [expr {$mim_left + 1.0}] [expr {$mim_y + 0.2}]
rect m3   -14.165 [expr {$mim_y - 0.365}] -13.835 [expr {$mim_y + 0.365}]
rect m4   -14.165 [expr {$mim_y - 0.365}] -13.835 [expr {$mim_y + 0.365}]
rect via3 -14.16  [expr {$mim_y - 0.16}]  -13.84  [expr {$mim_y + 0.16}]
rect m2   -14.14  [expr {$mim_y - 0.185}] -13.86  [expr {$mim_y + 0.185}]
rect via2 -14.14  [expr {$mim_y - 0.14}]  -13.86  [expr {$mim_y + 0.14}]
set tab_y [expr {$mim_y + 1.24 + 0.30}]
set vss_y [ry replica 0]
rect m3   -11.80 [expr {$mim_y + 1.0}] -11.20 [expr {$tab_y + 0.365}]
rect m2   -11.64 [expr {$tab_y - 0.185}] -11.36 [expr {$tab_y + 0.185}]
rect via2 -11.64 [expr {$tab_y - 0.14}]  -11.36 [expr {$tab_y + 0.14}]
riser VSS -11.50 $tab_y $vss_y
via -11.50 $vss_y

# ------------------------------------------------------------------
# Supply risers
# ------------------------------------------------------------------
# VSS and VDD_CTRL tie the rails together at the left edge.
set supply_x(VSS) -20.70
set supply_x(VDD) -21.10
set rails(VSS) [list [ry address 0] [ry enables 0] [ry done 0]]
set rails(VDD) {}
foreach name {address done} {
    lappend rails(VDD) [ry $name [expr {[rv $name p_edge] + [rv $name p_height] + $rail_gap}]]
}
foreach net {VSS VDD} {
    foreach y $rails($net) {
        rect m1 -21.30 [expr {$y - 0.17}] $left [expr {$y + 0.17}]
        via $supply_x($net) $y
    }
}
save zapsram8_core_ctrl


# ------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------
# Both blocks are drawn in the corner's own coordinates. The top edge is
# y = -0.20, where the row slices' metal 2 spines end, and the bottom
# edge lies 0.5 um under the last VSS rail.
load zapsram8_corner -silent
place zapsram8_predecoder xpredecoder 0 0 0
place zapsram8_core_ctrl  xcontrol    0 0 0

set top    -0.20
set bottom [expr {$bottom_rail - 0.50}]

# A riser that ends flush with an edge
proc to_top {net x} {
    set low [tcl::mathfunc::min {*}[lmap item $::drop($net) {lindex $item 1}]]
    riser $net $x $low [expr {$::top - 0.16}]
}
proc to_bottom {net x} {
    set high [tcl::mathfunc::max {*}[lmap item $::drop($net) {lindex $item 1}]]
    riser $net $x [expr {$::bottom + 0.16}] $high
}

# A riser onto a metal 3 stub that runs to the right edge, as the
# column slices' spines do
proc to_right {net x y} {
    set ys [lmap item $::drop($net) {lindex $item 1}]
    riser $net $x [tcl::mathfunc::min $y {*}$ys] [tcl::mathfunc::max $y {*}$ys]
    rect m3   [expr {$x - 0.30}] [expr {$y - 0.20}] 0 [expr {$y + 0.20}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ------------------------------------------------------------------
# Row slice spines
# ------------------------------------------------------------------
# Predecoded lines, the enables and the supplies meet the row slices'
# spines at their x; PRE_N_I and PARK_I come out on the two tracks of
# the slices' outer edge, and RWL_R left of the slices.
set spines {
    PL_N0 -7.10  PL_N1 -6.50  PL_N2 -5.17  PL_N3 -4.57
    PH_N0 -3.97  PH_N1 -3.37  PH_N2 -2.16  PH_N3 -1.56
    RWL_EN_I -5.77  WWL_EN_I -2.76  PRE_N_I -8.02  PARK_I -7.56  RWL_R -9.00
}
foreach {net x} $spines {
    to_top $net $x
}
foreach net {A0 A1 A2 A3} {
    risers $net
}
riser VSS -0.96 [ry predecode 0] [expr {$top - 0.16}]
riser VDD_ROW -0.36 $predecode_vdd [expr {$top - 0.16}]

# ------------------------------------------------------------------
# Column slice spines and replica column
# ------------------------------------------------------------------
set column_spines {
    WDE_I  -0.50  -7.90
    WBLB_R -1.00  -12.00
    SAE_I  -1.50  -21.96
    DETECT -0.50  -22.66
}
foreach {net x y} $column_spines {
    to_right $net $x $y
}

# ------------------------------------------------------------------
# Controller side
# ------------------------------------------------------------------
set inputs {
    PRE_N  -20.20  WWL_EN -19.80  RWL_EN -19.40  ADDR0 -16.80  PARK  -16.00
    ADDR1  -12.45  DONE   -10.50  ADDR2  -10.00  SAE   -8.00   ADDR3 -5.20
    WDE    -4.30   IDLE   -2.00
}
foreach {net x} $inputs {
    to_bottom $net $x
}
foreach net {VSS VDD} {
    riser $net $supply_x($net) [expr {$bottom + 0.16}] [lindex $rails($net) 0]
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
foreach {net x} $spines {
    tag $net m2 $x [expr {$top - 0.05}]
}
foreach {net x y} $column_spines {
    tag $net m3 -0.05 $y
}
foreach {net x} $inputs {
    tag $net m2 $x [expr {$bottom + 0.05}]
}
tag VSS      m2 -0.96 [expr {$top - 0.05}]
tag VDD_ROW  m2 -0.36 [expr {$top - 0.05}]
tag VSS      m2 $supply_x(VSS) [expr {$bottom + 0.05}]
tag VDD_CTRL m2 $supply_x(VDD) [expr {$bottom + 0.05}]

save zapsram8_corner
gds write zapsram8_corner.gds
quit -noprompt
