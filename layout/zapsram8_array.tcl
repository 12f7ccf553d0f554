# ------------------------------------------------------------------
# zapsram8_array.tcl: bitcell array, replicas and precharge row
# ------------------------------------------------------------------
# Run by `make layout` in build/layout/array with the kit's sky130A.magicrc.
# Coordinates are in microns on the 5 nm grid.

drc off
snap internal

# ------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------
set width       2.46
set height      4.07
set pre_height  3.58
set columns     16
set rows        16

source [file join [file dirname [info script]] zapsram8_draw.tcl]

# A tap row across the cell, with its contacts carried up to metal 1
proc tap_row {tap contact bottom top positions} {
    set low  [expr {($bottom + $top) / 2 - 0.085}]
    set high [expr {$low + 0.17}]
    rect $tap 0.2 $bottom 2.26 $top
    rect li   0   $low    2.46 $high
    foreach x $positions {
        rect $contact $x $low [expr {$x + 0.17}] $high
        rect mcon     $x $low [expr {$x + 0.17}] $high
    }
}

# ------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------
# Latch and write pair across the middle, read stack under the Q side.
# Row pairs mirror about the rails, so the p-tap row, the VSS rail, the
# n-well and its tap row are shared with the neighbour.
load zapsram8_bitcell -silent

# wells and taps
rect nwell   0     3.07  2.46  4.38
tap_row psd psc -0.13 0.13 {0.5 1.245 1.675}
tap_row nsd nsc  3.94 4.20 {0.5 1.145 1.79}

# diffusions: write strip, read strip, pull-up strip
rect ndiff   0.135 1.695 2.325 2.115
rect ndiff   0.775 0.725 1.885 1.145
rect pdiff   0.475 3.25  1.985 3.67

# write pair gates and their wordline contacts
rect poly    0.40  1.255 0.55  2.245
rect poly    1.91  1.255 2.06  2.245
rect poly    0.34  1.255 0.61  1.585
rect poly    1.85  1.255 2.12  1.585

# inverter gates, pull-up length 0.35 for a write-able latch
rect poly    0.84  1.565 0.99  3.12
rect poly    0.74  3.12  1.09  3.8
rect poly    1.47  0.595 1.62  3.12
rect poly    1.37  3.12  1.72  3.8
rect poly    0.89  2.765 1.16  3.12
rect poly    1.30  2.225 1.57  2.555

# read wordline gate and its contact below the read strip
rect poly    1.04  0.285 1.19  1.275
rect poly    0.855 0.285 1.125 0.615

# read stack in low threshold
rect nfetlvt 1.04  0.725 1.19  1.145
rect nfetlvt 1.47  0.725 1.62  1.145

# local interconnect
rect li      0.515 1.82  0.865 1.99
rect li      0.515 1.82  0.685 3.625
rect li      0.515 2.305 1.52  2.475
rect li      1.35  2.225 1.52  2.555
rect li      1.595 1.82  1.945 1.99
rect li      1.775 1.82  1.945 3.625
rect li      0.94  2.845 1.945 3.015
rect li      0.94  2.765 1.11  3.095
rect li      1.145 3.295 1.315 4.07
rect li      1.245 0     1.415 1.985
rect li      1.595 0.85  1.925 1.02
rect li      1.675 0     1.845 1.02
rect li      0.175 1.74  0.345 2.07
rect li      2.115 1.74  2.285 2.07
rect li      0.735 0.85  1.065 1.02
rect li      0.31  1.335 0.64  1.505
rect li      1.82  1.335 2.15  1.505
rect li      0.905 0.285 1.075 0.615

# diffusion contacts
foreach {x y} {0.175 1.82  0.615 1.82  1.245 1.735  1.675 1.82  2.115 1.82  0.815 0.85  1.675 0.85} {
    rect ndc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}
