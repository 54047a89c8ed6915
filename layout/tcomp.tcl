# timing comparator: rows of the kit's device generators wired on metal3 tracks in the channels between
# the rows, metal4 links between channels, and rails from the guard rings to power straps at the sides

source layout/primitives.tcl
begin_cell tcomp

set track_pitch 0.8
set wide_pitch 1.2
set track_width 0.4
set gap 0.5
set slot_pitch 0.5
set stripe_pitch(1.41) 1.89
set stripe_pitch(0.69) 1.17

# a row is {rail devices}, where the rail (n or s) is the side on which the guard rings are aligned and tied
# mos: name model finger_w l nf gate even odd {gate_side even_side odd_side}, each side n, s or t (tied to
# the rail); even and odd are the alternate source/drain columns, counted from the left
# array: name model w {stripes, bottom to top}, a stripe being {name l left right}, a head net being
# net/n or net/s for a stub to a channel, rail for a dummy, or a net that joins two heads of the array
set rows {}
proc row {rail devices} {
    global rows
    lappend rows [list $rail $devices]
}

# tails
row s {
    {mos M9 nfet_01v8 2 1 8 nb vss t2 {n t n}}
    {mos M8 nfet_01v8 2 1 8 nb vss t1 {n t n}}
    {mos M10 nfet_01v8 2 1 8 nb vss t3 {n t n}}
}

# first pair and neutralising devices, both in ABBA order
row s {
    {mos Mdummy1 nfet_01v8 4 1 1 vss vss vss {t t t}}
    {mos M11a nfet_01v8 4 1 2 inp t1 o1n {s s n}}
    {mos M12a nfet_01v8 4 1 2 inn t1 o1p {s s n}}
    {mos M33a nfet_01v8 2 0.15 2 inp o1p o1p {s n n}}
    {mos M34a nfet_01v8 2 0.15 2 inn o1n o1n {s n n}}
    {mos M34b nfet_01v8 2 0.15 2 inn o1n o1n {s n n}}
    {mos M33b nfet_01v8 2 0.15 2 inp o1p o1p {s n n}}
    {mos M12b nfet_01v8 4 1 2 inn t1 o1p {s s n}}
    {mos M11b nfet_01v8 4 1 2 inp t1 o1n {s s n}}
    {mos Mdummy2 nfet_01v8 4 1 1 vss vss vss {t t t}}
}

# the tail of the second pair runs between the first stage outputs, which keeps them apart; the channels
# of both stages' outputs have a wider pitch
set order(2) {o1n t2 o1p}
set wide_channels {2 3}
proc pitch_of {c} {
    global wide_channels wide_pitch track_pitch
    return [expr {$c in $wide_channels ? $wide_pitch : $track_pitch}]
}

# second pair about its loads; each load is two series segments, interleaved ABBA between dummies
row n {
    {mos M13 nfet_01v8 2 0.3 4 o1p t2 o2n {s s n}}
    {array R23 res_high_po_1p41 1.41 {
        {Rdummy1 25.385 rail rail}
        {R2a 25.385 r2m o1n/s}
        {R3a 25.905 o1p/s r3m}
        {R3b 25.905 vdd/n r3m}
        {R2b 25.385 r2m vdd/n}
        {Rdummy2 25.385 rail rail}
    }}
    {mos M14 nfet_01v8 2 0.3 4 o1n t2 o2p {s s n}}
}

# third pair about the second stage's loads
row n {
    {mos M16 nfet_01v8 2 0.15 2 o2n t3 o3 {s s n}}
    {array R45 res_high_po_1p41 1.41 {
        {Rdummy3 25.385 rail rail}
        {R4a 25.385 o2n/s r4m}
        {R5a 25.385 r5m o2p/s}
        {R5b 25.385 r5m vdd/n}
        {R4b 25.385 vdd/n r4m}
        {Rdummy4 25.385 rail rail}
    }}
    {mos M15 nfet_01v8 2 0.15 2 o2p t3 mir {s s n}}
}

