# ------------------------------------------------------------------
# zapsram8_columns.tcl: column slices under the bitcell array
# ------------------------------------------------------------------
# Run by `make build/layout/columns/zapsram8_columns.gds` in
# build/layout/columns with the kit's sky130A.magicrc. Coordinates are
# in microns on the 5 nm grid; the slice hangs below y = 0, where the
# array's row 0 starts.

drc off
snap internal

# ------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------
# Widths and lengths of the sense stage and the replica detector, as in
# their schematics. Each tier of the slice takes the height of its
# widest device, so a size change is an edit of these tables. The
# Q buffer pull-up and the detector's output pull-up are drawn as two
# fingers of half the width.
#   device  width  length
set sense_sizes {
    M1      0.42   0.35
    M2      0.80   0.50
    M3      0.84   0.15
    M4      0.42   0.15
    M7      0.42   0.15
    M8      0.42   0.15
    M9      0.42   0.15
    M10     0.42   0.15
    M11     0.42   0.15
    M12     0.42   0.15
    M13     0.42   0.15
    M14     0.42   0.15
    M15     0.42   0.15
    M16     0.42   0.15
    M17     1.26   0.15
    M18     1.26   0.15
    M19     0.84   0.15
    M20     0.84   0.15
    M21     0.42   0.15
    M22     0.42   0.15
    M23     0.42   0.15
    M24     0.42   0.15
    M25     0.42   0.15
    M26     0.42   0.15
    M27     2.00   0.15
    M28     0.42   0.15
    M29     0.84   0.15
}
#   device  width  length
set detector_sizes {
    M1      0.84   0.15
    M2      0.42   0.35
    M3      0.80   0.50
    M4      0.42   0.15
    M5      0.42   0.15
    M6      0.42   0.15
    M7      0.42   0.15
    M8      2.00   0.15
    M9      0.84   0.15
}
foreach {device width length} $sense_sizes {
    set gate_width($device) $width
    set gate_length($device) $length
}
foreach {device width length} $detector_sizes {
    set gate_width(R$device) $width
    set gate_length(R$device) $length
}

# ------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------
set width    2.46
set columns  16

# vertical metal 2 tracks of the sense stage
set tracks {0.37 0.80 1.23 1.66 2.09}

# ------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------
source [file join [file dirname [info script]] zapsram8_draw.tcl]

proc track {index} {
    lindex $::tracks $index
}

# A column of diffusion contacts over a strip from y1 to y2
proc contacts {type x y1 y2} {
    rect $type $x [expr {$y1 + 0.06}] [expr {$x + 0.17}] [expr {$y2 - 0.06}]
    rect li    $x [expr {$y1 - 0.02}] [expr {$x + 0.17}] [expr {$y2 + 0.02}]
}

# A gate across a strip from y1 to y2, with its poly end caps
proc gate {type x y1 y2 {length 0.15}} {
    rect poly  $x [expr {$y1 - 0.13}] [expr {$x + $length}] [expr {$y2 + 0.13}]
    rect $type $x $y1 [expr {$x + $length}] $y2
}