foreach {x y} {0.515 3.375  1.145 3.375  1.775 3.375} {
    rect pdc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# poly contacts
foreach {x y} {0.94 2.845  1.35 2.305  0.39 1.335  1.90 1.335  0.905 0.365} {
    rect pc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# metal 1: rails, wordlines, bitline landings
rect m1      0    -0.15  2.46  0.15
rect m1      0     3.92  2.46  4.22
rect m1      0     0.335 2.46  0.565
rect m1      0     1.305 2.46  1.535
rect m1      0.13  1.745 0.39  2.065
rect m1      2.07  1.745 2.33  2.065
rect m1      0.77  0.775 1.03  1.095
foreach {x y} {0.905 0.365  0.39 1.335  1.90 1.335  0.175 1.82  2.115 1.82  0.815 0.85} {
    rect mcon $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# metal 2 bitlines
rect m2      0.13  0     0.39  4.07
rect m2      2.07  0     2.33  4.07
rect m2      0.77  0     1.03  4.07
rect via1    0.13  1.775 0.39  2.035
rect via1    2.07  1.775 2.33  2.035
rect via1    0.77  0.805 1.03  1.065

save zapsram8_bitcell

# ------------------------------------------------------------------
# Replica variants
# ------------------------------------------------------------------
# The dummy stores 0 for good (Q to VSS across the left pull-down, QB to
# VDD across the right pull-up); the active replica stores 1.
load zapsram8_replica_dummy -silent
place zapsram8_bitcell cell 0 0 0
rect li      0.515 1.79  1.415 1.96
rect li      1.145 3.345 1.945 3.515
save zapsram8_replica_dummy

load zapsram8_replica_active -silent
place zapsram8_bitcell cell 0 0 0
rect li      1.245 1.79  1.945 1.96
rect li      0.515 3.345 1.315 3.515
save zapsram8_replica_active

# ------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------
# Park nfet over its p-tap row, precharge pfet in an n-well of its own,
# because its body is VDD_PRE and the array's wells are VDD.
load zapsram8_precharge -silent

rect nwell   0     2.01  2.46  3.58
tap_row psd psc  0.46 0.72 {0.35 0.815 1.8}
tap_row nsd nsc  3.14 3.40 {0.5 1.145 1.8}

# park nfet
rect ndiff   0.69  0.99  1.11  1.67
rect poly    0.56  1.255 1.55  1.405
rect poly    1.22  1.195 1.55  1.465
rect li      0.735 1.03  1.065 1.20
rect li      0.815 0.505 0.985 1.20
rect li      0.815 1.38  0.985 2.40
rect li      1.30  1.165 1.47  1.495
rect ndc     0.815 1.03  0.985 1.20
rect ndc     0.815 1.46  0.985 1.63
rect pc      1.30  1.245 1.47  1.415

# precharge pfet, 1.5 um for a 0.6 ns bitline restore at ss
rect pdiff   0.18  2.19  1.68  2.87
rect poly    0.05  2.455 2.165 2.605
rect poly    1.835 2.395 2.165 2.665
rect pfethvt 0.18  2.455 1.68  2.605
rect li      0.255 2.23  1.605 2.40
rect li      0.255 2.66  1.605 2.83
rect li      0.335 2.66  0.505 3.355
rect li      1.355 2.66  1.525 3.355
rect li      1.915 2.365 2.085 2.695
rect pc      1.915 2.445 2.085 2.615
foreach x {0.335 0.675 1.015 1.355} {
    rect pdc  $x 2.23 [expr {$x + 0.17}] 2.40
    rect pdc  $x 2.66 [expr {$x + 0.17}] 2.83
}

# metal
rect m1      0     0.44  2.46  0.74
rect m1      0     1.215 2.46  1.445
rect m1      0     2.415 2.46  2.645
rect m1      0     3.12  2.46  3.42
rect m1      0.77  1.68  1.03  2.00
foreach {x y} {1.30 1.245  1.915 2.445  0.815 1.755} {
    rect mcon $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}
rect m2      0.77  0     1.03  2.00
rect via1    0.77  1.71  1.03  1.97
save zapsram8_precharge

# ------------------------------------------------------------------
# Array
# ------------------------------------------------------------------
# Column 0 and row 0 sit at the wordline drivers and the sense stages.
# The replica column is the 17th column, the replica row the 17th row,
# with the active replica cell at their far corner; the precharge row
# caps the bitlines above it.
load zapsram8_array -silent

for {set row 0} {$row <= $rows} {incr row} {
    if {$row % 2} {
        set y [expr {($row + 1) * $height}]
        set orient v
    } else {
        set y [expr {$row * $height}]
        set orient 0
    }
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {$column * $width}]
        if {$row < $rows && $column < $columns} {
            place zapsram8_bitcell xr${row}c${column} $x $y $orient
        } elseif {$row < $rows} {
            place zapsram8_replica_dummy xr${row}c_r $x $y $orient
        } elseif {$column < $columns} {
            place zapsram8_replica_dummy xr_rc${column} $x $y $orient
        } else {
            place zapsram8_replica_active xr_rc_r $x $y $orient
        }
    }
}

set top [expr {($rows + 1) * $height}]
for {set column 0} {$column <= $columns} {incr column} {
    set name [expr {$column < $columns ? "xpre$column" : "xpre_r"}]
    place zapsram8_precharge $name [expr {$column * $width}] $top 0
}

# ------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------
# VDD and VSS run up the far side in metal 2. Each row pair's rail
# reaches its strap in metal 1 under the other strap.
set edge      [expr {($columns + 1) * $width}]
set vdd_left  [expr {$edge + 0.4}]
set vdd_right [expr {$edge + 1.0}]
set vss_left  [expr {$edge + 1.4}]
set vss_right [expr {$edge + 2.0}]
set bottom    -0.3
set ceiling   [expr {$top + $pre_height}]

rect m2 $vdd_left $bottom $vdd_right $ceiling
rect m2 $vss_left $bottom $vss_right $ceiling

# A wire from the array's edge to a strap, with a via landing on it
proc strap_rail {y half left right} {
    rect m1   $::edge [expr {$y - $half}] $right [expr {$y + $half}]
    rect m1   [expr {$left + 0.14}] [expr {$y - 0.13}] [expr {$left + 0.46}] [expr {$y + 0.13}]
    rect via1 [expr {$left + 0.17}] [expr {$y - 0.13}] [expr {$left + 0.43}] [expr {$y + 0.13}]
}
for {set row 0} {$row <= $rows + 1} {incr row} {
    set y [expr {$row * $height}]
    if {$row % 2} {
        strap_rail $y 0.15 $vdd_left $vdd_right
    } else {
        strap_rail $y 0.15 $vss_left $vss_right
    }
}

# replica row write wordline held low
strap_rail [expr {$rows * $height + 1.42}] 0.115 $vss_left $vss_right

# precharge row ground
strap_rail [expr {$top + 0.59}] 0.15 $vss_left $vss_right

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
proc row_y {row y} {
    if {$row % 2} {
        return [expr {($row + 1) * $::height - $y}]
    }
    return [expr {$row * $::height + $y}]
}

for {set row 0} {$row < $rows} {incr row} {
    tag WWL$row m1 0.05 [row_y $row 1.42]
    tag RWL$row m1 0.05 [row_y $row 0.45]
}
tag RWL_R m1 0.05 [row_y $rows 0.45]

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $width}]
    tag WBL$column  m2 [expr {$x + 0.26}] 0.05
    tag WBLB$column m2 [expr {$x + 2.20}] 0.05
    tag RBL$column  m2 [expr {$x + 0.90}] 0.05
}
set x [expr {$columns * $width}]
tag WBL_R  m2 [expr {$x + 0.26}] 0.05
tag WBLB_R m2 [expr {$x + 2.20}] 0.05
tag RBL_R  m2 [expr {$x + 0.90}] 0.05

tag PARK    m1 0.05 [expr {$top + 1.33}]
tag PRE_N   m1 0.05 [expr {$top + 2.53}]
tag VDD_PRE m1 0.05 [expr {$top + 3.27}]
tag VDD     m2 [expr {$vdd_left + 0.3}] -0.2
tag VSS     m2 [expr {$vss_left + 0.3}] -0.2

# storage nodes under the names that the benches probe
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width}]
        tag q${row}_${column}  li [expr {$x + 0.60}] [row_y $row 3.03]
        tag qb${row}_${column} li [expr {$x + 1.86}] [row_y $row 3.23]
    }
}

save zapsram8_array
gds write zapsram8_array.gds
quit -noprompt