# mirror, centred over the third pair, and the output's pull-ups
row n {
    {mos M24 pfet_01v8 4 0.15 1 o5 vdd out {n t n}}
    {mos M22 pfet_01v8 2 0.15 1 o4 vdd o5 {n t n}}
    {mos M19 pfet_01v8 2 0.3 6 o3 vdd o4 {s t s}}
    {mos M31 pfet_01v8 0.42 0.15 1 pdb vdd o3 {n t s}}
    {mos M18 pfet_01v8 2 0.3 12 mir vdd o3 {s t s}}
    {mos M17 pfet_01v8 2 0.3 12 mir vdd mir {s t s}}
}
set centred(4) {M18 M17}

# bias and power-down pull-downs, output pull-downs at the far end
row s {
    {mos M23 nfet_01v8 2 0.15 1 o5 vss out {s t s}}
    {mos M21 nfet_01v8 1 0.15 1 o4 vss o5 {s t s}}
    {mos M20 nfet_01v8 4 1 1 nb vss o4 {n t s}}
    {mos M32 nfet_01v8 0.42 0.15 1 pd vss o4 {n t s}}
    {mos M25 nfet_01v8 0.42 0.15 1 pd vss pdb {n t n}}
    {mos M30 nfet_01v8 0.42 0.15 1 pd vss nb {n t n}}
    {mos M28 nfet_01v8 0.42 0.15 1 pd vss cx {n t n}}
    {mos M7 nfet_01v8 2 1 1 nb vss nb {n t n}}
    {mos M4 nfet_01v8_lvt 4 0.5 4 cx cb cy {n s n}}
    {mos M3 nfet_01v8 5 0.5 8 cb vss cx {n t n}}
}

# bias pull-ups
row n {
    {mos M1 pfet_01v8 2 1 4 ib vdd ib {s t s}}
    {mos M2 pfet_01v8 2 1 4 ib vdd cx {s t s}}
    {mos M5 pfet_01v8_lvt 4 2 4 cy vdd cy {s t s}}
    {mos M6 pfet_01v8_lvt 4 2 4 cy vdd nb {s t s}}
    {mos M26 pfet_01v8 0.84 0.15 1 pd vdd pdb {s t s}}
    {mos M27 pfet_01v8 0.42 0.15 1 pdb vdd ib {s t s}}
    {mos M29 pfet_01v8 0.42 0.15 1 pdb vdd cy {s t s}}
}

# reference resistor in four series segments
row n {
    {array R1 res_high_po_0p69 0.69 {
        {R1a 28.15 r1x cb/s}
        {R1b 28.15 r1x r1y}
        {R1c 28.15 r1z r1y}
        {R1d 28.15 r1z vss/n}
    }}
}

set ports {vdd vss inp inn out ib pd}

