# high/lowpass lattice: a cross-quad of MIM units beside one row of interleaved resistor segments
# run from the project root by make layout, in batch Magic with the kit's magicrc

source layout/primitives.tcl
begin_cell rc_lattice

# sizes; two 15.64 um units hold the 1.0 pF of one 22.2 um unit, and six 27.05 um segments its 77.9 kOhm
set unit 15.64
set segment 27.05
set segments 6
set strip_pitch 1.17
set cap_gap 4.0

# unit geometry about the generated cell's origin
set plate_x [expr {$unit / 2.0 + 0.93}]
set plate_y [expr {$unit / 2.0 + 0.2}]
set top_left [expr {-$unit / 2.0 - 0.53}]
set top_right [expr {$unit / 2.0 - 0.93}]
set top_y [expr {$unit / 2.0 - 0.2}]
set cap_pitch_x [expr {2 * $plate_x + $cap_gap}]
set cap_pitch_y [expr {2 * $plate_y + $cap_gap}]

# Magic draws via4 as the cut with its metal4 enclosure, 1.18 um square; a via4 of the cut's 0.8 um
# connects nothing
proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# via2 with a metal3 landing of the minimum area
proc via23 {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# resistor row: strip 0 and the last are dummies, and the two halves run A B A B A B B A B A B A between
# them, so both centroids sit on the middle of the row
set strips [expr {2 * $segments + 2}]
set row_cell [generated res_high_po_0p69 w 0.69 l $segment nx $strips guard 1 viagt 100]
set row_half_x [expr {($strips - 1) / 2.0 * $strip_pitch + 0.995}]
set row_half_y [expr {$segment / 2.0 + 2.73}]
set row_x $row_half_x
set row_y $row_half_y
place Rrow $row_cell $row_x $row_y

proc strip_x {i} {
    global row_x strips strip_pitch
    return [expr {$row_x + ($i - ($strips - 1) / 2.0) * $strip_pitch}]
}
set pad_inner [expr {$segment / 2.0 - 0.055}]
set pad_outer [expr {$segment / 2.0 + 2.05}]
set level_inner [expr {$segment / 2.0 + 0.425}]
set level_outer [expr {$segment / 2.0 + 1.525}]

set half_a {}
set half_b {}
for {set i 1} {$i <= $segments} {incr i} {
    lappend [expr {$i % 2 ? "half_a" : "half_b"}] $i
}
for {set i [expr {$segments + 1}]} {$i <= 2 * $segments} {incr i} {
    lappend [expr {$i % 2 ? "half_b" : "half_a"}] $i
}

# series links: odd links join the top pads, even links the bottom pads; the halves use separate levels so
# that their links can overlap
proc chain {strips_of level} {
    global row_y level_inner level_outer
    set depth [expr {$level eq "inner" ? $level_inner : $level_outer}]
    for {set k 0} {$k < [llength $strips_of] - 1} {incr k} {
        set x1 [strip_x [lindex $strips_of $k]]
        set x2 [strip_x [lindex $strips_of [expr {$k + 1}]]]
        set y [expr {$k % 2 ? $row_y - $depth : $row_y + $depth}]
        via1 $x1 $y
        via1 $x2 $y
        rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
    }
}
chain $half_a inner
chain $half_b outer

# dummies: both ends strapped together and to the guard ring's rail
foreach i [list 0 [expr {$strips - 1}]] {
    set x [strip_x $i]
    via1 $x [expr {$row_y + $level_inner}]
    via1 $x [expr {$row_y - $level_inner}]
    rect metal2 [expr {$x - 0.15}] [expr {$row_y - $level_inner}] [expr {$x + 0.15}] [expr {$row_y + $level_inner}]
    rect metal1 [expr {$x - 0.295}] [expr {$row_y + $pad_outer - 0.1}] [expr {$x + 0.295}] [expr {$row_y + $row_half_y - 0.15}]
}

# capacitor quad: C1 units on one diagonal, C2 units on the other, all in one orientation
set quad_x [expr {2 * $row_half_x + 1.5 + $plate_x}]
set quad_y $plate_y
set cap_cell [generated cap_mim_m3_1 w $unit l $unit]
foreach {name column row} {C1A 0 0 C2A 1 0 C2B 0 1 C1B 1 1} {
    place $name $cap_cell [expr {$quad_x + $column * $cap_pitch_x}] [expr {$quad_y + $row * $cap_pitch_y}]
}
set centre_x [expr {$quad_x + $cap_pitch_x / 2.0}]
set centre_y [expr {$quad_y + $cap_pitch_y / 2.0}]
set far_x [expr {$quad_x + $cap_pitch_x}]
set far_y [expr {$quad_y + $cap_pitch_y}]

# outp: top plates of C1A and C1B joined through the middle on metal4
set left_edge [expr {$quad_x + $top_right}]
set right_edge [expr {$far_x + $top_left}]
rect metal4 [expr {$left_edge - 1.5}] [expr {$quad_y + $top_y - 0.6}] $left_edge [expr {$centre_y + 0.5}]
rect metal4 [expr {$left_edge - 1.5}] [expr {$centre_y - 0.5}] [expr {$right_edge + 1.5}] [expr {$centre_y + 0.5}]
rect metal4 $right_edge [expr {$centre_y - 0.5}] [expr {$right_edge + 1.5}] [expr {$far_y - $top_y + 0.6}]

# inp: bottom plates of C1A and C1B joined through the middle on metal3, 1.34 um clear of the other
# units' capm
set gap_left [expr {$quad_x + $plate_x}]
set gap_right [expr {$far_x - $plate_x}]
set gap_bottom [expr {$quad_y + $plate_y}]
set gap_top [expr {$far_y - $plate_y}]
rect metal3 [expr {$gap_left - 1.45}] [expr {$gap_bottom - 0.12}] [expr {$gap_right - 1.25}] [expr {$centre_y - 0.82}]
rect metal3 [expr {$gap_right - 2.75}] [expr {$gap_bottom - 0.12}] [expr {$gap_right - 1.25}] [expr {$gap_top + 0.28}]
rect metal3 [expr {$gap_right - 2.75}] [expr {$centre_y + 0.82}] [expr {$gap_right + 1.75}] [expr {$gap_top + 0.28}]

# inn: bottom plates of C2A and C2B, on metal2 under the middle
set tab_a_x [expr {$gap_right + 3.35}]
set tab_b_x [expr {$gap_left - 5.35}]
set via_a_y [expr {$centre_y - 1.1}]
set via_b_y [expr {$centre_y + 1.1}]
rect metal3 [expr {$tab_a_x - 0.6}] [expr {$gap_bottom - 0.12}] [expr {$tab_a_x + 0.6}] [expr {$via_a_y + 0.3}]
rect metal3 [expr {$tab_b_x - 0.6}] [expr {$via_b_y - 0.3}] [expr {$tab_b_x + 0.6}] [expr {$gap_top + 0.12}]
via2 $tab_a_x $via_a_y
via2 $tab_b_x $via_b_y
rect metal2 [expr {$tab_b_x - 0.15}] [expr {$via_b_y - 0.15}] [expr {$centre_x + 0.15}] [expr {$via_b_y + 0.15}]
rect metal2 [expr {$centre_x - 0.15}] [expr {$via_a_y - 0.15}] [expr {$centre_x + 0.15}] [expr {$via_b_y + 0.15}]
rect metal2 [expr {$centre_x - 0.15}] [expr {$via_a_y - 0.15}] [expr {$tab_a_x + 0.15}] [expr {$via_a_y + 0.15}]

# outn: top plates of C2A and C2B, on metal5 over the middle
set via5_a_x [expr {$far_x - 2.0}]
set via5_a_y [expr {$quad_y + 4.0}]
set via5_b_x [expr {$quad_x + 2.0}]
set via5_b_y [expr {$far_y - 4.0}]
via4 $via5_a_x $via5_a_y
via4 $via5_b_x $via5_b_y
rect metal5 [expr {$via5_b_x - 0.8}] [expr {$via5_b_y - 0.8}] [expr {$centre_x + 0.8}] [expr {$via5_b_y + 0.8}]
rect metal5 [expr {$centre_x - 0.8}] [expr {$via5_a_y - 0.8}] [expr {$centre_x + 0.8}] [expr {$via5_b_y + 0.8}]
rect metal5 [expr {$centre_x - 0.8}] [expr {$via5_a_y - 0.8}] [expr {$via5_a_x + 0.8}] [expr {$via5_a_y + 0.8}]

# tracks under both, each output beside the input of its own resistor; the resistor ends come down on metal1,
# the plates on metal3 and metal4
set track {inp -1.2 outn -2.0 outp -2.8 inn -3.6}
set track_left [expr {[strip_x 1] - 0.6}]
set track_right [expr {$far_x + 6.0}]
dict for {net y} $track {
    rect metal2 $track_left [expr {$y - 0.2}] $track_right [expr {$y + 0.2}]
}

# resistor ends: R1 from inn (strip 1) to outp (last active strip), R2 from inp to outn
set ends [list [lindex $half_a 0] inn [lindex $half_b 0] inp [lindex $half_b end] outn [lindex $half_a end] outp]
foreach {i net} $ends {
    set x [strip_x $i]
    set y [dict get $track $net]
    rect metal1 [expr {$x - 0.295}] [expr {$y - 0.16}] [expr {$x + 0.295}] [expr {$row_y - $pad_inner}]
    via1 $x $y
}

# plates of the lower row down to the tracks
foreach {column top bottom} {0 outp inp 1 outn inn} {
    set x [expr {$quad_x + $column * $cap_pitch_x}]
    set bottom_x [expr {$x - 2.0}]
    set y [dict get $track $bottom]
    rect metal3 [expr {$bottom_x - 0.5}] [expr {$y - 0.25}] [expr {$bottom_x + 0.5}] [expr {$quad_y - $plate_y + 0.2}]
    via2 $bottom_x $y
    set top_x [expr {$x - 5.0}]
    set y [dict get $track $top]
    rect metal4 [expr {$top_x - 0.5}] [expr {$y - 0.2}] [expr {$top_x + 0.5}] [expr {$quad_y - $top_y + 0.2}]
    via3 $top_x $y
    via23 $top_x $y
}

# ports
foreach net {inp inn} {
    set y [dict get $track $net]
    pin $net metal2 $track_left [expr {$y - 0.2}] [expr {$track_left + 0.4}] [expr {$y + 0.2}]
}
foreach net {outp outn} {
    set y [dict get $track $net]
    pin $net metal2 [expr {$track_right - 0.4}] [expr {$y - 0.2}] $track_right [expr {$y + 0.2}]
}
set rail_y [expr {$row_y + $row_half_y - 0.085}]
pin vss metal1 [expr {$row_x - 1.0}] [expr {$rail_y - 0.115}] [expr {$row_x + 1.0}] [expr {$rail_y + 0.115}]

end_cell rc_lattice
quit -noprompt
