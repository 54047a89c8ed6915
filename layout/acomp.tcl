# arming comparator: the kit's device generators in rows, wired on tracks over the rows

source layout/primitives.tcl
begin_cell acomp

# finger pitch and gate contact offsets of the kit's generator
proc pitch {l nf} { return [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}] }
proc contact_gap {kind} { return [expr {$kind eq "p" ? 0.32 : 0.275}] }
proc poly_reach {kind} { return [expr {$kind eq "p" ? 0.485 : 0.44}] }

# via1 turned sideways, for gate straps, which are narrower than a via pad
proc via1h {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# a metal3 riser between two via stacks
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# a Manhattan path of one layer through the points given
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# via stacks from metal1 to metal3 and from metal2 to metal4; their metal3 pads are long enough for
# the minimum area
proc via13 {x y} { via1 $x $y; via2 $x $y; rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}] }
proc via24 {x y} { via2 $x $y; via3 $x $y; rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}] }

# via2 turned along a metal2 track
proc via2h {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# one transistor, guard 0; contacts is both, top or bottom, and the even and odd source/drain columns
# carry the two nets; a dummy has every terminal on its rail
array set unit {}
proc mos {name kind model wf l nf contacts gate even odd x y} {
    global unit
    if {$l < 0.26 && $nf > 1} { set contacts both }
    set params [list w $wf l $l nf $nf guard 0]
    if {$contacts eq "top"} { lappend params botc 0 }
    if {$contacts eq "bottom"} { lappend params topc 0 }
    # with contacts on one side only, the generator centres the cell and not the diffusion
    set shift [expr {([poly_reach $kind] - 0.13) / 2.0}]
    set cy $y
    if {$contacts eq "top"} { set cy [expr {$y + $shift}] }
    if {$contacts eq "bottom"} { set cy [expr {$y - $shift}] }
    place $name [generated $model {*}$params] $x $cy

    set p [pitch $l $nf]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$x + ($i - $nf / 2.0) * $p}] [expr {$i % 2 ? $odd : $even}]
    }
    set first [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $p}]
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set gap [contact_gap $kind]
    set top [expr {$y + $wf / 2.0 + $gap}]
    set bottom [expr {$y - $wf / 2.0 - $gap}]
    set unit($name) [dict create kind $kind x $x y $y wf $wf cols $cols gate $gate contacts $contacts \
        left [expr {$first - $half}] right [expr {$last + $half}] top $top bottom $bottom \
        edge_left [expr {$x - ($nf * $p + 0.29) / 2.0}] edge_right [expr {$x + ($nf * $p + 0.29) / 2.0}]]

    # gate straps over the poly contacts of each side
    foreach side {top bottom} {
        if {$contacts ne "both" && $contacts ne $side} continue
        set sy [dict get $unit($name) $side]
        set x1 [expr {$first - $half}]
        set x2 [expr {$last + $half}]
        if {$gate eq "dummy"} {
            # tie the gate to both columns
            set c0 [lindex $cols 0]
            set c1 [lindex $cols end-1]
            set x1 [expr {$c0 - 0.115}]
            set x2 [expr {$c1 + 0.115}]
            set edge [expr {$side eq "top" ? $y + $wf / 2.0 - 0.1 : $y - $wf / 2.0 + 0.1}]
            rect metal1 $x1 $edge [expr {$c0 + 0.115}] $sy
            rect metal1 [expr {$c1 - 0.115}] $edge $x2 $sy
        }
        rect metal1 $x1 [expr {$sy - 0.13}] $x2 [expr {$sy + 0.13}]
    }
}