# geometry of the generated cells
proc mos_cell {model w l nf rail} {
    set top [expr {$rail eq "n" ? 100 : 0}]
    set cell [generated $model w $w l $l nf $nf guard 1 viagt $top viagb [expr {100 - $top}] viagl 0 viagr 0]
    set ring [cellname property $cell FIXED_BBOX]
    return [list $cell [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

# centres of vias on the 5 nm grid, so that both edges of a cut round the same way
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc array_size {w stripes} {
    global stripe_pitch
    set length 0
    foreach stripe $stripes { set length [expr {max($length, [lindex $stripe 1])}] }
    return [list [expr {$length / 2.0 + 2.2}] [expr {1.3 + ([llength $stripes] - 1) * $stripe_pitch($w) + 0.8}]]
}

# half width, left reach and height of an entry
proc entry_size {entry rail} {
    if {[lindex $entry 0] eq "array"} {
        lassign $entry kind name model w stripes
        lassign [array_size $w $stripes] half height
        return [list $half $half $height]
    }
    lassign $entry kind name model w l nf
    lassign [mos_cell $model $w $l $nf $rail] cell gw gh
    return [list $gw [expr {$gw + 0.8}] [expr {2 * $gh}]]
}

# nets that an entry brings to the channel on one side
proc entry_nets {entry side} {
    set nets {}
    if {[lindex $entry 0] eq "array"} {
        foreach stripe [lindex $entry 4] {
            foreach head [lrange $stripe 2 3] {
                lassign [split $head /] net dir
                if {$dir eq $side} { lappend nets $net }
            }
        }
    } else {
        lassign $entry kind name model w l nf gate even odd sides
        foreach net [list $gate $even $odd] dir $sides {
            if {$dir eq $side} { lappend nets $net }
        }
    }
    return $nets
}

# horizontal plan: entries left to right with their centres
set nrows [llength $rows]
set plans {}
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] rail devices
    set x 0.0
    set centres {}
    set height 0
    foreach entry $devices {
        lassign [entry_size $entry $rail] half reach h
        set x [expr {$x + $reach}]
        lappend centres $x
        set x [expr {$x + $half + $gap}]
        set height [expr {max($height, $h)}]
    }
    set right [expr {$x - $gap}]
    if {[info exists centred($r)]} {
        lassign $centred($r) first second
        set names [lmap entry $devices { lindex $entry 1 }]
        set shift [expr {-([lindex $centres [lsearch $names $first]] + [lindex $centres [lsearch $names $second]]) / 2.0}]
    } else {
        set shift [expr {-$right / 2.0}]
    }
    set centres [lmap c $centres { on_grid [expr {$c + $shift}] }]
    lappend plans [list $centres $height]
}

# vertical plan: channel c lies below row c, with a track for each net that a stub brings to it
set channel_nets {}
for {set c 0} {$c <= $nrows} {incr c} {
    set below {}
    set above {}
    if {$c > 0} {
        foreach entry [lindex [lindex $rows [expr {$c - 1}]] 1] { lappend below {*}[entry_nets $entry n] }
    }
    if {$c < $nrows} {
        foreach entry [lindex [lindex $rows $c] 1] { lappend above {*}[entry_nets $entry s] }
    }
    lappend channel_nets [list [lsort -unique $below] [lsort -unique $above]]
}

set channel_y {}
set row_bottom {}
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    lappend channel_y $y
    lassign [lindex $channel_nets $c] below above
    set count [llength [lsort -unique [concat $below $above]]]
    set y [expr {$y + ($count ? 1.6 + ($count - 1) * [pitch_of $c] : 0.8)}]
    if {$c < $nrows} {
        lappend row_bottom $y
        set y [expr {$y + [lindex [lindex $plans $c] 1]}]
    }
}
set block_top $y

# stubs: {channel net x y}, from a terminal to its net's track
set stubs {}
proc stub {net x y side} {
    global stubs row
    set c [expr {$side eq "n" ? $row + 1 : $row}]
    lappend stubs [list $c $net $x $y]
}

# a transistor with its gate contacts strapped on both sides, the gate brought out left of the ring, and
# each set of source/drain columns strapped on metal2 in the half on the side that it leaves by
proc mos {entry x rail rail_y} {
    lassign $entry kind name model w l nf gate even odd sides
    lassign $sides gate_side even_side odd_side
    lassign [mos_cell $model $w $l $nf $rail] cell gw gh
    set y [expr {$rail eq "n" ? $rail_y - $gh : $rail_y + $gh}]
    place $name $cell $x $y
    set p [expr {$l + 0.29}]
    set contact [expr {$w / 2.0 + ([string match pfet* $model] ? 0.32 : 0.275)}]
    set last [expr {$x + ($nf - 1) * $p / 2.0}]
    set via_x [expr {$x - $gw - 0.6}]

    # gate: short fingers have their contacts on alternate sides, so both straps run out to a metal1 bar
    # left of the ring
    if {$gate_side eq "t"} { set gate_side $rail }
    foreach side {n s} {
        set gy [expr {$side eq "n" ? $y + $contact : $y - $contact}]
        rect metal1 [expr {$via_x - 0.13}] [expr {$gy - 0.115}] [expr {$last + 0.1}] [expr {$gy + 0.115}]
        if {$side ne $gate_side} continue
        if {[lindex $sides 0] eq "t"} {
            rect metal1 [expr {$via_x - 0.13}] [expr {min($gy, $rail_y)}] [expr {$via_x + 0.13}] [expr {max($gy, $rail_y)}]
        } else {
            via1 $via_x $gy
            stub $gate $via_x $gy $side
        }
    }
    rect metal1 [expr {$via_x - 0.13}] [expr {$y - $contact}] [expr {$via_x + 0.13}] [expr {$y + $contact}]

    # source and drain columns
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} { lappend columns [expr {$x + ($i - $nf / 2.0) * $p}] }
    set quarter [expr {$nf > 1 ? $w / 4.0 : 0}]
    if {$even eq $odd} {
        set groups [list [list $even $even_side $columns]]
    } else {
        set even_columns {}
        set odd_columns {}
        foreach cx $columns i [lsearch -all $columns *] {
            if {$i % 2} { lappend odd_columns $cx } else { lappend even_columns $cx }
        }
        set groups [list [list $even $even_side $even_columns] [list $odd $odd_side $odd_columns]]
        set directions [lmap side [list $even_side $odd_side] { expr {$side eq "t" ? $rail : $side} }]
        if {$nf > 1 && [lindex $directions 0] eq [lindex $directions 1]} {
            error "$name: both column sets leave by the same side"
        }
    }
    foreach group $groups {
        lassign $group net side cols
        set toward [expr {$side eq "t" ? $rail : $side}]
        set sy [expr {[llength $groups] == 1 ? $y : ($toward eq "n" ? $y + $quarter : $y - $quarter)}]
        foreach cx $cols { via1 $cx $sy }
        if {[llength $cols] > 1} {
            rect metal2 [expr {[lindex $cols 0] - 0.13}] [expr {$sy - 0.13}] [expr {[lindex $cols end] + 0.13}] [expr {$sy + 0.13}]
        }
        if {$side eq "t"} {
            foreach cx $cols {
                rect metal2 [expr {$cx - 0.13}] [expr {min($sy, $rail_y)}] [expr {$cx + 0.13}] [expr {max($sy, $rail_y)}]
                via1 $cx $rail_y
            }
        } else {
            stub $net [lindex $cols 0] $sy $side
        }
    }
}

