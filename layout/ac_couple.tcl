# ac coupling: a cross-quad of MIM units, a row of interleaved bias resistor segments beside it, and the
# equalize and bypass switches of each side below their own column, the n side a shifted copy of the p side
# run from the project root by make layout, in batch Magic with the kit's magicrc

source layout/primitives.tcl
begin_cell ac_couple

# sizes; six 40.85 um segments hold the 244 kOhm of one 0.35 x 250 um resistor
set unit 22.2
set segment 40.85
set segments 6
set strip_pitch 0.83
set cap_gap 4.0

lassign [mim_unit $unit $cap_gap] plate_x plate_y top_left top_right top_y cap_pitch_x cap_pitch_y

proc vstrap {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# capacitor quad, as in the lattice: C1 units on one diagonal, C2 units on the other
set quad_x [expr {$plate_x + 1.0}]
set quad_y $plate_y
mim_quad $unit $cap_gap $quad_x $quad_y
set far_x [expr {$quad_x + $cap_pitch_x}]
set far_y [expr {$quad_y + $cap_pitch_y}]

# switches of one side: name model width length fingers offset from the column's centre, gate line,
# drain net, source net; M5 and M7 are single 4 um fingers, because two 0.15 um fingers get their gate
# contacts on alternate sides
set switches {
    M1 nfet_01v8_lvt 2 0.15 1 -9.0 eq out vcm
    M5 nfet_01v8_lvt 4 0.15 1 -5.0 eq in source
    M2 pfet_01v8_lvt 4 0.35 1 -1.0 eqb out vcm
    M6 pfet_01v8_lvt 16 0.35 4 4.0 eqb in source
}

proc mos_cell {model w l nf} {
    set cell [generated $model w [expr {double($w) / $nf}] l $l nf $nf guard 1 viagt 100 viagb 0 viagl 0 viagr 0]
    set ring [cellname property $cell FIXED_BBOX]
    return [list $cell [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

# one side's switches under the column at x, wired only to their own column; returns the x reach of each
# line below them that they use
proc side {suffix x} {
    global switches ring_top line_y out_y in_y
    set reach [dict create]
    set rails {}
    set outs {}
    foreach {name model w l nf offset gate drain_net source_net} $switches {
        lassign [mos_cell $model $w $l $nf] cell half_w half_h
        set device_x [expr {$x + $offset}]
        set device_y [expr {$ring_top - $half_h}]
        set index [string range $name 1 end]
        if {$suffix eq "n"} { set index [expr {$index + 2}] }
        place M$index $cell $device_x $device_y
        set finger [expr {double($w) / $nf}]
        set pitch [expr {$l + 0.29}]
        set p_type [string match pfet* $model]
        lappend rails [list [expr {$p_type ? "vdd" : "vss"}] [expr {$device_x - $half_w}] [expr {$device_x + $half_w}]]

        # gate: the lower contacts strapped out of the ring to the left and down to the gate line, the upper
        # ones strapped together
        set gate_y [expr {$device_y - $finger / 2.0 - ($p_type ? 0.32 : 0.275)}]
        set via_x [expr {$device_x - $half_w - 0.685}]
        set first [expr {$device_x - ($nf - 1) * $pitch / 2.0}]
        set last [expr {$device_x + ($nf - 1) * $pitch / 2.0}]
        rect metal1 [expr {$via_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$last + 0.1}] [expr {$gate_y + 0.115}]
        via1 $via_x $gate_y
        vstrap metal2 $via_x $gate_y [dict get $line_y $gate]
        via23 $via_x [dict get $line_y $gate]
        dict lappend reach $gate $via_x
        set top_gate_y [expr {$device_y + $finger / 2.0 + ($p_type ? 0.32 : 0.275)}]
        rect metal1 [expr {$first - 0.3}] [expr {$top_gate_y - 0.115}] [expr {$last + 0.3}] [expr {$top_gate_y + 0.115}]

        # columns: sources even, strapped in the lower half; drains odd, strapped in the upper half
        set lower [expr {$device_y - $finger / 4.0}]
        set upper [expr {$device_y + $finger / 4.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            via1 [expr {$device_x + ($i - $nf / 2.0) * $pitch}] [expr {$i % 2 ? $upper : $lower}]
        }
        set first_x [expr {$device_x - $nf / 2.0 * $pitch}]
        set drain_x [expr {$first_x + $pitch}]
        if {$nf > 1} {
            rect metal2 [expr {$first_x - 0.13}] [expr {$lower - 0.16}] [expr {$device_x + $nf / 2.0 * $pitch + 0.13}] [expr {$lower + 0.16}]
            rect metal2 [expr {$drain_x - 0.13}] [expr {$upper - 0.16}] [expr {$device_x + ($nf / 2.0 - 1) * $pitch + 0.13}] [expr {$upper + 0.16}]
        }

        # source down to its line
        set line [dict get $line_y $source_net]
        vstrap metal2 $first_x $lower $line
        via23 $first_x $line
        dict lappend reach $source_net $first_x

        # drain up: outputs to the landing of the top plate's via stack, inputs to the bottom plate
        if {$drain_net eq "out"} {
            vstrap metal2 $drain_x $upper $out_y
            via23 $drain_x $out_y
            lappend outs $drain_x
        } else {
            vstrap metal2 $drain_x $upper $in_y
            via2 $drain_x $in_y
            rect metal3 [expr {$drain_x - 0.3}] [expr {$in_y - 0.3}] [expr {$drain_x + 0.3}] 0.1
        }
    }

    # the output's drains joined on metal3 and taken up to the top plate on metal4
    set plate_x [expr {$x - 3.0}]
    set left [tcl::mathfunc::min {*}$outs]
    set right [tcl::mathfunc::max {*}$outs]
    rect metal3 [expr {$left - 0.3}] [expr {$out_y - 0.3}] [expr {$right + 0.3}] [expr {$out_y + 0.3}]
    via3 $plate_x $out_y
    rect metal4 [expr {$plate_x - 0.5}] [expr {$out_y - 0.2}] [expr {$plate_x + 0.5}] 0.6

    # guard ring rails, tied down to their supply lines at their right ends
    foreach kind {vss vdd} {
        set low {}
        set high {}
        foreach rail $rails {
            lassign $rail net left right
            if {$net ne $kind} continue
            lappend low $left
            lappend high $right
        }
        set left [tcl::mathfunc::min {*}$low]
        set right [tcl::mathfunc::max {*}$high]
        set tie_x [expr {$right + 0.4}]
        rect metal1 [expr {$left - 0.1}] [expr {$ring_top - 0.115}] [expr {$tie_x + 0.13}] [expr {$ring_top + 0.115}]
        via1 $tie_x $ring_top
        vstrap metal2 $tie_x $ring_top [dict get $line_y $kind]
        via23 $tie_x [dict get $line_y $kind]
        dict lappend reach $kind $tie_x
        if {$kind eq "vdd"} {
            rect nwell [expr {$left - 0.265}] [expr {$ring_top - 5.925}] [expr {$right + 0.265}] [expr {$ring_top + 0.265}]
        }
    }
    return $reach
}

# landings above the switches: the bottom plates' just under them, the top plates' 1.34 um clear of capm
set out_y -1.65
set in_y -0.55
set ring_top -2.6
set line_y [dict create eq -9.3 eqb -10.1 vcm -10.9 source -11.7 vdd -12.5 vss -13.3]
set reach_p [side p $quad_x]
set reach_n [side n $far_x]

# resistor row right of the quad; strip 0 and the last are dummies, and the halves run A B A B A B B A B A B A
set strips [expr {2 * $segments + 2}]
set row_cell [generated res_high_po_0p35 w 0.35 l $segment nx $strips guard 1 viagt 0 viagb 100]
set row_half_x [expr {($strips - 1) / 2.0 * $strip_pitch + 0.825}]
set row_half_y [expr {$segment / 2.0 + 2.73}]
set row_x [expr {$far_x + $plate_x + 1.5 + $row_half_x}]
set row_y $row_half_y
place Rrow $row_cell $row_x $row_y

proc strip_x {i} {
    global row_x strips strip_pitch
    return [expr {$row_x + ($i - ($strips - 1) / 2.0) * $strip_pitch}]
}
set level_inner [expr {$segment / 2.0 + 0.5}]
set level_outer [expr {$segment / 2.0 + 1.5}]

lassign [interleaved_halves $segments] half_a half_b

# series links; R1 starts with a link at the bottom, so that both its ends are at the top next to C1B,
# and R2 with one at the top, so that its ends are at the bottom next to C2A
proc chain {strips_of level first} {
    global row_y level_inner level_outer
    set depth [expr {$level eq "inner" ? $level_inner : $level_outer}]
    set side [expr {$first eq "top" ? 1 : -1}]
    for {set k 0} {$k < [llength $strips_of] - 1} {incr k} {
        set x1 [strip_x [lindex $strips_of $k]]
        set x2 [strip_x [lindex $strips_of [expr {$k + 1}]]]
        set y [expr {$row_y + $side * $depth}]
        via1 $x1 $y
        via1 $x2 $y
        rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
        set side [expr {-$side}]
    }
}
chain $half_a inner bottom
chain $half_b outer top

# dummies: both ends strapped together and to the guard ring's rail below
foreach i [list 0 [expr {$strips - 1}]] {
    set x [strip_x $i]
    via1 $x [expr {$row_y + $level_inner}]
    via1 $x [expr {$row_y - $level_inner}]
    vstrap metal2 $x [expr {$row_y - $level_inner}] [expr {$row_y + $level_inner}]
    rect metal1 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] [expr {$row_y - $level_inner}]
}

# resistor ends, taken from the outer level of their pads
set top_end [expr {$row_y + $level_outer}]
set bottom_end [expr {$row_y - $level_outer}]
foreach i [list [lindex $half_a 0] [lindex $half_a end]] { via1 [strip_x $i] $top_end }
foreach i [list [lindex $half_b 0] [lindex $half_b end]] { via1 [strip_x $i] $bottom_end }

# outp: R1 to the top edge of C1B, on metal4 over the quad's upper edge
set route_top [expr {$far_y + $plate_y + 0.65}]
set x [strip_x [lindex $half_a 0]]
set entry_x [expr {$far_x + 7.0}]
vstrap metal2 $x $top_end $route_top
via23 $x $route_top
via3 $x $route_top
rect metal4 $entry_x [expr {$route_top - 0.25}] [expr {$x + 0.2}] [expr {$route_top + 0.25}]
rect metal4 $entry_x [expr {$far_y + $top_y - 0.6}] [expr {$entry_x + 1.0}] [expr {$route_top + 0.25}]

# outn: R2 to the bottom edge of C2A, on metal4 under the quad's lower edge
set route_bottom -0.65
set x [strip_x [lindex $half_b 0]]
vstrap metal2 $x $bottom_end $route_bottom
via23 $x $route_bottom
via3 $x $route_bottom
rect metal4 $entry_x [expr {$route_bottom - 0.25}] [expr {$x + 0.2}] [expr {$route_bottom + 0.25}]
rect metal4 $entry_x [expr {$route_bottom - 0.25}] [expr {$entry_x + 1.0}] [expr {$quad_y - $top_y + 0.6}]

# vcm: R2's end straight down, R1's end down the right side of the row
set vcm_y [dict get $line_y vcm]
set x [strip_x [lindex $half_b end]]
vstrap metal2 $x $bottom_end $vcm_y
via23 $x $vcm_y
set side_x [expr {$row_x + $row_half_x + 0.8}]
set x [strip_x [lindex $half_a end]]
set turn_y [expr {2 * $row_half_y + 0.6}]
vstrap metal2 $x $top_end $turn_y
rect metal2 [expr {$x - 0.15}] [expr {$turn_y - 0.15}] [expr {$side_x + 0.15}] [expr {$turn_y + 0.15}]
vstrap metal2 $side_x $turn_y $vcm_y
via23 $side_x $vcm_y
set reach_r [dict create vcm [list $side_x]]

# guard ring rail of the resistors to vss
set tie_x [expr {$row_x - $row_half_x + 0.4}]
via1 $tie_x 0.085
vstrap metal2 $tie_x 0.085 [dict get $line_y vss]
via23 $tie_x [dict get $line_y vss]
dict lappend reach_r vss $tie_x

# lines from the left edge on past the n side by as far as they run past the p side, so that both sides
# see the same lines; vcm and vss go on to their taps at the resistors
set line_left 0.3
dict for {net y} $line_y {
    if {$net eq "source"} continue
    set taps [list [expr {$far_x + $cap_pitch_x - $quad_x + $line_left}]]
    foreach reach [list $reach_p $reach_n $reach_r] {
        if {[dict exists $reach $net]} { lappend taps {*}[dict get $reach $net] }
    }
    set right [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]
    rect metal3 $line_left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# each side's own source line
foreach reach [list $reach_p $reach_n] net {srcn srcp} {
    set taps [dict get $reach source]
    set y [dict get $line_y source]
    set left [expr {[tcl::mathfunc::min {*}$taps] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]
    rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    pin $net metal3 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
}

# ports
foreach net {vdd vss eq eqb vcm} {
    set y [dict get $line_y $net]
    pin $net metal3 $line_left [expr {$y - 0.2}] [expr {$line_left + 0.4}] [expr {$y + 0.2}]
}
foreach out {outp outn} in {inp inn} x [list $quad_x $far_x] {
    set plate_x [expr {$x - 3.0}]
    pin $out metal4 [expr {$plate_x - 0.5}] [expr {$out_y + 0.4}] [expr {$plate_x + 0.5}] [expr {$out_y + 0.8}]
    set column_x [expr {$x - 5.0 + 0.22}]
    pin $in metal3 [expr {$column_x - 0.3}] [expr {$in_y - 0.3}] [expr {$column_x + 0.3}] [expr {$in_y + 0.1}]
}

end_cell ac_couple
quit -noprompt
