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
lassign [mim_unit $unit $cap_gap] plate_x plate_y top_left top_right top_y cap_pitch_x cap_pitch_y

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

lassign [interleaved_halves $segments] half_a half_b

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
mim_quad $unit $cap_gap $quad_x $quad_y
set far_x [expr {$quad_x + $cap_pitch_x}]
set far_y [expr {$quad_y + $cap_pitch_y}]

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