# resistor stripes stacked from the rail side; heads are wired at slots along the head, each slot shared
# only by items whose spans of stripes do not overlap
proc resistor_array {entry xc rail rail_y} {
    global stripe_pitch slot_pitch
    lassign $entry kind name model w stripes
    set n [llength $stripes]
    set step $stripe_pitch($w)
    set y0 [expr {$rail eq "n" ? $rail_y - 1.3 - ($n - 1) * $step : $rail_y + 1.3}]
    set ys {}
    for {set i 0} {$i < $n} {incr i} { lappend ys [expr {$y0 + $i * $step}] }
    set rail_stripe [expr {$rail eq "n" ? $n - 1 : 0}]
    set length 0
    foreach stripe $stripes { set length [expr {max($length, [lindex $stripe 1])}] }

    foreach side {left right} s {-1 1} column {2 3} {
        # items: {span_low span_high kind net stripes}
        set items {}
        set joins [dict create]
        set dummies {}
        for {set i 0} {$i < $n} {incr i} {
            set head [lindex [lindex $stripes $i] $column]
            lassign [split $head /] net dir
            if {$net eq "rail"} {
                lappend dummies $i
            } elseif {$dir eq "s"} {
                lappend items [list -1 $i stub $net $i s]
            } elseif {$dir eq "n"} {
                lappend items [list $i $n stub $net $i n]
            } else {
                dict lappend joins $net $i
            }
        }
        if {[llength $dummies] > 1} {
            set items [linsert $items 0 [list [lindex $dummies 0] [lindex $dummies end] bar rail $dummies]]
        }
        dict for {net list} $joins {
            lappend items [list [lindex $list 0] [lindex $list end] bar $net $list]
        }
        set slots {}
        foreach item $items {
            lassign $item low high what net which
            set k 0
            while {1} {
                set free 1
                foreach taken $slots {
                    lassign $taken tk tlow thigh
                    if {$tk == $k && $low <= $thigh && $tlow <= $high} { set free 0 }
                }
                if {$free} break
                incr k
            }
            if {$k > 3} { error "$name: no slot left on the $side heads" }
            lappend slots [list $k $low $high]
            set sx [on_grid [expr {$xc + $s * ($length / 2.0 + 0.3 + $k * $slot_pitch)}]]
            if {$what eq "bar"} {
                foreach i $which { via1 $sx [lindex $ys $i] }
                rect metal2 [expr {$sx - 0.13}] [lindex $ys [lindex $which 0]] [expr {$sx + 0.13}] [lindex $ys [lindex $which end]]
            } else {
                via1 $sx [lindex $ys $which]
                stub $net $sx [lindex $ys $which] [lindex $item 5]
            }
        }
        # dummy heads on the rail side join the rail
        if {$rail_stripe in $dummies} {
            set hx [expr {$xc + $s * ($length / 2.0 + 1.0)}]
            set hy [lindex $ys $rail_stripe]
            rect metal1 [expr {$hx - 0.5}] [expr {min($hy, $rail_y)}] [expr {$hx + 0.5}] [expr {max($hy, $rail_y)}]
        }
    }
    foreach stripe $stripes sy $ys {
        lassign $stripe instance length
        place $instance [generated $model w $w l $length guard 0] $xc $sy 90
    }
}

