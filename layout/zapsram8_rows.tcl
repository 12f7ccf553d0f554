# ------------------------------------------------------------------
# zapsram8_rows.tcl: row slices beside the array
# ------------------------------------------------------------------
# Run by `make build/layout/rows/zapsram8_rows.gds` in build/layout/rows
# with the kit's sky130A.magicrc. Coordinates are in microns on the 5 nm
# grid, with the slice at x < 0 and the array's left edge at x = 0.

drc off
snap internal

# ------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------
set height  4.07
set rows    16
set left   -8.40

# n-diffusion, gate contact band and p-diffusion across each row
set n_bottom  0.235
set n_top     1.235
set band      1.51
set p_bottom  1.835
set p_top     3.835
set well      1.59

# metal 1 tracks
set rwl_y     0.45
set wwl_y     1.42
set sel_y     0.95
set low_y     2.03
set high_y    2.49
set pullup_y  3.49

source [file join [file dirname [info script]] zapsram8_draw.tcl]

# A column of diffusion contacts from bottom upwards, 0.34 apart
proc contacts {type x bottom top} {
    for {set y $bottom} {$y + 0.17 <= $top + 0.001} {set y [expr {$y + 0.34}]} {
        rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}

proc strap {x bottom top} {
    rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A gate across both diffusions, hvt over the p-diffusion
proc gate {x bottom top p_low p_high} {
    rect poly    [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $top
    rect pfethvt [expr {$x - 0.075}] $p_low  [expr {$x + 0.075}] $p_high
}

# A poly contact in the band, its poly and local interconnect
proc gate_contact {x} {
    rect poly [expr {$x - 0.135}] [expr {$::band - 0.165}] [expr {$x + 0.135}] [expr {$::band + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$::band - 0.085}] [expr {$x + 0.085}] [expr {$::band + 0.085}]
    strap $x [expr {$::band - 0.165}] [expr {$::band + 0.165}]
}

# Local interconnect along the band, 0.17 high
proc band_wire {x1 x2} {
    rect li $x1 [expr {$::band - 0.085}] $x2 [expr {$::band + 0.085}]
}

# Metal 1 is 0.26 um across along either axis, but the wordlines are
# 0.23 um high, as in the array.
proc track {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
proc wordline {x1 y} {
    rect m1 $x1 [expr {$y - 0.115}] 0 [expr {$y + 0.115}]
}
proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# source columns down to VSS or up to VDD
proc to_vss {x top} {
    strap $x -0.085 $top
    mcon  $x 0
}
proc to_vdd {x bottom} {
    strap $x $bottom [expr {$::height + 0.085}]
    mcon  $x $::height
}

# ------------------------------------------------------------------
# Row
# ------------------------------------------------------------------
# The NOR2, the read NAND2 and driver and the write NAND2 and driver lie
# in that order from the outer edge. Each output joins n- and p-diffusion
# through one strap of local interconnect across the band. Each gate has
# its contact in the band, 0.34 um from any strap, and source columns stop
# 0.17 um short of it.
load zapsram8_row -silent

# column centres
set nor           {-8.05 -7.82 -7.58 -7.34 -7.00}
set read_nand     {-6.48 -6.25 -6.01 -5.77 -5.43}
set read_driver   {-4.91 -4.68 -4.45 -4.22 -3.99}
set write_nand    {-3.47 -3.24 -3.00 -2.76 -2.42}
set write_driver  {-1.90 -1.67 -1.44 -1.21 -0.98 -0.75 -0.52}
lassign $nor          nor_left nor_high nor_middle nor_low nor_out
lassign $read_nand    read_nand_left read_select read_nand_middle read_enable read_nand_out
lassign $read_driver  read_driver_left read_gate1 read_wordline read_gate2 read_driver_right
lassign $write_nand   write_nand_left write_select write_nand_middle write_enable write_nand_out
lassign $write_driver write_driver_left write_gate1 write_wordline write_gate2 \
    write_driver_middle write_gate3 write_wordline_end

# Wells and taps. The n-well steps down to the array's at the edge, to
# stay 0.34 um clear of the bitcell's write strip.
rect nwell  $left $well -0.215 4.38
rect nwell  -0.215 3.07 0 4.38
rect psd    -8.30 -0.13 -6.90 0.13
rect li     -8.30 -0.085 -6.90 0.085
rect nsd    -8.20 3.94 -5.35 4.20
rect li     -8.20 3.985 -5.35 4.155

# Tap contacts sit between the source columns that have rail contacts.
foreach x {-8.05 -7.15} {
    rect psc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
    mcon $x 0
}
foreach x {-7.65 -7.25 -6.85 -6.45 -5.60} {
    rect nsc [expr {$x - 0.085}] 3.985 [expr {$x + 0.085}] 4.155
    mcon $x $height
}

# NOR2, with PH_N next to VDD in the series pull-up as in the decoder.
# Its n-diffusion sits high, so that the select track lands on it.
rect ndiff  [expr {$nor_left - 0.125}] 0.61 [expr {$nor_out + 0.125}] 1.16
rect pdiff  [expr {$nor_left - 0.125}] 1.985 [expr {$nor_out + 0.125}] 3.665
gate $nor_high 0.48 3.795 1.985 3.665
gate $nor_low 0.48 3.795 1.985 3.665
contacts ndc $nor_left 0.865 1.035
contacts ndc $nor_middle 0.865 1.035
contacts ndc $nor_out 0.865 1.035
contacts pdc $nor_left 2.045 3.605
contacts pdc $nor_out 2.045 3.605
strap  $nor_left 0.785 1.115
to_vss $nor_middle 1.115
to_vdd $nor_left 1.965
strap  $nor_out 0.785 3.655
mcon   $nor_left $sel_y
mcon   $nor_out $sel_y
gate_contact $nor_high
gate_contact $nor_low

# read NAND2, with EN next to the output in the series pull-down
rect ndiff  [expr {$read_nand_left - 0.125}] $n_bottom [expr {$read_nand_out + 0.125}] $n_top
rect pdiff  [expr {$read_nand_left - 0.125}] 2.67 [expr {$read_nand_out + 0.125}] 3.67
gate $read_select 0.105 3.80 2.67 3.67
gate $read_enable 0.105 3.80 2.67 3.67
contacts ndc $read_nand_left 0.295 0.805
contacts ndc $read_nand_out 0.295 1.175
contacts pdc $read_nand_left 2.73 3.61
contacts pdc $read_nand_middle 2.73 3.61
contacts pdc $read_nand_out 2.73 3.61
to_vss $read_nand_left 0.885
to_vdd $read_nand_middle 2.65
strap  $read_nand_left 2.65 3.66
strap  $read_nand_out 0.215 3.66
gate_contact $read_select
gate_contact $read_enable

# read driver, 4 over 1.5 in two fingers
rect ndiff  [expr {$read_driver_left - 0.125}] $n_bottom [expr {$read_driver_right + 0.125}] 0.985
rect pdiff  [expr {$read_driver_left - 0.125}] $p_bottom [expr {$read_driver_right + 0.125}] $p_top
gate $read_gate1 0.105 3.965 $p_bottom $p_top
gate $read_gate2 0.105 3.965 $p_bottom $p_top
rect poly [expr {$read_driver_left - 0.135}] [expr {$band - 0.165}] [expr {$read_gate2 + 0.075}] [expr {$band + 0.165}]
gate_contact $read_driver_left
foreach x [list $read_driver_left $read_wordline $read_driver_right] {
    contacts ndc $x 0.295 0.925
    contacts pdc $x 1.935 3.775
}
to_vss $read_driver_left 0.885
to_vss $read_driver_right 0.885
to_vdd $read_driver_left 1.855
to_vdd $read_driver_right 1.855
strap  $read_wordline 0.215 3.545

# write NAND2, as the read one
rect ndiff  [expr {$write_nand_left - 0.125}] $n_bottom [expr {$write_nand_out + 0.125}] $n_top
rect pdiff  [expr {$write_nand_left - 0.125}] 2.67 [expr {$write_nand_out + 0.125}] 3.67
gate $write_select 0.105 3.80 2.67 3.67
gate $write_enable 0.105 3.80 2.67 3.67
contacts ndc $write_nand_left 0.295 0.805
contacts ndc $write_nand_out 0.295 1.175
contacts pdc $write_nand_left 2.73 3.61
contacts pdc $write_nand_middle 2.73 3.61
contacts pdc $write_nand_out 2.73 3.61
to_vss $write_nand_left 0.885
to_vdd $write_nand_middle 2.65
strap  $write_nand_left 2.65 3.66
strap  $write_nand_out 0.215 3.66
gate_contact $write_select
gate_contact $write_enable

# write driver, 6 over 2.5 in three fingers
rect ndiff  [expr {$write_driver_left - 0.125}] $n_bottom [expr {$write_wordline_end + 0.125}] 1.07
rect pdiff  [expr {$write_driver_left - 0.125}] $p_bottom [expr {$write_wordline_end + 0.125}] $p_top
foreach x [list $write_gate1 $write_gate2 $write_gate3] {
    gate $x 0.105 3.965 $p_bottom $p_top
}
rect poly [expr {$write_driver_left - 0.135}] [expr {$band - 0.165}] [expr {$write_gate3 + 0.075}] [expr {$band + 0.165}]
gate_contact $write_driver_left
foreach x [list $write_driver_left $write_wordline $write_driver_middle $write_wordline_end] {
    contacts ndc $x 0.295 1.01
    contacts pdc $x 1.935 3.775
}
to_vss $write_driver_left 0.885
to_vss $write_driver_middle 0.885
to_vdd $write_driver_left 1.855
to_vdd $write_driver_middle 1.855
strap  $write_wordline 0.215 3.545
strap  $write_wordline_end 0.215 3.545

# select and driver gates along the band
band_wire $nor_out $read_select
band_wire $read_nand_out $read_driver_left
band_wire $write_nand_out $write_driver_left

# select to the write NAND, wordlines to the array's edge
track  [expr {$nor_left - 0.145}] [expr {$write_select + 0.13}] $sel_y
riser  $write_select $sel_y [expr {$band + 0.16}]
mcon   $write_select $band
mcon   $read_wordline $rwl_y
wordline [expr {$read_wordline - 0.145}] $rwl_y
mcon   $write_wordline $wwl_y
mcon   $write_wordline_end $wwl_y
wordline [expr {$write_wordline - 0.145}] $wwl_y

# predecoded inputs to their spine tracks, NAND pull-up outputs
riser  $nor_low [expr {$band - 0.16}] [expr {$low_y + 0.13}]
riser  $nor_high [expr {$band - 0.16}] [expr {$high_y + 0.13}]
mcon   $nor_low $band
mcon   $nor_high $band
track  [expr {$nor_low - 0.13}] -4.41 $low_y
track  [expr {$nor_high - 0.13}] -1.40 $high_y
foreach {x1 x2} [list $read_nand_left $read_nand_out $write_nand_left $write_nand_out] {
    mcon  $x1 $pullup_y
    mcon  $x2 $pullup_y
    track [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $pullup_y
}

# enables straight up to their spines
foreach x [list $read_enable $write_enable] {
    mcon $x $band
    rect m1 [expr {$x - 0.13}] [expr {$band - 0.16}] [expr {$x + 0.13}] [expr {$band + 0.16}]
    via  $x $band
}

# rails, and the vias to the supply straps
rect m1 $left -0.15 0 0.15
rect m1 $left [expr {$height - 0.15}] 0 [expr {$height + 0.15}]
via -0.96 0
via -0.36 $height

save zapsram8_row

# ------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------
# Rows mirror in pairs exactly as the array's. Spines and supply straps
# run the whole height in metal 2. The two tracks nearest the outer edge,
# at x = -8.02 and -7.56, stay free for PRE_N_I and PARK_I.
load zapsram8_rows -silent

proc row_y {row y} {
    if {$row % 2} {
        return [expr {($row + 1) * $::height - $y}]
    }
    return [expr {$row * $::height + $y}]
}

for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        place zapsram8_row xrow$row 0 [expr {($row + 1) * $height}] v
    } else {
        place zapsram8_row xrow$row 0 [expr {$row * $height}] 0
    }
}

set spines {
    PL_N0 -7.10  PL_N1 -6.50  PL_N2 -5.17  PL_N3 -4.57
    PH_N0 -3.97  PH_N1 -3.37  PH_N2 -2.16  PH_N3 -1.56
    RWL_EN -5.77  WWL_EN -2.76  VSS -0.96  VDD -0.36
}
set bottom -0.20
set top    [expr {$rows * $height + 0.20}]
foreach {name x} $spines {
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    set spine($name) $x
}

# Row r takes low line r % 4 and high line r / 4.
for {set row 0} {$row < $rows} {incr row} {
    via $spine(PL_N[expr {$row % 4}]) [row_y $row $low_y]
    via $spine(PH_N[expr {$row / 4}]) [row_y $row $high_y]
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
foreach {name x} $spines {
    tag $name m2 $x -0.05
}
for {set row 0} {$row < $rows} {incr row} {
    tag RWL$row m1 -0.05 [row_y $row $rwl_y]
    tag WWL$row m1 -0.05 [row_y $row $wwl_y]
}

save zapsram8_rows
gds write zapsram8_rows.gds
quit -noprompt
