# drawing primitives shared by the block scripts, which run from the project root in batch Magic with the
# kit's magicrc; every block is written into build/layout, where the generated device cells have names
# made from their parameters, so blocks can share them

proc begin_cell {name} {
    set out [file normalize build/layout]
    file mkdir $out
    cd $out
    snap internal
    cellname create $name
    load $name
}

proc end_cell {name} {
    select top cell
    writeall force
    gds write $name.gds
}

# coordinates are in um, 0.005 um grid
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# one generated cell for each parameter set
array set made {}
proc generated {device args} {
    global made
    set key "$device $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $made($key)
}

proc place {name cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
    identify $name
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a port label on a rectangle of metal
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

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

# one cap_mim_m3_1 unit of the generator about its origin: plate_x plate_y top_left top_right top_y, and
# the pitch of units gap apart in x and y
proc mim_unit {unit gap} {
    set plate_x [expr {$unit / 2.0 + 0.93}]
    set plate_y [expr {$unit / 2.0 + 0.2}]
    return [list $plate_x $plate_y [expr {-$unit / 2.0 - 0.53}] [expr {$unit / 2.0 - 0.93}] \
                [expr {$unit / 2.0 - 0.2}] [expr {2 * $plate_x + $gap}] [expr {2 * $plate_y + $gap}]]
}

# a cross-quad of four units from the lower left one at quad_x quad_y: C1A and C1B on one diagonal (top
# plates outp on metal4, bottom plates inp on metal3), C2A and C2B on the other (outn on metal5, inn on
# metal2), each pair joined through the middle, the metal3 clear of the other units' capm by 1.34 um
proc mim_quad {unit gap quad_x quad_y} {
    lassign [mim_unit $unit $gap] plate_x plate_y top_left top_right top_y cap_pitch_x cap_pitch_y
    set cap_cell [generated cap_mim_m3_1 w $unit l $unit]
    foreach {name column row} {C1A 0 0 C2A 1 0 C2B 0 1 C1B 1 1} {
        place $name $cap_cell [expr {$quad_x + $column * $cap_pitch_x}] [expr {$quad_y + $row * $cap_pitch_y}]
    }
    set centre_x [expr {$quad_x + $cap_pitch_x / 2.0}]
    set centre_y [expr {$quad_y + $cap_pitch_y / 2.0}]
    set far_x [expr {$quad_x + $cap_pitch_x}]
    set far_y [expr {$quad_y + $cap_pitch_y}]

    # outp
    set left_edge [expr {$quad_x + $top_right}]
    set right_edge [expr {$far_x + $top_left}]
    rect metal4 [expr {$left_edge - 1.5}] [expr {$quad_y + $top_y - 0.6}] $left_edge [expr {$centre_y + 0.5}]
    rect metal4 [expr {$left_edge - 1.5}] [expr {$centre_y - 0.5}] [expr {$right_edge + 1.5}] [expr {$centre_y + 0.5}]
    rect metal4 $right_edge [expr {$centre_y - 0.5}] [expr {$right_edge + 1.5}] [expr {$far_y - $top_y + 0.6}]

    # inp
    set gap_left [expr {$quad_x + $plate_x}]
    set gap_right [expr {$far_x - $plate_x}]
    set gap_bottom [expr {$quad_y + $plate_y}]
    set gap_top [expr {$far_y - $plate_y}]
    rect metal3 [expr {$gap_left - 1.45}] [expr {$gap_bottom - 0.12}] [expr {$gap_right - 1.25}] [expr {$centre_y - 0.82}]
    rect metal3 [expr {$gap_right - 2.75}] [expr {$gap_bottom - 0.12}] [expr {$gap_right - 1.25}] [expr {$gap_top + 0.28}]
    rect metal3 [expr {$gap_right - 2.75}] [expr {$centre_y + 0.82}] [expr {$gap_right + 1.75}] [expr {$gap_top + 0.28}]

    # inn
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

    # outn
    set via5_a_x [expr {$far_x - 2.0}]
    set via5_a_y [expr {$quad_y + 4.0}]
    set via5_b_x [expr {$quad_x + 2.0}]
    set via5_b_y [expr {$far_y - 4.0}]
    via4 $via5_a_x $via5_a_y
    via4 $via5_b_x $via5_b_y
    rect metal5 [expr {$via5_b_x - 0.8}] [expr {$via5_b_y - 0.8}] [expr {$centre_x + 0.8}] [expr {$via5_b_y + 0.8}]
    rect metal5 [expr {$centre_x - 0.8}] [expr {$via5_a_y - 0.8}] [expr {$centre_x + 0.8}] [expr {$via5_b_y + 0.8}]
    rect metal5 [expr {$centre_x - 0.8}] [expr {$via5_a_y - 0.8}] [expr {$via5_a_x + 0.8}] [expr {$via5_a_y + 0.8}]
}

# the strips of two interleaved halves of a resistor row of 2 n segments between two dummies:
# A B A B ... B A B A, so that both centroids sit on the middle of the row
proc interleaved_halves {segments} {
    set half_a {}
    set half_b {}
    for {set i 1} {$i <= $segments} {incr i} {
        lappend [expr {$i % 2 ? "half_a" : "half_b"}] $i
    }
    for {set i [expr {$segments + 1}]} {$i <= 2 * $segments} {incr i} {
        lappend [expr {$i % 2 ? "half_b" : "half_a"}] $i
    }
    return [list $half_a $half_b]
}