# Poly contact centred at x y, with its pad, and local interconnect
# stretched along dir
proc poly_contact {x y {dir x}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# A contact from local interconnect to metal 1; a pad standing alone
# needs the default size for metal 1's least area
proc mcon_at {x y {half_x 0.13} {half_y 0.16}} {
    rect mcon [expr {$x - 0.085}]   [expr {$y - 0.085}]   [expr {$x + 0.085}]   [expr {$y + 0.085}]
    rect m1   [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1_at {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2   [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
    rect m3   [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    rect via2 [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# A via from a metal 2 track up to a spine, whose metal 3 encloses it
proc spine_via {x y} {
    rect m3   [expr {$x - 0.3}]  [expr {$y - 0.2}]   [expr {$x + 0.3}]  [expr {$y + 0.2}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}]  [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m3   [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    rect m4   [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    rect via3 [expr {$x - 0.16}]  [expr {$y - 0.16}]  [expr {$x + 0.16}]  [expr {$y + 0.16}]
}

# A chain of series gates along a strip whose gap-side edge is at y,
# growing by each gate's width in direction dir. Each gate is a list of
# left edge, length, width and device layer; x0 and x1 are the strip's
# ends. Where
# neighbours differ in width, the wider diffusion stops 0.075 short of
# the narrower gate's end cap.
proc chain {diff y dir x0 x1 gates} {
    set right $x0
    set last  [lindex $gates 0 2]
    foreach device $gates {
        lassign $device left length size
        junction $diff $right $left $last $size $y $dir
        set right [expr {$left + $length}]
        set last  $size
    }
    junction $diff $right $x1 $last $last $y $dir
    foreach device $gates {
        lassign $device left length size
        rect poly $left [expr {$y - $dir * 0.13}] [expr {$left + $length}] [expr {$y + $dir * ($size + 0.13)}]
    }
    foreach device $gates {
        lassign $device left length size fet
        rect $fet $left $y [expr {$left + $length}] [expr {$y + $dir * $size}]
    }
}

proc junction {diff xa xb wa wb y dir} {
    rect $diff $xa $y $xb [expr {$y + $dir * min($wa, $wb)}]
    if {$wa > $wb} {
        rect $diff $xa $y [expr {$xb - 0.075}] [expr {$y + $dir * $wa}]
    } elseif {$wb > $wa} {
        rect $diff [expr {$xa + 0.075}] $y $xb [expr {$y + $dir * $wb}]
    }
}

# A supply rail with its tap row and contacts, across one column
proc rail {tap contact y} {
    rect $tap 0.2 [expr {$y - 0.13}] 2.26 [expr {$y + 0.13}]
    rect li   0   [expr {$y - 0.085}] 2.46 [expr {$y + 0.085}]
    rect m1   0   [expr {$y - 0.17}]  2.46 [expr {$y + 0.17}]
    foreach x {0.50 1.145 1.79} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon     $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# ------------------------------------------------------------------
# Tier heights
# ------------------------------------------------------------------
# Five tiers of the sense stage hang below the write driver's last VSS
# rail, each an n strip and a p strip between a VSS and a VDD rail. The
# devices of a strip grow from its edge at the gap towards its rail.
proc widest {args} {
    set most 0
    foreach device $args {
        set most [expr {max($most, $::gate_width($device))}]
    }
    return $most
}

set rail(0)     -14.025
set height(a,n) [widest M2 RM3]
set height(a,p) [widest M29 M1 RM1 RM2]
set height(b,p) [widest M7 M8 M13 M14 RM4 RM5]
set height(b,n) [widest M9 M10 M15 M16 RM6 RM7]
set height(c,n) [widest M4 M12]
set height(c,p) [widest M3 M11]
set height(d,p) [widest M17 M18 M23 M24]
set height(d,n) [widest M19 M20 M25 M26]
set height(e,n) [widest M22 M28 RM9]
set height(e,p) [expr {max($gate_width(M21), $gate_width(M27) / 2, $gate_width(RM8) / 2)}]

# Gaps between the strips: one row of poly contacts, or two rows and a
# poly crossing in the latch tiers
set single_gap 0.595
set latch_gap  1.495

set rail(1)    [expr {$rail(0) - 0.8 - $height(a,n) - $single_gap - $height(a,p)}]
set rail(2)    [expr {$rail(1) - 0.8 - $height(b,p) - $latch_gap  - $height(b,n)}]
set rail(3)    [expr {$rail(2) - 0.8 - $height(c,n) - $single_gap - $height(c,p)}]
set rail(4)    [expr {$rail(3) - 0.8 - $height(d,p) - $latch_gap  - $height(d,n)}]
set rail(5)    [expr {$rail(4) - 0.8 - $height(e,n) - $single_gap - $height(e,p)}]
set bottom     [expr {$rail(5) - 0.31}]

# Gap-side edges and poly contact rows of each tier
set strip(a,n) [expr {$rail(0) - 0.40 - $height(a,n)}]
set row(a)     [expr {$strip(a,n) - 0.275}]
set strip(a,p) [expr {$row(a) - 0.32}]
set strip(b,p) [expr {$rail(1) - 0.40 - $height(b,p)}]
set row(b,p)   [expr {$strip(b,p) - 0.32}]
set row(b,n)   [expr {$row(b,p) - 0.90}]
set strip(b,n) [expr {$row(b,n) - 0.275}]
set strip(c,n) [expr {$rail(2) - 0.40 - $height(c,n)}]
set row(c)     [expr {$strip(c,n) - 0.275}]
set strip(c,p) [expr {$row(c) - 0.32}]
set strip(d,p) [expr {$rail(3) - 0.40 - $height(d,p)}]
set row(d,p)   [expr {$strip(d,p) - 0.32}]
set row(d,n)   [expr {$row(d,p) - 0.90}]
set strip(d,n) [expr {$row(d,n) - 0.275}]
set strip(e,n) [expr {$rail(4) - 0.40 - $height(e,n)}]
set row(e)     [expr {$strip(e,n) - 0.275}]
set strip(e,p) [expr {$row(e) - 0.32}]

# Spines across the slice, over tier C's p strip
set sae_y    [expr {$strip(c,p) - 0.35}]
set detect_y [expr {$sae_y - 0.70}]
set wde_y    -7.90

# ------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------
# Drivers next to the array, then the NAND gates, the inverters and the
# data latch. The read bitline passes in metal 4 to the sense stage.
load zapsram8_column_write -silent

set contact_x {0.285 0.715 1.145 1.575 2.005}
set gate_x    {0.51 0.94 1.37 1.80}
set rbl_drop  $row(a)

# bitline drivers
rect m1 0 -0.61 2.46 0
rect ndiff 0.675 -1.40 1.785 -0.40
rect pdiff 0.245 -3.785 2.215 -2.285
foreach k {1 2} {
    gate nfet [lindex $gate_x $k] -1.40 -0.40
}
foreach k {0 1 2 3} {
    gate pfethvt [lindex $gate_x $k] -3.785 -2.285
}
foreach k {1 2} {
    rect poly [lindex $gate_x $k] -2.16 [expr {[lindex $gate_x $k] + 0.15}] -1.37
}
foreach k {0 3} {
    rect poly [lindex $gate_x $k] -2.16 [expr {[lindex $gate_x $k] + 0.15}] -1.80
}
foreach k {1 2 3} {
    contacts ndc [lindex $contact_x $k] -1.40 -0.40
}
foreach k {0 1 2 3 4} {
    contacts pdc [lindex $contact_x $k] -3.785 -2.285
}
rect poly 0.235 -2.13 1.09 -1.80
rect poly 1.37 -2.13 2.225 -1.80
poly_contact 0.37 -1.965 x
poly_contact 2.09 -1.965 x
rect li 0.715 -3.805 0.885 -0.38
rect li 1.575 -3.805 1.745 -0.38
rect li 0.285 -1.59 0.885 -1.42
rect li 1.575 -1.59 2.175 -1.42
rect mcon 0.285 -1.59 0.455 -1.42
rect mcon 2.005 -1.59 2.175 -1.42
rect m1 0.24 -1.665 0.50 -1.345
rect m1 1.96 -1.665 2.22 -1.345
rect via1 0.24 -1.635 0.50 -1.375
rect via1 1.96 -1.635 2.22 -1.375
rect m2 0.24 -1.665 0.50 -1.20
rect m2 0.13 -1.20 0.50 -0.90
rect m2 0.13 -0.90 0.39 0
rect m2 1.96 -1.665 2.22 -1.20
rect m2 1.96 -1.20 2.33 -0.90
rect m2 2.07 -0.90 2.33 0
rect mcon 0.285 -2.05 0.455 -1.88
rect mcon 2.005 -2.05 2.175 -1.88
rect m1 0.255 -2.125 0.93 -1.805
rect m1 1.53 -2.125 2.205 -1.805
rect via1 0.67 -2.095 0.93 -1.835
rect via1 1.53 -2.095 1.79 -1.835
rect m2 0.67 -6.325 0.93 -1.805
rect m2 1.53 -6.325 1.79 -1.805
rect li 1.145 -0.55 1.315 -0.38
rect mcon 1.145 -0.55 1.315 -0.38
foreach k {0 2 4} {
    rect li [lindex $contact_x $k] -4.27 [expr {[lindex $contact_x $k] + 0.17}] -3.80
}
rect nwell 0 -6.10 2.46 -1.80
rect nsd 0.2 -4.315 2.26 -4.055
rect li 0 -4.27 2.46 -4.10
foreach x {0.50 1.145 1.79} {
    rect nsc $x -4.27 [expr {$x + 0.17}] -4.10
    rect mcon $x -4.27 [expr {$x + 0.17}] -4.10
}
rect m1 0 -4.355 2.46 -4.015
# read bitline down to the sense stage in metal 4
rect m2 0.76 -0.425 1.04 0
rect via2 0.76 -0.38 1.04 -0.10
rect m3 0.70 -0.80 1.10 -0.05
rect via3 0.74 -0.72 1.06 -0.40
rect m4 0.735 -0.725 1.835 -0.395
rect m4 1.505 $rbl_drop 1.835 -0.395

# NAND gates
rect pdiff 0.245 -5.845 2.215 -4.585
rect ndiff 0.245 -7.805 2.215 -6.545
foreach k {0 1 2 3} {
    set x [lindex $gate_x $k]
    rect poly $x -7.935 [expr {$x + 0.15}] -4.455
    rect pfethvt $x -5.845 [expr {$x + 0.15}] -4.585
    rect nfet $x -7.805 [expr {$x + 0.15}] -6.545
}
foreach k {0 1 2 3 4} {
    contacts pdc [lindex $contact_x $k] -5.845 -4.585
}
foreach k {0 2 4} {
    contacts ndc [lindex $contact_x $k] -7.805 -6.545
}
foreach k {0 2 4} {
    rect li [lindex $contact_x $k] -4.60 [expr {[lindex $contact_x $k] + 0.17}] -4.10
}
rect poly 0.235 -6.33 0.66 -6.00
rect poly 0.94 -6.33 1.52 -6.00
rect poly 1.80 -6.33 2.225 -6.00
foreach x {0.37 1.23 2.09} {
    poly_contact $x -6.165 x
}
rect li 0.285 -6.59 0.885 -6.42
rect li 0.715 -6.59 0.885 -5.865
rect li 1.575 -6.59 2.175 -6.42
rect li 1.575 -6.59 1.745 -5.865
foreach k {0 1 2 3 4} {
    set x [lindex $contact_x $k]
    rect mcon $x -6.25 [expr {$x + 0.17}] -6.08
    rect m1   [expr {[track $k] - 0.13}] -6.325 [expr {[track $k] + 0.13}] -6.005
    rect via1 [expr {[track $k] - 0.13}] -6.295 [expr {[track $k] + 0.13}] -6.035
}
rect li 1.145 -8.275 1.315 -7.655
rect mcon 1.145 -7.825 1.315 -7.655
rect m1 0 -8.175 2.46 -7.625

# data and enable inverters
rect ndiff 0.675 -8.695 1.785 -8.275
rect pdiff 0.675 -10.17 1.785 -9.75
foreach k {1 2} {
    set x [lindex $gate_x $k]
    rect poly $x -10.30 [expr {$x + 0.15}] -8.145
    rect nfet $x -8.695 [expr {$x + 0.15}] -8.275
    rect pfethvt $x -10.17 [expr {$x + 0.15}] -9.75
}
foreach k {1 2 3} {
    contacts ndc [lindex $contact_x $k] -8.695 -8.275
}
foreach k {1 2 3} {
    contacts pdc [lindex $contact_x $k] -10.17 -9.75
}
rect li 0.715 -10.19 0.885 -8.255
rect li 1.575 -10.19 1.745 -8.255
rect li 1.145 -10.655 1.315 -10.19
# WDE
rect poly 1.37 -9.135 2.225 -8.805
poly_contact 2.09 -8.97 x
rect mcon 2.005 -9.055 2.175 -8.885
rect m1 1.07 -9.13 2.205 -8.81
rect via1 1.10 -9.10 1.36 -8.84
rect via1 1.53 -9.10 1.79 -8.84
rect m2 1.10 -9.13 1.36 -6.005
# DATA_B
rect poly 0.235 -9.595 1.09 -9.265
poly_contact 0.37 -9.43 x
rect mcon 0.285 -9.515 0.455 -9.345
rect m1 0.255 -9.59 2.25 -9.27
rect via1 1.10 -9.56 1.36 -9.30
rect via1 1.96 -9.56 2.22 -9.30
rect m2 1.96 -9.59 2.22 -6.005
# WDE_B
rect mcon 1.575 -8.545 1.745 -8.375
rect m1 0.64 -8.605 1.775 -8.315
rect via1 0.67 -8.59 0.93 -8.33
# DATA
rect mcon 0.715 -10.04 0.885 -9.87
rect m1 0.21 -10.115 0.915 -9.795
rect via1 0.24 -10.085 0.50 -9.825
rect m2 0.24 -11.87 0.50 -6.005
rect nwell 0 -12.0 2.46 -9.2
rect nsd 0.2 -10.70 2.26 -10.44
rect li 0 -10.655 2.46 -10.485
foreach x {0.50 1.145 1.79} {
    rect nsc $x -10.655 [expr {$x + 0.17}] -10.485
    rect mcon $x -10.655 [expr {$x + 0.17}] -10.485
}
rect m1 0 -10.74 2.46 -10.40

# data latch
rect pdiff 0.245 -11.39 2.215 -10.97
rect ndiff 0.245 -13.625 2.215 -13.205
foreach k {0 1 2 3} {
    set x [lindex $gate_x $k]
    rect pfethvt $x -11.39 [expr {$x + 0.15}] -10.97
    rect nfet $x -13.625 [expr {$x + 0.15}] -13.205
}
foreach k {1 2} {
    rect poly [lindex $gate_x $k] -13.755 [expr {[lindex $gate_x $k] + 0.15}] -10.84
}
foreach k {0 3} {
    rect poly [lindex $gate_x $k] -11.875 [expr {[lindex $gate_x $k] + 0.15}] -10.84
    rect poly [lindex $gate_x $k] -13.755 [expr {[lindex $gate_x $k] + 0.15}] -12.765
}
foreach k {0 2 4} {
    contacts pdc [lindex $contact_x $k] -11.39 -10.97
}
foreach k {0 2 4} {
    contacts ndc [lindex $contact_x $k] -13.625 -13.205
}
foreach k {0 4} {
    rect li [lindex $contact_x $k] -10.99 [expr {[lindex $contact_x $k] + 0.17}] -10.485
}
rect poly 0.235 -11.875 0.66 -11.545
rect poly 1.80 -11.875 2.225 -11.545
poly_contact 0.37 -11.71 x
poly_contact 2.09 -11.71 x
rect poly 0.665 -12.415 1.09 -12.085
rect poly 1.37 -12.415 1.795 -12.085
poly_contact 0.80 -12.25 x
poly_contact 1.66 -12.25 x
rect poly 0.235 -13.095 0.66 -12.765
rect poly 1.80 -13.095 2.225 -12.765
poly_contact 0.37 -12.93 x
poly_contact 2.09 -12.93 x
rect li 0.285 -12.675 0.455 -11.71
rect li 0.285 -12.675 2.175 -12.505
rect li 2.005 -12.93 2.175 -12.505
rect mcon 0.285 -13.015 0.455 -12.845
rect mcon 2.005 -11.795 2.175 -11.625
rect m1 0.21 -13.09 2.205 -12.77
rect m1 1.975 -13.09 2.205 -11.565
rect via1 0.24 -13.06 0.50 -12.80
rect m2 0.24 -14.6 0.50 -12.77
rect mcon 0.285 -11.795 0.455 -11.625
rect m1 0.24 -11.87 0.50 -11.55
rect via1 0.24 -11.84 0.50 -11.58
rect mcon 0.715 -12.335 0.885 -12.165
rect mcon 1.575 -12.335 1.745 -12.165
rect m1 0.67 -12.41 0.93 -12.09
rect m1 1.53 -12.41 1.79 -12.09
rect via1 0.67 -12.38 0.93 -12.12
rect via1 1.53 -12.38 1.79 -12.12
rect m2 0.67 -12.41 0.93 -8.30
rect m2 1.53 -12.41 1.79 -8.81
rect mcon 1.145 -11.265 1.315 -11.095
rect m1 1.10 -11.34 1.36 -11.02
rect via1 1.10 -11.31 1.36 -11.05
rect mcon 1.145 -13.50 1.315 -13.33
rect m1 1.10 -13.575 1.36 -13.255
rect via1 1.10 -13.545 1.36 -13.285
rect m2 1.10 -13.575 1.36 -9.27
rect psd 0.2 -14.155 2.26 -13.895
rect li 0 -14.11 2.46 -13.94
foreach x {0.50 1.145 1.79} {
    rect psc $x -14.11 [expr {$x + 0.17}] -13.94
    rect mcon $x -14.11 [expr {$x + 0.17}] -13.94
}
foreach k {0 4} {
    rect li [lindex $contact_x $k] -13.94 [expr {[lindex $contact_x $k] + 0.17}] -13.625
}
rect m1 0 -14.195 2.46 -13.855
# WDE spine
rect m2 1.09 -8.085 1.37 -7.715
rect via2 1.09 -8.04 1.37 -7.76
rect m3 0 -8.10 2.46 -7.70

# Substrate taps between the n-wells, where the rails carry none, so
# that every n diffusion lies within 15 um of a tap inside the slice
foreach {low high pad_low pad_high} {
    -1.25 -0.40  -0.90 -0.40
    -8.95 -8.075 -8.60 -8.10
} {
    rect psd  0.13  $low 0.405 $high
    rect psc  0.185 [expr {$low + 0.12}] 0.355 [expr {$low + 0.29}]
    rect li   0.185 [expr {$low + 0.04}] 0.355 [expr {$pad_low + 0.23}]
    rect mcon 0.185 [expr {$pad_low + 0.06}] 0.355 [expr {$pad_low + 0.23}]
    rect m1   0.13  $pad_low 0.41 $pad_high
}

save zapsram8_column_write

# ------------------------------------------------------------------
# Sense stage tiers
# ------------------------------------------------------------------
# Rails, taps, n-wells and spines of the five tiers. Each cell draws its
# own wells, because a GDS reader that meets p diffusion outside an
# n-well of the same cell turns it into a substrate tap.
proc frame {} {
    global rail strip bottom sae_y detect_y
    rail nsd nsc $rail(1)
    rail psd psc $rail(2)
    rail nsd nsc $rail(3)
    rail psd psc $rail(4)
    rail nsd nsc $rail(5)
    rect nwell 0 [expr {$strip(a,n) - 0.34}] 2.46 [expr {$strip(b,n) + 0.34}]
    rect nwell 0 [expr {$strip(c,n) - 0.34}] 2.46 [expr {$strip(d,n) + 0.34}]
    rect nwell 0 [expr {$strip(e,n) - 0.34}] 2.46 $bottom
    rect m3 0 [expr {$sae_y - 0.2}]    2.46 [expr {$sae_y + 0.2}]
    rect m3 0 [expr {$detect_y - 0.2}] 2.46 [expr {$detect_y + 0.2}]
}

# Tier A: the skewed inverter. The hvt header and the lvt pull-up share
# one diffusion 0.74 um apart, the least spacing of their threshold
# implants. In the detector the header's gate is the bitline's own.
proc tier_a {header pull_up pull_down detector} {
    global gate_width gate_length rail strip row
    set centre    1.67
    set up_left   [expr {$centre - $gate_length($pull_up) / 2}]
    set down_left [expr {$centre - $gate_length($pull_down) / 2}]
    set so_x      [expr {$centre + max($gate_length($pull_up), $gate_length($pull_down)) / 2 + 0.055}]
    set vss_x     [expr {$down_left - 0.225}]
    set head_left [expr {$up_left - 0.89}]
    set vdd_x     [expr {$head_left - 0.225}]

    # pull-down
    chain ndiff $strip(a,n) 1 [expr {$vss_x - 0.04}] [expr {$so_x + 0.21}] \
        [list [list $down_left $gate_length($pull_down) $gate_width($pull_down) nfet]]
    contacts ndc $vss_x $strip(a,n) [expr {$strip(a,n) + $gate_width($pull_down)}]
    contacts ndc $so_x  $strip(a,n) [expr {$strip(a,n) + $gate_width($pull_down)}]
    rect li $vss_x [expr {$strip(a,n) + $gate_width($pull_down)}] [expr {$vss_x + 0.17}] $rail(0)

    # header and pull-up
    chain pdiff $strip(a,p) -1 [expr {$vdd_x - 0.04}] [expr {$so_x + 0.21}] [list \
        [list $head_left 0.15 $gate_width($header) pfethvt] \
        [list $up_left $gate_length($pull_up) $gate_width($pull_up) pfetlvt]]
    contacts pdc $vdd_x [expr {$strip(a,p) - $gate_width($header)}] $strip(a,p)
    contacts pdc $so_x  [expr {$strip(a,p) - $gate_width($pull_up)}] $strip(a,p)
    rect li $vdd_x $rail(1) [expr {$vdd_x + 0.17}] [expr {$strip(a,p) - $gate_width($header)}]

    # SO across the gap and over the p strip to the first track
    rect li $so_x $strip(a,p) [expr {$so_x + 0.17}] $strip(a,n)
    set band [expr {$strip(a,p) - 0.21}]
    mcon_at [expr {$so_x + 0.085}] $band
    rect m1 [track 0] [expr {$band - 0.16}] [expr {$so_x + 0.2}] [expr {$band + 0.16}]
    via1_at [track 0] $band

    # read bitline from metal 4 to the input gate
    rect poly $down_left [expr {$row(a) - 0.19}] [expr {$down_left + $gate_length($pull_down)}] [expr {$row(a) + 0.145}]
    poly_contact $centre $row(a) y
    mcon_at $centre $row(a)
    via1_at $centre $row(a)
    via2_at $centre $row(a)
    via3_at $centre $row(a)

    # header gate
    set head_x [expr {$head_left + 0.075}]
    if {$detector} {
        rect poly $head_left [expr {$row(a) - 0.075}] [expr {$centre - 0.1}] [expr {$row(a) + 0.075}]
        rect poly $head_left [expr {$row(a) - 0.075}] [expr {$head_left + 0.15}] [expr {$strip(a,p) + 0.13}]
    } else {
        rect poly $head_left $row(a) [expr {$head_left + 0.15}] [expr {$strip(a,p) + 0.13}]
        poly_contact $head_x $row(a)
        mcon_at $head_x $row(a) 0.115 0.145
        via1_at [track 1] $row(a)
    }
}

# Tiers B and D: a clocked inverter and its clocked feedback inverter
# around a shared output contact. The clock gates cross between the
# strips, one in poly and one in local interconnect.
proc latch_tier {top p_gap row_p row_n n_gap p_devices n_devices} {
    global gate_width
    set gates {0.445 0.93 1.405 1.865}
    set p_list {}
    set n_list {}
    foreach x $gates p $p_devices n $n_devices {
        lappend p_list [list $x 0.15 $gate_width($p) pfethvt]
        lappend n_list [list $x 0.15 $gate_width($n) nfet]
    }
    lassign $p_devices p0 p1 p2 p3
    lassign $n_devices n0 n1 n2 n3
    set bottom [expr {$n_gap - 0.40 - [widest {*}$n_devices]}]

    # strips
    chain pdiff $p_gap  1 0.18 2.28 $p_list
    chain ndiff $n_gap -1 0.18 2.28 $n_list
    contacts pdc 0.22  $p_gap [expr {$p_gap + $gate_width($p0)}]
    contacts pdc 1.135 $p_gap [expr {$p_gap + min($gate_width($p1), $gate_width($p2))}]
    contacts pdc 2.07  $p_gap [expr {$p_gap + $gate_width($p3)}]
    contacts ndc 0.22  [expr {$n_gap - $gate_width($n0)}] $n_gap
    contacts ndc 1.135 [expr {$n_gap - min($gate_width($n1), $gate_width($n2))}] $n_gap
    contacts ndc 2.07  [expr {$n_gap - $gate_width($n3)}] $n_gap
    rect li 0.22 [expr {$p_gap + $gate_width($p0)}] 0.39 $top
    rect li 2.07 [expr {$p_gap + $gate_width($p3)}] 2.24 $top
    rect li 0.22 $bottom 0.39 [expr {$n_gap - $gate_width($n0)}]
    rect li 2.07 $bottom 2.24 [expr {$n_gap - $gate_width($n3)}]

    # output to the fourth track over each strip
    foreach y [list [expr {$p_gap + 0.21}] [expr {$n_gap - 0.21}]] {
        mcon_at 1.22 $y
        rect m1 1.105 [expr {$y - 0.16}] 1.79 [expr {$y + 0.16}]
        via1_at [track 3] $y
    }

    # outer gates, shared by both strips
    rect poly 0.445 $n_gap 0.595 $p_gap
    rect poly 1.865 $n_gap 2.015 $p_gap
    poly_contact 0.52 $row_n
    mcon_at 0.52 $row_n 0.115 0.145
    via1_at [track 0] $row_n
    poly_contact 1.94 $row_n
    rect li 1.94 [expr {$row_n - 0.085}] 2.13 [expr {$row_n + 0.085}]
    mcon_at 2.045 $row_n 0.115 0.145
    via1_at [track 4] $row_n

    # p clock gates: the left one crosses to the right n gate in poly
    set bar [expr {$row_p - 0.45}]
    rect poly 0.93 [expr {$bar - 0.075}] 1.08 $p_gap
    rect poly 0.81 [expr {$row_p - 0.165}] 1.08 [expr {$row_p + 0.165}]
    rect pc   0.86 [expr {$row_p - 0.085}] 1.03 [expr {$row_p + 0.085}]
    rect li   0.76 [expr {$row_p - 0.085}] 1.11 [expr {$row_p + 0.085}]
    rect mcon 0.76 [expr {$row_p - 0.085}] 0.93 [expr {$row_p + 0.085}]
    rect m1   0.73 [expr {$row_p - 0.145}] 0.96 [expr {$row_p + 0.145}]
    via1_at [track 1] $row_p
    rect poly 0.93 [expr {$bar - 0.075}] 1.555 [expr {$bar + 0.075}]
    rect poly 1.405 $n_gap 1.555 [expr {$bar + 0.075}]

    rect poly 1.405 [expr {$row_p - 0.165}] 1.555 $p_gap
    rect poly 1.385 [expr {$row_p - 0.165}] 1.655 [expr {$row_p + 0.165}]
    rect pc   1.435 [expr {$row_p - 0.085}] 1.605 [expr {$row_p + 0.085}]
    rect li   1.355 [expr {$row_p - 0.085}] 1.685 [expr {$row_p + 0.085}]
    mcon_at 1.52 $row_p 0.115 0.145
    rect m1 [track 2] [expr {$row_p - 0.16}] 1.52 [expr {$row_p + 0.16}]
    via1_at [track 2] $row_p

    # n clock gate, joined to the right p gate in local interconnect
    rect poly 0.93 $n_gap 1.08 $row_n
    poly_contact 1.02 $row_n
    rect li 0.935 $row_n 1.105 $bar
    rect li 0.935 [expr {$bar - 0.085}] 1.605 [expr {$bar + 0.085}]
    rect li 1.435 $bar 1.605 $row_p
}

# Tier C: the sense enable inverter and the master's output inverter
proc tier_c {} {
    global gate_width rail strip row
    chain ndiff $strip(c,n)  1 0.675 2.215 [list [list 0.94 0.15 $gate_width(M4) nfet] [list 1.80 0.15 $gate_width(M12) nfet]]
    chain pdiff $strip(c,p) -1 0.675 2.215 [list [list 0.94 0.15 $gate_width(M3) pfethvt] [list 1.80 0.15 $gate_width(M11) pfethvt]]
    contacts ndc 0.715 $strip(c,n) [expr {$strip(c,n) + $gate_width(M4)}]
    contacts ndc 1.145 $strip(c,n) [expr {$strip(c,n) + min($gate_width(M4), $gate_width(M12))}]
    contacts ndc 2.005 $strip(c,n) [expr {$strip(c,n) + $gate_width(M12)}]
    contacts pdc 0.715 [expr {$strip(c,p) - $gate_width(M3)}] $strip(c,p)
    contacts pdc 1.145 [expr {$strip(c,p) - min($gate_width(M3), $gate_width(M11))}] $strip(c,p)
    contacts pdc 2.005 [expr {$strip(c,p) - $gate_width(M11)}] $strip(c,p)
    rect li 1.145 [expr {$strip(c,n) + min($gate_width(M4), $gate_width(M12))}] 1.315 $rail(2)
    rect li 1.145 $rail(3) 1.315 [expr {$strip(c,p) - min($gate_width(M3), $gate_width(M11))}]

    foreach y [list [expr {$strip(c,n) + 0.21}] [expr {$strip(c,p) - 0.21}]] {
        mcon_at 0.80 $y
        via1_at [track 1] $y
        mcon_at 2.09 $y
        via1_at [track 4] $y
    }

    foreach x {0.94 1.80} {
        rect poly $x $strip(c,n) [expr {$x + 0.15}] $strip(c,p)
    }
    poly_contact 1.015 $row(c)
    mcon_at 1.015 $row(c) 0.115 0.145
    rect m1 1.015 [expr {$row(c) - 0.16}] [track 2] [expr {$row(c) + 0.16}]
    via1_at [track 2] $row(c)
    poly_contact 1.875 $row(c)
    mcon_at 1.875 $row(c) 0.115 0.145
    rect m1 [track 3] [expr {$row(c) - 0.16}] 1.875 [expr {$row(c) + 0.16}]
    via1_at [track 3] $row(c)
}

# Tier E: an output buffer and, in the sense stage, the slave's output
# inverter on its left, every gate on one poly bar
proc tier_e {buffer_n buffer_p {inverter_n ""} {inverter_p ""}} {
    global gate_width rail strip row
    set finger  [expr {$gate_width($buffer_p) / 2}]
    set n_list  [list [list 0.99 0.15 $gate_width($buffer_n) nfet]]
    set p_list  [list [list 0.99 0.15 $finger pfethvt] [list 1.42 0.15 $finger pfethvt]]
    set n_inner $gate_width($buffer_n)
    set p_inner $finger
    set left    0.725
    set gates   {0.99 1.42}
    if {$inverter_n ne ""} {
        set n_list  [linsert $n_list 0 [list 0.51 0.15 $gate_width($inverter_n) nfet]]
        set p_list  [linsert $p_list 0 [list 0.51 0.15 $gate_width($inverter_p) pfethvt]]
        set n_inner [expr {min($n_inner, $gate_width($inverter_n))}]
        set p_inner [expr {min($p_inner, $gate_width($inverter_p))}]
        set left    0.245
        set gates   {0.51 0.99 1.42}
    }
    chain ndiff $strip(e,n)  1 $left 1.405 $n_list
    chain pdiff $strip(e,p) -1 $left 1.835 $p_list

    # supplies
    contacts ndc 0.765 $strip(e,n) [expr {$strip(e,n) + $n_inner}]
    contacts pdc 0.765 [expr {$strip(e,p) - $p_inner}] $strip(e,p)
    contacts pdc 1.625 [expr {$strip(e,p) - $finger}] $strip(e,p)
    rect li 0.765 [expr {$strip(e,n) + $n_inner}] 0.935 $rail(4)
    rect li 0.765 $rail(5) 0.935 [expr {$strip(e,p) - $p_inner}]
    rect li 1.625 $rail(5) 1.795 [expr {$strip(e,p) - $finger}]

    # output between the strips
    contacts ndc 1.195 $strip(e,n) [expr {$strip(e,n) + $gate_width($buffer_n)}]
    contacts pdc 1.195 [expr {$strip(e,p) - $finger}] $strip(e,p)
    set n_via [expr {$strip(e,n) + 0.21}]
    set p_via [expr {$strip(e,p) - 0.21}]
    foreach y [list $n_via $p_via] {
        mcon_at 1.28 $y
        via1_at 1.28 $y
    }
    rect m2 1.21 $p_via 1.35 $n_via

    # slave output to the first track
    if {$inverter_n ne ""} {
        contacts ndc 0.285 $strip(e,n) [expr {$strip(e,n) + $gate_width($inverter_n)}]
        contacts pdc 0.285 [expr {$strip(e,p) - $gate_width($inverter_p)}] $strip(e,p)
        foreach y [list $n_via $p_via] {
            mcon_at 0.37 $y
            via1_at [track 0] $y
        }
    }

    # input bar
    foreach x $gates {
        rect poly $x [expr {$row(e) - 0.075}] [expr {$x + 0.15}] $strip(e,p)
    }
    foreach x [lrange $gates 0 end-1] {
        rect poly $x $strip(e,n) [expr {$x + 0.15}] [expr {$row(e) + 0.075}]
    }
    rect poly [lindex $gates 0] [expr {$row(e) - 0.075}] 1.66 [expr {$row(e) + 0.075}]
    poly_contact 1.66 $row(e)
    mcon_at 1.66 $row(e)
    via1_at [track 3] $row(e)
}

# ------------------------------------------------------------------
# Sense stage
# ------------------------------------------------------------------
load zapsram8_column_sense -silent

frame
tier_a M29 M1 M2 0
latch_tier $rail(1) $strip(b,p) $row(b,p) $row(b,n) $strip(b,n) {M7 M8 M14 M13} {M10 M9 M15 M16}
tier_c
latch_tier $rail(3) $strip(d,p) $row(d,p) $row(d,n) $strip(d,n) {M23 M24 M18 M17} {M26 M25 M19 M20}
tier_e M28 M27 M22 M21

# SO, SAE_B, SAE, MB, MASTER, SB and SLAVE between the tiers
rect m2 [expr {[track 0] - 0.07}] $row(b,n) [expr {[track 0] + 0.07}] [expr {$strip(a,p) - 0.21}]
rect m2 [expr {[track 1] - 0.07}] $row(d,p) [expr {[track 1] + 0.07}] $row(a)
rect m2 [expr {[track 2] - 0.07}] $sae_y [expr {[track 2] + 0.07}] $row(c)
rect m2 [expr {[track 3] - 0.07}] $row(c)   [expr {[track 3] + 0.07}] [expr {$strip(b,p) + 0.21}]
rect m2 [expr {[track 4] - 0.07}] $row(d,n) [expr {[track 4] + 0.07}] $row(b,n)
rect m2 [expr {[track 3] - 0.07}] $row(e)   [expr {[track 3] + 0.07}] [expr {$strip(d,p) + 0.21}]
rect m2 [expr {[track 0] - 0.07}] [expr {$strip(e,p) - 0.21}] [expr {[track 0] + 0.07}] $row(d,n)

# SAE from its spine, up and down in metal 4
spine_via [track 2] $sae_y
rect via3 [expr {[track 2] - 0.16}] [expr {$sae_y - 0.16}] [expr {[track 2] + 0.16}] [expr {$sae_y + 0.16}]
rect m4 [expr {[track 2] - 0.165}] $row(d,p) [expr {[track 2] + 0.165}] $row(b,p)
foreach y [list $row(b,p) $row(d,p)] {
    via2_at [track 2] $y
    via3_at [track 2] $y
}

# Q to the bottom edge, D through the stage in metal 4
set q_top [expr {$strip(e,p) - 0.21}]
rect m2 1.21 $bottom 1.35 $q_top
via2_at [track 0] -14.50
via3_at [track 0] -14.50
set d_landing [expr {$rail(5) + 0.2}]
rect m4 0.205 $d_landing 0.535 -14.50
via3_at [track 0] $d_landing
via2_at [track 0] $d_landing
rect m2 0.24 $bottom 0.50 $d_landing

save zapsram8_column_sense

# ------------------------------------------------------------------
# Replica detector
# ------------------------------------------------------------------
# Tier A as in the sense stage, the master's clocked inverter with its
# clocks held on in tier B and the Q buffer's devices in tier E
load zapsram8_replica_detect -silent

frame
tier_a RM1 RM2 RM3 1

# clocked inverter, p clock gate held at VSS and n clock gate at VDD
set p_list [list [list 0.445 0.15 $gate_width(RM4) pfethvt] [list 0.93 0.15 $gate_width(RM5) pfethvt]]
set n_list [list [list 0.445 0.15 $gate_width(RM7) nfet] [list 0.93 0.15 $gate_width(RM6) nfet]]
chain pdiff $strip(b,p)  1 0.18 1.345 $p_list
chain ndiff $strip(b,n) -1 0.18 1.345 $n_list
contacts pdc 0.22  $strip(b,p) [expr {$strip(b,p) + $gate_width(RM4)}]
contacts pdc 1.135 $strip(b,p) [expr {$strip(b,p) + $gate_width(RM5)}]
contacts ndc 0.22  [expr {$strip(b,n) - $gate_width(RM7)}] $strip(b,n)
contacts ndc 1.135 [expr {$strip(b,n) - $gate_width(RM6)}] $strip(b,n)
rect li 0.22 [expr {$strip(b,p) + $gate_width(RM4)}] 0.39 $rail(1)
rect li 0.22 $rail(2) 0.39 [expr {$strip(b,n) - $gate_width(RM7)}]
foreach y [list [expr {$strip(b,p) + 0.21}] [expr {$strip(b,n) - 0.21}]] {
    mcon_at 1.22 $y
    rect m1 1.105 [expr {$y - 0.16}] 1.79 [expr {$y + 0.16}]
    via1_at [track 3] $y
}
rect poly 0.445 $strip(b,n) 0.595 $strip(b,p)
poly_contact 0.52 $row(b,n)
mcon_at 0.52 $row(b,n) 0.115 0.145
via1_at [track 0] $row(b,n)

rect poly 0.93 [expr {$row(b,p) - 0.165}] 1.08 $strip(b,p)
rect poly 0.81 [expr {$row(b,p) - 0.165}] 1.08 [expr {$row(b,p) + 0.165}]
rect pc   0.86 [expr {$row(b,p) - 0.085}] 1.03 [expr {$row(b,p) + 0.085}]
rect li   0.76 [expr {$row(b,p) - 0.085}] 1.11 [expr {$row(b,p) + 0.085}]
rect mcon 0.76 [expr {$row(b,p) - 0.085}] 0.93 [expr {$row(b,p) + 0.085}]
rect m1   0.73 [expr {$row(b,p) - 0.145}] 0.96 [expr {$row(b,p) + 0.145}]
via1_at [track 1] $row(b,p)
rect m2 [expr {[track 1] - 0.07}] $rail(2) [expr {[track 1] + 0.07}] $row(b,p)
via1_at [track 1] $rail(2)

rect poly 0.93 $strip(b,n) 1.08 $row(b,n)
poly_contact 1.02 $row(b,n)
mcon_at 1.02 $row(b,n) 0.115 0.145
rect m1 1.02 [expr {$row(b,n) - 0.16}] [track 2] [expr {$row(b,n) + 0.16}]
via1_at [track 2] $row(b,n)
rect m2 [expr {[track 2] - 0.07}] $row(b,n) [expr {[track 2] + 0.07}] $rail(1)
via1_at [track 2] $rail(1)

# output inverter
tier_e RM9 RM8

# SO, DELAY_B and DETECT between the tiers
rect m2 [expr {[track 0] - 0.07}] $row(b,n) [expr {[track 0] + 0.07}] [expr {$strip(a,p) - 0.21}]
rect m2 [expr {[track 3] - 0.07}] $row(e)   [expr {[track 3] + 0.07}] [expr {$strip(b,p) + 0.21}]
rect m2 1.21 [expr {$strip(e,n) + 0.21}] 1.35 $detect_y
spine_via 1.28 $detect_y

save zapsram8_replica_detect

# ------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------
load zapsram8_column -silent
place zapsram8_column_write xwrite 0 0 0
place zapsram8_column_sense xsense 0 0 0
save zapsram8_column

# The replica slice's write driver latches VSS for good.
load zapsram8_replica_column -silent
place zapsram8_column_write   xwrite  0 0 0
place zapsram8_replica_detect xdetect 0 0 0
via1_at [track 0] $rail(0)
save zapsram8_replica_column

# ------------------------------------------------------------------
# Column slices
# ------------------------------------------------------------------
load zapsram8_columns -silent

for {set column 0} {$column < $columns} {incr column} {
    place zapsram8_column xcolumn$column [expr {$column * $width}] 0 0
}
place zapsram8_replica_column xcolumn_r [expr {$columns * $width}] 0 0

# ------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------
# VDD and VSS continue the array's straps down the far side in metal 2,
# and every rail reaches its strap in metal 1 under the other strap.
set edge      [expr {($columns + 1) * $width}]
set vdd_left  [expr {$edge + 0.4}]
set vdd_right [expr {$edge + 1.0}]
set vss_left  [expr {$edge + 1.4}]
set vss_right [expr {$edge + 2.0}]

rect m2 $vdd_left $bottom $vdd_right 0
rect m2 $vss_left $bottom $vss_right 0

proc strap_rail {y half left right} {
    rect m1   $::edge [expr {$y - $half}] $right [expr {$y + $half}]
    rect m1   [expr {$left + 0.14}] [expr {$y - 0.13}] [expr {$left + 0.46}] [expr {$y + 0.13}]
    rect via1 [expr {$left + 0.17}] [expr {$y - 0.13}] [expr {$left + 0.43}] [expr {$y + 0.13}]
}

# The top rail's via sits low, clear of the array's via on the same rail.
strap_rail -0.45 0.16 $vss_left $vss_right
rect m1 $edge -0.61 $vss_right 0
strap_rail -4.185 0.17  $vdd_left $vdd_right
strap_rail $wde_y 0.275 $vss_left $vss_right
strap_rail -10.57 0.17  $vdd_left $vdd_right
for {set index 0} {$index <= 5} {incr index} {
    if {$index % 2} {
        strap_rail $rail($index) 0.17 $vdd_left $vdd_right
    } else {
        strap_rail $rail($index) 0.17 $vss_left $vss_right
    }
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$column * $width}]
    set suffix [expr {$column < $columns ? $column : "_R"}]
    tag WBL$suffix  m2 [expr {$x + 0.26}] -0.05
    tag WBLB$suffix m2 [expr {$x + 2.20}] -0.05
    tag RBL$suffix  m2 [expr {$x + 0.90}] -0.05
    if {$column < $columns} {
        tag D$column m2 [expr {$x + [track 0]}] [expr {$bottom + 0.05}]
        tag Q$column m2 [expr {$x + 1.28}]  [expr {$bottom + 0.05}]
    }
}
tag SAE    m3 0.05 $sae_y
tag WDE    m3 0.05 $wde_y
tag DETECT m3 0.05 $detect_y
tag VDD    m2 [expr {$vdd_left + 0.3}] [expr {$bottom + 0.1}]
tag VSS    m2 [expr {$vss_left + 0.3}] [expr {$bottom + 0.1}]

save zapsram8_columns
gds write zapsram8_columns.gds
quit -noprompt