# devices and rails
set rails {}
set x_min 0
set x_max 0
for {set row 0} {$row < $nrows} {incr row} {
    lassign [lindex $rows $row] rail devices
    lassign [lindex $plans $row] centres height
    set bottom [lindex $row_bottom $row]
    set rail_y [expr {$rail eq "n" ? $bottom + $height : $bottom}]
    set ring_left {}
    set ring_right {}
    set well {}
    foreach entry $devices x $centres {
        lassign [entry_size $entry $rail] half reach
        set x_min [expr {min($x_min, $x - $reach)}]
        set x_max [expr {max($x_max, $x + $half)}]
        if {[lindex $entry 0] eq "array"} {
            resistor_array $entry $x $rail $rail_y
            continue
        }
        mos $entry $x $rail $rail_y
        if {$ring_left eq ""} { set ring_left [expr {$x - $half}] }
        set ring_right [expr {$x + $half}]
        if {[string match pfet* [lindex $entry 2]]} {
            if {$well eq ""} { set well [expr {$x - $reach}] }
            set well_right [expr {$x + $half}]
        }
    }
    if {$ring_left ne ""} {
        set net [expr {$well eq "" ? "vss" : "vdd"}]
        lappend rails [list $net $rail_y $ring_left $ring_right]
    }
    if {$well ne ""} {
        rect nwell [expr {$well - 0.4}] [expr {$bottom - 0.6}] [expr {$well_right + 0.6}] [expr {$bottom + $height + 0.6}]
    }
}

set strap_x(vss) [expr {$x_min - 1.2}]
set strap_x(vdd) [expr {$x_max + 1.2}]

# track order in each channel: nets of the row below only, nets of both rows, nets of the row above only;
# where a stub from below and a stub from above of two shared nets come closer than 0.45 um, the net
# from below takes the lower track, so that the two stubs do not overlap
set track_y [dict create]
for {set c 0} {$c <= $nrows} {incr c} {
    lassign [lindex $channel_nets $c] below above
    set shared [lmap net $below { if {$net ni $above} continue; set net }]
    set lower [lmap net $below { if {$net in $shared} continue; set net }]
    set upper [lmap net $above { if {$net in $shared} continue; set net }]
    set before [dict create]
    foreach a $stubs {
        lassign $a ca na xa ya
        if {$ca != $c || $na ni $shared} continue
        foreach b $stubs {
            lassign $b cb nb xb yb
            if {$cb != $c || $nb ni $shared || $na eq $nb || abs($xa - $xb) >= 0.45} continue
            if {$ya < $yb} { dict lappend before $nb $na }
        }
    }
    set placed {}
    for {set i 0} {$i < [llength $shared]} {incr i} {
        set next ""
        foreach net $shared {
            if {$net in $placed} continue
            set ready 1
            if {[dict exists $before $net]} {
                foreach other [dict get $before $net] { if {$other ni $placed} { set ready 0 } }
            }
            if {$ready} { set next $net; break }
        }
        if {$next eq ""} { error "channel $c: no track order for [join $shared {, }]" }
        lappend placed $next
    }
    set nets [concat $lower $placed $upper]
    if {[info exists order($c)]} {
        if {[lsort $order($c)] ne [lsort $nets]} { error "channel $c holds $nets" }
        set nets $order($c)
    }
    set ty [expr {[lindex $channel_y $c] + 0.8}]
    foreach net $nets {
        dict set track_y $c $net $ty
        set ty [expr {$ty + [pitch_of $c]}]
    }
}

# tracks reach every stub of their net in the channel, the net's link and, for power, its strap
set spans [dict create]
proc reach {c net x} {
    global spans
    if {[dict exists $spans $c $net]} {
        lassign [dict get $spans $c $net] low high
        dict set spans $c $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $c $net [list $x $x]
    }
}