# a row of units side by side, diffusions centred on y
array set rows {}
proc row {row kind y units {centre 0} {gap 0.3}} {
    global rows
    set widths {}
    foreach spec $units {
        lassign $spec name model wf l nf
        lappend widths [expr {$nf * [pitch $l $nf] + 0.29}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {$centre - $total / 2.0}]
    set names {}
    foreach spec $units width $widths {
        lassign $spec name model wf l nf contacts gate even odd
        if {$gate eq "dummy"} { set even vss; set odd vss }
        mos $name $kind $model $wf $l $nf $contacts $gate $even $odd [expr {$x + $width / 2.0}] $y
        lappend names $name
        set x [expr {$x + $width + $gap}]
    }
    set rows($row) [list $kind $y $names]
}

# m2 tracks along a row, with a via on every column of their net
array set track {}
array set track_span {}
proc reach {key x} {
    global track_span
    if {[info exists track_span($key)]} {
        lassign $track_span($key) low high
        set track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}
proc track {row net offset} {
    global rows unit track
    lassign $rows($row) kind y names
    set ty [expr {$y + $offset}]
    set track($row,$net) $ty
    foreach name $names {
        foreach {cx cnet} [dict get $unit($name) cols] {
            if {$cnet eq $net} {
                via1 $cx $ty
                reach $row,$net $cx
            }
        }
    }
}

# a riser's via onto a track, or a track's via onto a ring wall
proc col {name i} { return [lindex [dict get $::unit($name) cols] [expr {2 * $i}]] }
proc ux {name} { return [dict get $::unit($name) x] }
proc land {row net x} {
    global track
    via2h $x $track($row,$net)
    reach $row,$net $x
}
proc wall {row net x} {
    global track
    via1 $x $track($row,$net)
    reach $row,$net $x
}

# one strap over the same side of several units
proc join_gates {side names {extra {}}} {
    global unit
    set y [dict get $unit([lindex $names 0]) $side]
    set low 1e9
    set high -1e9
    foreach name $names {
        set low [expr {min($low, [dict get $unit($name) left])}]
        set high [expr {max($high, [dict get $unit($name) right])}]
    }
    foreach x $extra {
        set low [expr {min($low, $x - 0.16)}]
        set high [expr {max($high, $x + 0.16)}]
    }
    rect metal1 $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
}

# a via stack from a unit's gate strap to metal3 (or metal2 only), the strap run out to x
proc gate_via {name side x {top metal3}} {
    global unit
    set y [dict get $unit($name) $side]
    set low [expr {min([dict get $unit($name) left], $x - 0.16)}]
    set high [expr {max([dict get $unit($name) right], $x + 0.16)}]
    rect metal1 $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
    via1h $x $y
    if {$top eq "metal3"} { via2 $x $y }
    return $y
}

# the generators' own guard ring, in a cell of its own; x1 to y2 are the centre lines of its walls
set ring_count 0
proc ring {kind x1 y1 x2 y2} {
    global ring_count
    incr ring_count
    if {$kind eq "n"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    # the side walls' contacts to metal1 stop short of the corners, where they would meet the others'
    set side [expr {100.0 * (1.0 - 0.7 / ($y2 - $y1 - 0.17))}]
    set params [dict merge $sky130::ruleset $types [list full_metal 1 viagl $side viagr $side \
        viagt 100 viagb 100 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100]]
    set cell acomp_ring$ring_count
    cellname create $cell
    load $cell
    tech unlock *
    box values 0 0 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    tech revert
    load acomp
    place ring$ring_count $cell [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# input pairs and tails
# the reference pair is a cross-coupled quad of halves over two rows, the signal pair one row of
# halves in ABBA order; each row has dummies at its ends, and the tails sit between the pairs
set n nfet_01v8
row p1 n 3.0 [list \
    "Dp1l $n 4 2 1 bottom dummy" \
    "M10a $n 4 2 4 top thr tb y" \
    "M9b $n 4 2 4 bottom vcm tb x" \
    "Dp1r $n 4 2 1 bottom dummy"]
row p2 n 7.9 [list \
    "Dp2l $n 4 2 1 top dummy" \
    "M9a $n 4 2 4 top vcm tb x" \
    "M10b $n 4 2 4 bottom thr tb y" \
    "Dp2r $n 4 2 1 top dummy"]
row tails n 13.2 [list \
    "Dtl $n 4 1 1 top dummy" \
    "M4a $n 4 1 2 top nb vss ta" \
    "M5a $n 3.8 1 2 top nb vss tb" \
    "M3 $n 4 1 1 top nb vss nb" \
    "M5b $n 3.8 1 2 top nb vss tb" \
    "M4b $n 4 1 2 top nb vss ta" \
    "Dtr $n 4 1 1 top dummy"]
row p3 n 18.5 [list \
    "Dp3l $n 4 1 1 bottom dummy" \
    "M7a $n 4 1 2 top inp ta x" \
    "M8a $n 4 1 2 bottom inn ta y" \
    "M8b $n 4 1 2 bottom inn ta y" \
    "M7b $n 4 1 2 top inp ta x" \
    "Dp3r $n 4 1 1 bottom dummy"]
row p4 n 22.8 [list \
    "M33 $n 2 0.15 4 both inn x x" \
    "M32 $n 2 0.15 4 both inp y y"]

foreach row {p1 p2} {
    track $row tb -1.5
    track $row x -0.5
    track $row y 0.5
    track $row vss 1.5
}
track tails vss -1.5
track tails ta -0.5
track tails tb 0.5
track tails nb 1.5
track p3 ta -1.5
track p3 x -0.5
track p3 y 0.5
track p3 vss 1.5
track p4 x -0.45
track p4 y 0.45

# reference pair gates: thr on one strap between the rows, vcm above and below
set thr_low [expr {[dict get $unit(M10a) top] - 0.13}]
set thr_high [expr {[dict get $unit(M10b) bottom] + 0.13}]
rect metal1 [dict get $unit(M10a) left] $thr_low [dict get $unit(M10b) right] $thr_high
join_gates bottom M9b -2.8
gate_via M9b bottom -2.8
gate_via M9a top -2.8
riser -2.8 [dict get $unit(M9b) bottom] [dict get $unit(M9a) top]

# tails: gates on an m2 bus above the row, joined to the diode's drain
set bus [expr {[dict get $unit(M4a) top]}]
foreach name {M4a M5a M3 M5b M4b} {
    set x [dict get $unit($name) x]
    via1h $x [dict get $unit($name) top]
}
rect metal2 [expr {[dict get $unit(M4a) x] - 0.16}] [expr {[dict get $unit(M5a) top] - 0.13}] \
    [expr {[dict get $unit(M4b) x] + 0.16}] [expr {$bus + 0.13}]
set m3_drain [lindex [dict get $unit(M3) cols] 2]
rect metal2 [expr {$m3_drain - 0.13}] $track(tails,nb) [expr {$m3_drain + 0.13}] $bus

# signal pair gates: inp above, inn below; the neutralising devices' straps close on their sides
join_gates top {M7a M8a M8b M7b}
join_gates bottom {M8a M8b} {-1.2}
foreach {name side} {M33 -1 M32 1} {
    set edge [dict get $unit($name) [expr {$side < 0 ? "edge_left" : "edge_right"}]]
    set x [expr {$edge + $side * 0.3}]
    set low [expr {[dict get $unit($name) bottom] - 0.13}]
    set high [expr {[dict get $unit($name) top] + 0.13}]
    rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    foreach strap {top bottom} {
        set sy [dict get $unit($name) $strap]
        rect metal1 [expr {min($x - 0.115, [dict get $unit($name) left])}] [expr {$sy - 0.13}] \
            [expr {max($x + 0.115, [dict get $unit($name) right])}] [expr {$sy + 0.13}]
    }
}
set x [dict get $unit(M32) x]
rect metal1 [expr {$x - 0.3}] [dict get $unit(M7a) top] [expr {$x + 0.3}] [dict get $unit(M32) bottom]
gate_via M33 bottom -1.2
gate_via M8a bottom -1.2
riser -1.2 [dict get $unit(M8a) bottom] [dict get $unit(M33) bottom]

# tails to pairs
land tails ta -2.0
land p3 ta -2.0
riser -2.0 $track(tails,ta) $track(p3,ta)
foreach row {p1 p2 tails} { land $row tb 2.0 }
riser 2.0 $track(p1,tb) $track(tails,tb)


# second and third stages, their tails below them
row s1 n 28.3 [list \
    "M13 $n 4 1 4 top nb vss t3" \
    "M6 $n 4 1 8 top nb vss t2"] 4.32
row s2 n 33.3 [list \
    "Ds1 $n 4 0.3 1 top dummy" \
    "M15 $n 4 0.3 2 top za t3 o3" \
    "M14 $n 4 0.3 2 top zb t3 mir" \
    "Ds2 $n 4 0.3 1 top dummy" \
    "Ds3 $n 4 0.5 1 top dummy" \
    "M11 $n 4 0.5 2 top x t2 za" \
    "M12 $n 4 0.5 2 top y t2 zb" \
    "Ds4 $n 4 0.5 1 top dummy"] 6.15
track s1 t3 0
track s1 t2 0
track s2 t3 -1.5
track s2 t2 -1.5
track s2 za -0.5
track s2 zb 0.5
join_gates top {M13 M6}

# bias mirror, one 8 um finger each
set p pfet_01v8
row b1 p 31.0 [list \
    "M28 $p 0.42 0.15 1 bottom pdb vdd ib" \
    "M1 $p 8 1 1 bottom ib vdd ib" \
    "M2 $p 8 1 1 bottom ib vdd nb"] -10.25
join_gates bottom {M1 M2}
track b1 ib 0
track b1 nb -1.0
rect metal2 [expr {[col M1 1] - 0.13}] [dict get $unit(M1) bottom] [expr {[col M1 1] + 0.13}] $track(b1,ib)
via1h [col M1 1] [dict get $unit(M1) bottom]

# mirror of the third stage, the output logic's p and n devices above it
row u1 p 33.3 [list \
    "M18 $p 2 0.3 3 top o3 vdd o4" \
    "M16 $p 2 0.3 6 top mir vdd mir" \
    "M17 $p 2 0.3 6 top mir vdd o3"] 20.095
join_gates top {M16 M17}
track u1 mir -0.5
track u1 o3 0
track u1 o4 0.5
row l1 p 37.0 [list \
    "M21 $p 2 0.15 1 top o4 vdd o5" \
    "M23 $p 2 0.15 1 top pd vdd nor" \
    "M24 $p 2 0.15 1 top o5 nor out" \
    "M27 $p 0.84 0.15 1 top pd vdd pdb" \
    "M30 $p 0.42 0.15 1 top pdb vdd o3"] 20.095 1.2
row o1 n 46.1 [list \
    "M19 $n 4 1 1 top nb vss o4" \
    "M20 $n 1 0.15 1 top o4 vss o5" \
    "M22 $n 1 0.15 1 top o5 vss out" \
    "M25 $n 0.42 0.15 1 top pd vss out" \
    "M26 $n 0.42 0.15 1 top pd vss pdb" \
    "M31 $n 0.42 0.15 1 top pd vss o4" \
    "M29 $n 0.42 0.15 1 top pd vss nb"] 20.095 0.8

# sources down or up to the ring walls
proc rail_columns {names net wall} {
    global unit
    foreach name $names {
        set y [dict get $unit($name) y]
        set half [expr {[dict get $unit($name) wf] / 2.0}]
        foreach {cx cnet} [dict get $unit($name) cols] {
            if {$cnet ne $net} continue
            if {$wall < $y} {
                rect metal1 [expr {$cx - 0.115}] $wall [expr {$cx + 0.115}] [expr {$y - $half + 0.05}]
            } else {
                rect metal1 [expr {$cx - 0.115}] [expr {$y + $half - 0.05}] [expr {$cx + 0.115}] $wall
            }
        }
    }
}
rail_columns {M13 M6} vss 25.6
rail_columns {M28 M1 M2} vdd 36.4
rail_columns {M18 M16 M17} vdd 31.68
rail_columns {M21 M23 M27 M30} vdd 35.4
rail_columns {M19 M20 M22 M25 M26 M31 M29} vss 43.5

# load resistors: two segments each, ABBA between dummies; the segments are shortened for their
# second head, so each load keeps the schematic's resistance
set r12 [generated res_high_po_1p41 w 1.41 l 25.385 nx 6 guard 1 viagl 90 viagr 90 viagt 100 viagb 100]
set r34 [generated res_high_po_1p41 w 1.41 l 16.885 nx 6 guard 1 viagl 90 viagr 90 viagt 100 viagb 100]
proc ring_half {cell} {
    set box [cellname property $cell FIXED_BBOX]
    return [list [expr {[lindex $box 2] / 200.0}] [expr {[lindex $box 3] / 200.0}]]
}
lassign [ring_half $r12] r12_hx r12_hy
lassign [ring_half $r34] r34_hx r34_hy
set r12_x [expr {14.1 + $r12_hx}]
set r12_y $r12_hy
place R12 $r12 $r12_x $r12_y
set r34_x [expr {-13.1 + $r34_hy}]
set r34_y [expr {37.4 + $r34_hx}]
place R34 $r34 $r34_x $r34_y 90

# pads of strip i at the head end (1 up, -1 down, before rotation): centre x and y
proc pad {array i end} {
    global r12_x r12_y r12_hy r34_x r34_y r34_hy
    set along [expr {($i - 2.5) * 1.89}]
    if {$array eq "r12"} {
        return [list [expr {$r12_x + $along}] [expr {$r12_y + $end * ($r12_hy - 0.595 - 1.05)}]]
    }
    return [list [expr {$r34_x + $end * ($r34_hy - 0.595 - 1.05)}] [expr {$r34_y - $along}]]
}

# r12: x on strip 1 and y on strip 2 at the top, vdd on 3 and 4; r34 turned: za on strip 4 and zb on 3
# at the right end, vdd on 1 and 2
foreach {array m2_a m2_b low_a low_b high_a high_b} {r12 1 4 2 3 3 4 r34 4 1 3 2 1 2} {
    lassign [pad $array $m2_a -1] ax ay
    lassign [pad $array $m2_b -1] bx by
    via1 $ax $ay
    via1 $bx $by
    wire metal2 0.3 $ax $ay $bx $by
    lassign [pad $array $low_a -1] ax ay
    lassign [pad $array $low_b -1] bx by
    wire metal1 0.6 $ax $ay $bx $by
    lassign [pad $array $high_a 1] ax ay
    lassign [pad $array $high_b 1] bx by
    wire metal1 0.6 $ax $ay $bx $by
}

# dummy strips tied to their rings
foreach end {-1 1} {
    foreach i {0 5} {
        lassign [pad r12 $i $end] ax ay
        set wall [expr {$r12_x + ($i == 0 ? -1 : 1) * $r12_hx}]
        wire metal1 0.6 $ax $ay $wall $ay
        lassign [pad r34 $i $end] ax ay
        set wall [expr {$r34_y + ($i == 0 ? 1 : -1) * $r34_hx}]
        wire metal1 0.6 $ax $ay $ax $wall
    }
}

# rings; the mirror and the output logic's p devices share a wall
set p_left -13.1
set p_right 13.1
set right_x1 14.1
set right_x2 [expr {14.1 + 2 * $r12_hx}]
ring n $p_left 0 $p_right 24.6
ring n -6.4 25.6 13.1 36.4
ring p -13.1 25.6 -7.4 36.4
ring p $right_x1 31.68 $right_x2 35.4
ring p $right_x1 35.4 $right_x2 39.1
ring n $right_x1 43.5 $right_x2 49.1
foreach row {p1 p2 tails p3} {
    wall $row vss $p_left
    wall $row vss $p_right
}

# dummies of the second and third stages tie to the ring above them
foreach name {Ds1 Ds2 Ds3 Ds4} {
    set x [ux $name]
    rect metal1 [expr {$x - 0.115}] [dict get $unit($name) top] [expr {$x + 0.115}] 36.4
}

# inputs, out to the left side
set edge -13.4
foreach {net name side x} {inp M7a top -6.0 inn M8a bottom -6.0 vcm M9a top -9.3 thr M10a top -9.3} {
    set y [dict get $unit($name) $side]
    if {$net eq "thr"} { set y [expr {($thr_low + $thr_high) / 2.0}] }
    if {$net eq "inn"} { join_gates bottom {M8a} $x }
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [dict get $unit($name) right] [expr {$y + 0.13}]
    via1h $x $y
    wire metal2 0.3 $edge $y $x $y
    pin $net metal2 $edge [expr {$y - 0.15}] [expr {$edge + 0.5}] [expr {$y + 0.15}]
}

# tails of the second and third stages, nb up from the tail row
land s1 t2 9.3
land s2 t2 9.3
riser 9.3 $track(s1,t2) $track(s2,t2)
land s1 t3 0.6
land s2 t3 0.6
riser 0.6 $track(s1,t3) $track(s2,t3)
land tails nb 2.8
gate_via M6 top 2.8
riser 2.8 $track(tails,nb) [dict get $unit(M6) top]

# x and y: up the first strips of the loads, then across to the second pair
set x_top 29.2
set y_top 28.4
lassign [pad r12 1 1] x_pad
lassign [pad r12 2 1] y_pad
foreach row {p1 p2 p3 p4} {
    land $row x $x_pad
    land $row y $y_pad
}
riser $x_pad $track(p1,x) $x_top
riser $y_pad $track(p1,y) $y_top
foreach {x y} [list $x_pad $x_top $y_pad $y_top] {
    via13 $x $y
    via3 $x $y
}
wire metal4 0.4 $x_pad $x_top 8.3 $x_top
wire metal4 0.4 $y_pad $y_top [ux M12] $y_top
via3 8.3 $x_top
via3 [ux M12] $y_top
gate_via M11 top 8.3
gate_via M12 top [ux M12]
riser 8.3 $x_top [dict get $unit(M11) top]
riser [ux M12] $y_top [dict get $unit(M12) top]

# za and zb: second pair drains to the third pair's gates and the turned loads
set za_x 1.2
set zb_x 3.0
reach s2,za $za_x
reach s2,zb $zb_x
wire metal2 0.3 $za_x $track(s2,za) $za_x [dict get $unit(M15) top]
wire metal2 0.3 $zb_x $track(s2,zb) $zb_x [dict get $unit(M14) top]
gate_via M15 top $za_x metal2
gate_via M14 top $zb_x metal2
set za_pad [lindex [pad r34 4 1] 1]
set zb_pad [lindex [pad r34 3 1] 1]
land s2 za 6.6
land s2 zb 7.4
via13 6.6 $za_pad
via13 7.4 $zb_pad
riser 6.6 $track(s2,za) $za_pad
riser 7.4 $track(s2,zb) $zb_pad

# o3 and mir across to the mirror on metal4
set o3_y 34.3
set mir_y 35.0
set o3_drain [col M15 1]
set mir_drain [col M14 1]
via13 $o3_drain $o3_y
via3 $o3_drain $o3_y
via13 $mir_drain $mir_y
via3 $mir_drain $mir_y
wire metal4 0.4 $o3_drain $o3_y 25.6 $o3_y
wire metal4 0.4 $mir_drain $mir_y 17.0 $mir_y
via3 14.6 $o3_y
gate_via M18 top 14.6
riser 14.6 $o3_y [dict get $unit(M18) top]
via3 25.6 $o3_y
land u1 o3 25.6
riser 25.6 $track(u1,o3) $o3_y
via3 17.0 $mir_y
land u1 mir 17.0
riser 17.0 $track(u1,mir) $mir_y
set diode [col M16 1]
wire metal2 0.3 $diode $track(u1,mir) $diode [dict get $unit(M16) top]
via1h $diode [dict get $unit(M16) top]

# bias: ib to the left side, nb across to the tail riser on metal4
reach b1,ib $edge
pin ib metal2 $edge [expr {$track(b1,ib) - 0.15}] [expr {$edge + 0.5}] [expr {$track(b1,ib) + 0.15}]
set nb_y $track(b1,nb)
reach b1,nb -6.9
via24 -6.9 $nb_y
via3 2.8 $nb_y
set nb_x 12.9
wire metal4 0.4 -6.9 $nb_y $nb_x $nb_y
via3 $nb_x $nb_y

# output logic: a channel of tracks between the p and n rows, each terminal dropped to its track on metal3
set channel {pd 39.5 pdb 40.2 o5 40.9 out 41.6 o4 42.3 nb 43.0}
array set channel_span {}
proc drop {net x y} {
    global channel channel_span
    set ty [dict get $channel $net]
    riser $x $y $ty
    via2h $x $ty
    if {[info exists channel_span($net)]} {
        lassign $channel_span($net) low high
        set channel_span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set channel_span($net) [list $x $x]
    }
}
proc gate_drop {name net} {
    set x [expr {[ux $name] - 0.6}]
    drop $net $x [gate_via $name top $x]
}
proc drain_drop {name net} {
    global unit
    set x [col $name 1]
    set y [dict get $unit($name) y]
    via13 $x $y
    drop $net $x $y
}
foreach {name gate drain} {M21 o4 o5 M23 pd {} M24 o5 out M27 pd pdb M30 pdb {} \
        M19 nb o4 M20 o4 o5 M22 o5 out M25 {} out M26 {} pdb M31 {} o4 M29 {} nb} {
    if {$gate ne ""} { gate_drop $name $gate }
    if {$drain ne ""} { drain_drop $name $drain }
}
join_gates top {M25 M26 M31 M29}
set pd_x [expr {([col M25 1] + [col M26 1]) / 2.0}]
drop pd $pd_x [gate_via M26 top $pd_x]

# nor between the p devices on metal1
rect metal1 [expr {[col M23 1] - 0.115}] 36.185 [expr {[col M24 0] + 0.115}] 36.415

# o3 of the parking device down to the mirror's track, o4 from the mirror up to the channel
set x [col M30 1]
via13 $x [dict get $unit(M30) y]
land u1 o3 $x
riser $x $track(u1,o3) [dict get $unit(M30) y]
set o4_x [expr {[ux M21] - 0.6}]
land u1 o4 $o4_x
riser $o4_x $track(u1,o4) [dict get $unit(M21) top]

# nb into the channel, pdb out to the bias device
drop nb $nb_x $nb_y
set pdb_x 14.9
set pdb_y 37.6
drop pdb $pdb_x $pdb_y
via3 $pdb_x $pdb_y
set x [ux M28]
wire metal4 0.4 $pdb_x $pdb_y $x $pdb_y
via3 $x $pdb_y
riser $x [gate_via M28 bottom $x] $pdb_y

# drops of one net closer than the metal3 spacing share a pad on their track
set shared [dict create o4 [list $o4_x [col M19 1]] out [list [col M24 1] [col M25 1]]]
foreach net [array names channel_span] {
    lassign $channel_span($net) low high
    set ty [dict get $channel $net]
    if {[dict exists $shared $net]} {
        lassign [dict get $shared $net] a b
        rect metal3 [expr {min($a, $b) - 0.2}] [expr {$ty - 0.2}] [expr {max($a, $b) + 0.2}] [expr {$ty + 0.2}]
    }
    rect metal2 [expr {$low - 0.2}] [expr {$ty - 0.16}] [expr {$high + 0.2}] [expr {$ty + 0.16}]
}

# out and pd up to the top side
set top 49.7
foreach {net x} [list out [col M22 1] pd $pd_x] {
    riser $x [dict get $channel $net] $top
    pin $net metal3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] [expr {$top + 0.2}]
}

# supplies: loads to the mirror's ring, the bias ring and the turned loads on metal4
lassign [pad r12 3 1] ax ay
wire metal2 0.3 $ax $ay $ax 31.68
via1 $ax $ay
via1 $ax 31.68
set vdd_y 36.9
set y [lindex [pad r34 2 1] 1]
via13 8.3 $y
via3 8.3 $vdd_y
riser 8.3 $y $vdd_y
via13 -10.25 36.4
via3 -10.25 36.4
wire metal4 0.4 -10.25 36.4 -10.25 $vdd_y $right_x1 $vdd_y
via13 $right_x1 $vdd_y
via3 $right_x1 $vdd_y
pin vdd metal4 -1.0 [expr {$vdd_y - 0.2}] 1.0 [expr {$vdd_y + 0.2}]

# ground: the rings joined on metal1
rect metal1 $p_right 11.8 $right_x1 12.2
rect metal1 -3.7 24.6 -3.3 25.6
rect metal1 -3.7 36.4 -3.3 37.4
rect metal1 [expr {$r34_x + $r34_hy}] 46.3 $right_x1 46.7
pin vss metal1 -1.0 -0.115 1.0 0.115

# tracks last, each over its vias and landings
foreach key [array names track_span] {
    lassign $track_span($key) low high
    set ty $track($key)
    rect metal2 [expr {$low - 0.2}] [expr {$ty - 0.16}] [expr {$high + 0.2}] [expr {$ty + 0.16}]
}

end_cell acomp
quit -noprompt