foreach item $stubs {
    lassign $item c net x y
    set ty [dict get $track_y $c $net]
    set end [expr {$ty > $y ? $ty + 0.2 : $ty - 0.2}]
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $end)}] [expr {$x + 0.15}] [expr {max($y, $end)}]
    via2 $x $ty
    reach $c $net $x
}

# stubs from the two sides of a channel must not meet
set meetings {}
foreach a $stubs {
    foreach b $stubs {
        lassign $a ca na xa ya
        lassign $b cb nb xb yb
        if {$ca != $cb || $na eq $nb || abs($xa - $xb) >= 0.45} continue
        set ta [dict get $track_y $ca $na]
        set tb [dict get $track_y $cb $nb]
        if {min($ya, $ta) - 0.2 < max($yb, $tb) + 0.2 && min($yb, $tb) - 0.2 < max($ya, $ta) + 0.2} {
            lappend meetings "$na and $nb at x = $xa in channel $ca"
        }
    }
}
if {[llength $meetings]} { error "stubs meet: [join $meetings {; }]" }

# links: a vertical metal4 wire for each signal net that has tracks in more than one channel, near the
# middle of its stubs and clear of the other links
set links {}
foreach net [lsort -unique [lmap item $stubs { lindex $item 1 }]] {
    if {$net in {vdd vss}} continue
    set channels [lsort -unique -integer [lmap item $stubs { if {[lindex $item 1] ne $net} continue; lindex $item 0 }]]
    if {[llength $channels] < 2} continue
    set low [dict get $track_y [lindex $channels 0] $net]
    set high [dict get $track_y [lindex $channels end] $net]
    set xs [lsort -real [lmap item $stubs { if {[lindex $item 1] ne $net} continue; lindex $item 2 }]]
    set x [lindex $xs [expr {[llength $xs] / 2}]]
    for {set i 0} {$i < 40} {incr i} {
        set clear 1
        foreach link $links {
            lassign $link other lx llow lhigh
            if {abs($lx - $x) < 0.9 && $low < $lhigh + 0.5 && $llow < $high + 0.5} { set clear 0 }
        }
        if {$clear} break
        set x [expr {$x + ($i % 2 ? -1 : 1) * ($i + 1) * 0.9}]
    }
    if {!$clear} { error "no room for the link of $net" }
    lappend links [list $net $x $low $high]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach c $channels {
        via3 $x [dict get $track_y $c $net]
        reach $c $net $x
    }
}

dict for {c nets} $spans {
    dict for {net span} $nets {
        lassign $span low high
        if {$net in {vdd vss}} {
            set low [expr {min($low, $strap_x($net))}]
            set high [expr {max($high, $strap_x($net))}]
            via2 $strap_x($net) [dict get $track_y $c $net]
        }
        set ty [dict get $track_y $c $net]
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {min($low, $middle - 0.1)}]
        set high [expr {max($high, $middle + 0.1)}]
        rect metal3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2.0}] [expr {$high + 0.3}] [expr {$ty + $track_width / 2.0}]
    }
}

# rails to the power straps
foreach rail $rails {
    lassign $rail net y low high
    set low [expr {min($low, $strap_x($net)) - 0.2}]
    set high [expr {max($high, $strap_x($net)) + 0.2}]
    rect metal1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    via1 $strap_x($net) $y
}
foreach net {vss vdd} {
    rect metal2 [expr {$strap_x($net) - 0.3}] 0 [expr {$strap_x($net) + 0.3}] $block_top
}

# ports
foreach net $ports {
    if {$net in {vdd vss}} {
        pin $net metal2 [expr {$strap_x($net) - 0.3}] [expr {$block_top - 1.0}] [expr {$strap_x($net) + 0.3}] $block_top
        continue
    }
    dict for {c nets} $spans {
        if {[dict exists $nets $net]} {
            set low [expr {[lindex [dict get $nets $net] 0] - 0.3}]
            set ty [dict get $track_y $c $net]
            pin $net metal3 $low [expr {$ty - 0.2}] [expr {$low + 0.6}] [expr {$ty + 0.2}]
            break
        }
    }
}

end_cell tcomp
quit -noprompt
