# preamplifier core: the kit's device generators, placed in rows and wired through channels to net spines
# run from the project root by make layout, in batch Magic with the kit's magicrc

source layout/primitives.tcl
begin_cell preamp

# wiring layers and sizes
set track_pitch 0.8
set track_width 0.4
set stub_width 0.3
set spine_pitch 1.0
set spine_width 0.4

# a stub is a vertical wire from a terminal to its net's track in the channel above (north) or below (south)
set stubs {}
proc stub {net x y side layer} {
    global stubs row
    lappend stubs [list $row $side $net $x $y $layer]
}

# devices, one row at a time; every row is centred on x = 0
set rows {}
proc row {kind entries} {
    global rows
    lappend rows [list $kind $entries]
}

# mos entry: name model w l nf gate even odd (nets of the even and odd source/drain columns)
# resistor entry: name model w l left right
# the pairs with a and b halves are matched groups, drawn with dummies at both ends

row n {
    {Mpd1 nfet_01v8 0.42 0.15 1 pd vss vbn}
    {Mpd7 nfet_01v8 0.42 0.15 1 pd vss vbnl}
    {Mpd2 nfet_01v8 0.42 0.15 1 pd vss vbnc}
    {Mpd3 nfet_01v8 0.42 0.15 1 pd vss o1p}
    {Mpd5 nfet_01v8 0.42 0.15 1 pd vss oap}
    {Minvn nfet_01v8 0.42 0.15 1 pd vss pdb}
    {Mct nfet_01v8 40 0.5 4 vbn vss ctail}
    {Mtail nfet_01v8 300 0.5 30 vbn vss tail}
    {Mb2 nfet_01v8 4 0.5 1 vbn vss vbn}
    {Mb5 nfet_01v8 2 0.5 1 vbn vss vbpc}
    {Mb8 nfet_01v8 1 1 1 vbnl vss vbnl}
    {Mb4 nfet_01v8_lvt 0.5 2.6 1 vbnc vss vbnc}
    {Mpd4 nfet_01v8 0.42 0.15 1 pd vss o1n}
    {Mpd6 nfet_01v8 0.42 0.15 1 pd vss oan}
}
row n {
    {M8p nfet_01v8 36 0.26 6 o1p vss oap}
    {Mc1 nfet_01v8_lvt 9 1 1 cms ctail vcmfb}
    {M1d1 nfet_01v8_lvt 5 0.3 1 vss vss vss}
    {M1pa nfet_01v8_lvt 15 0.3 3 inp tail fp}
    {M1na nfet_01v8_lvt 15 0.3 3 inn tail fn}
    {M1nb nfet_01v8_lvt 15 0.3 3 inn tail fn}
    {M1pb nfet_01v8_lvt 15 0.3 3 inp tail fp}
    {M1d2 nfet_01v8_lvt 5 0.3 1 vss vss vss}
    {Mc2 nfet_01v8_lvt 9 1 1 vref ctail cref}
    {M8n nfet_01v8 36 0.26 6 o1n vss oan}
}
row n {
    {M6p nfet_01v8_lvt 20 0.5 4 vbnc xp o1p}
    {M7d1 nfet_01v8 9 1 1 vss vss vss}
    {M7pa nfet_01v8 9 1 1 vbnl vss xp}
    {M7na nfet_01v8 9 1 1 vbnl vss xn}
    {M7nb nfet_01v8 9 1 1 vbnl vss xn}
    {M7pb nfet_01v8 9 1 1 vbnl vss xp}
    {M7d2 nfet_01v8 9 1 1 vss vss vss}
    {M6n nfet_01v8_lvt 20 0.5 4 vbnc xn o1n}
}
row p {
    {M9p pfet_01v8 54 0.5 6 ib vdd oap}
    {M5p pfet_01v8_lvt 60 0.35 4 vbpc fp o1p}
    {M4p pfet_01v8_lvt 57 0.5 6 vcmfb vdd fp}
    {M3p pfet_01v8 18 0.5 2 ib vdd fp}
    {M3n pfet_01v8 18 0.5 2 ib vdd fn}
    {M4n pfet_01v8_lvt 57 0.5 6 vcmfb vdd fn}
    {M5n pfet_01v8_lvt 60 0.35 4 vbpc fn o1n}
    {M9n pfet_01v8 54 0.5 6 ib vdd oan}
}
row p {
    {Mpu1 pfet_01v8 0.42 0.15 1 pdb vdd ib}
    {Mpu2 pfet_01v8 0.42 0.15 1 pdb vdd vcmfb}
    {Mpu3 pfet_01v8 0.42 0.15 1 pdb vdd vbpc}
    {Minvp pfet_01v8 0.42 0.15 1 pd vdd pdb}
    {Mib pfet_01v8 1 0.5 1 ib vdd ib}
    {Mb1 pfet_01v8 2 0.5 1 ib vdd vbn}
    {Mb3 pfet_01v8 1 0.5 1 ib vdd vbnc}
    {Mc3 pfet_01v8_lvt 6 0.5 1 vcmfb vdd vcmfb}
    {Mc4 pfet_01v8_lvt 6 0.5 1 cref vdd cref}
    {Mb7 pfet_01v8 1 0.5 1 ib vdd vbnl}
    {Mb6 pfet_01v8_lvt 1 1.9 1 vbpc vdd vbpc}
    {Msw pfet_01v8 1 0.15 1 pd vdd rt}
}
row r {
    {Rzp res_high_po_2p85 2.85 4.78 zp o1p}
    {Rfp res_high_po_1p41 1.41 20.5 inp outn}
    {Rfn res_high_po_1p41 1.41 20.5 outp inn}
    {Rzn res_high_po_2p85 2.85 4.78 o1n zn}
}
row r {
    {Rr1 res_high_po_0p35 0.35 60 rt vref}
    {Rr2 res_high_po_0p35 0.35 106 vref vss}
}
row r {
    {Rsp res_high_po_0p69 0.69 103.15 outp cms}
    {Rsn res_high_po_0p69 0.69 103.15 cms outn}
}

# net spines at the sides; port nets first, nearest to the devices
set left_spines {vss inp outp oap ib pd fp o1p xp zp tail vbn vbnl vbnc ctail cms vref rt}
set right_spines {vdd inn outn oan fn o1n xn zn vbpc vcmfb cref pdb}

# geometry of one generated mos cell
proc mos_cell {model w l nf} {
    set cell [generated $model w [expr {double($w) / $nf}] l $l nf $nf guard 1 viagt 100 viagb 0 viagl 0 viagr 0]
    set ring [cellname property $cell FIXED_BBOX]
    return [list $cell [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

proc res_cell {model w l} {
    return [generated $model w $w l $l]
}

set ring_gap 1.6
set res_gap 3.0
set row_top 0
set layout_rows {}

# first pass: sizes of every row
set row 0
foreach entry $rows {
    lassign $entry kind devices
    set widths {}
    set height 0
    foreach device $devices {
        if {$kind eq "r"} {
            lassign $device name model w l
            lappend widths [expr {$l + 4.2}]
            set height [expr {max($height, $w + 0.6)}]
        } else {
            lassign $device name model w l nf
            lassign [mos_cell $model $w $l $nf] cell gw gh
            lappend widths [expr {2 * $gw + 0.2}]
            set height [expr {max($height, 2 * $gh + 0.4)}]
        }
    }
    lappend layout_rows [list $widths $height]
    incr row
}

# vertical plan: a channel below and above every row, sized by the nets that reach it
proc channel_nets {r side} {
    global rows
    lassign [lindex $rows $r] kind devices
    set nets {}
    foreach device $devices {
        if {$kind eq "r"} {
            lassign $device name model w l left right
            if {$side eq "n"} { lappend nets $left } else { lappend nets $right }
        } else {
            lassign $device name model w l nf gate even odd
            if {$side eq "n"} { lappend nets $even } else { lappend nets $gate $odd }
        }
    }
    return [lsort -unique $nets]
}

set cap_nets {oap zp oan zn inp outn inn outp cms vref vss}
set track_y [dict create]
set y 0.0
set row_y {}
set nrows [llength $rows]
for {set r 0} {$r < $nrows} {incr r} {
    set below [channel_nets $r s]
    set y [expr {$y + 1.0}]
    foreach net $below {
        dict set track_y $r s $net $y
        set y [expr {$y + $track_pitch}]
    }
    set height [lindex [lindex $layout_rows $r] 1]
    set y [expr {$y + 1.0 + $height}]
    lappend row_y $y
    set above [channel_nets $r n]
    if {$r == $nrows - 1} { set above [lsort -unique [concat $above $cap_nets]] }
    set y [expr {$y + 1.0}]
    foreach net $above {
        dict set track_y $r n $net $y
        set y [expr {$y + $track_pitch}]
    }
}
set cap_bottom [expr {$y + 2.0}]

# devices
proc mos {name model w l nf gate even odd x top kind} {
    lassign [mos_cell $model $w $l $nf] cell gw gh
    set y [expr {$top - $gh}]
    place $name $cell $x $y
    set wf [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    set gate_y [expr {$y - $wf / 2.0 - ($kind eq "p" ? 0.32 : 0.275)}]

    # gate: strap over the lower gate contacts, out to the left of the ring
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    set via_x [expr {$x - $gw - 0.6}]
    rect metal1 [expr {$via_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$last + 0.1}] [expr {$gate_y + 0.115}]
    via1 $via_x $gate_y
    stub $gate $via_x $gate_y s metal2
    set top_gate_y [expr {$y + $wf / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    rect metal1 [expr {$first - 0.3}] [expr {$top_gate_y - 0.115}] [expr {$last + 0.3}] [expr {$top_gate_y + 0.115}]

    # source and drain columns, even ones strapped in the upper half, odd ones in the lower half
    set even_y [expr {$nf > 1 ? $y + $wf / 4.0 : $y}]
    set odd_y [expr {$nf > 1 ? $y - $wf / 4.0 : $y}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} { via1 $cx $even_y } else { via1 $cx $odd_y }
    }
    if {$nf > 1} {
        set even_last [expr {$x + (($nf / 2) * 2 - $nf / 2.0) * $pitch}]
        set odd_last [expr {$x + ((($nf - 1) / 2) * 2 + 1 - $nf / 2.0) * $pitch}]
        rect metal2 [expr {$x - $nf / 2.0 * $pitch - 0.16}] [expr {$even_y - 0.13}] [expr {$even_last + 0.16}] [expr {$even_y + 0.13}]
        rect metal2 [expr {$x + (1 - $nf / 2.0) * $pitch - 0.16}] [expr {$odd_y - 0.13}] [expr {$odd_last + 0.16}] [expr {$odd_y + 0.13}]
    }
    stub $even [expr {$x - $nf / 2.0 * $pitch}] $even_y n metal2
    stub $odd [expr {$x + (1 - $nf / 2.0) * $pitch}] $odd_y s metal2
    return [list [expr {$y - $gh}] [expr {$y + $gh}]]
}

proc resistor {name model w l left right x y} {
    set cell [res_cell $model $w $l]
    place $name $cell $x $y 90
    set reach [expr {$l / 2.0 + 1.0}]
    foreach side {-1 1} net [list $left $right] {
        set px [expr {$x + $side * $reach}]
        via1 $px $y
        stub $net $px $y [expr {$side < 0 ? "n" : "s"}] metal2
    }
}

set rails {}
set x_min 0
set x_max 0
for {set row 0} {$row < $nrows} {incr row} {
    lassign [lindex $rows $row] kind devices
    lassign [lindex $layout_rows $row] widths height
    set gap [expr {$kind eq "r" ? $res_gap : $ring_gap}]
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    set x_min [expr {min($x_min, $x - 2.0)}]
    set x_max [expr {max($x_max, -$x + 2.0)}]
    set top [lindex $row_y $row]
    foreach device $devices width $widths {
        set centre [expr {$x + $width / 2.0}]
        if {$kind eq "r"} {
            lassign $device name model w l left right
            resistor $name $model $w $l $left $right $centre [expr {$top - $height / 2.0}]
        } else {
            lassign $device name model w l nf gate even odd
            mos $name $model $w $l $nf $gate $even $odd $centre $top $kind
        }
        set x [expr {$x + $width + $gap}]
    }
    if {$kind ne "r"} {
        # ring tops are aligned, so one rail ties every guard ring of the row
        lappend rails [list [expr {$kind eq "n" ? "vss" : "vdd"}] $top [expr {-$total / 2.0}] [expr {$total / 2.0}]]
        if {$kind eq "p"} {
            rect nwell [expr {-$total / 2.0 - 0.8}] [expr {$top - $height - 0.6}] [expr {$total / 2.0 + 0.8}] [expr {$top + 0.6}]
        }
    }
}

# capacitors: columns of two 23 um units, mirrored about the centre line; the n side is flipped
set unit 23.0
set cap_pitch 27.0
set cap_y0 [expr {$cap_bottom + $unit / 2.0 + 0.5}]
set cap_y1 [expr {$cap_y0 + $cap_pitch}]
set cap_stubs {}
proc cap {name flip x y top bottom size role} {
    global cap_stubs cap_pitch
    set h [expr {$size / 2.0}]
    set cell [generated cap_mim_m3_1 w $size l $size]
    set s [expr {$flip ? -1 : 1}]
    place $name $cell $x $y [expr {$flip ? "h" : "0"}]
    set top_x [expr {$x - $s * $h / 2.0}]
    set bottom_x [expr {$x + $s * ($h + 0.67)}]
    if {$role eq "lower"} {
        # plates of the unit above
        rect metal4 [expr {$top_x - 1.0}] [expr {$y + $h - 0.5}] [expr {$top_x + 1.0}] [expr {$y + $cap_pitch - $h + 0.5}]
        rect metal4 [expr {$bottom_x - 0.24}] [expr {$y + $h + 0.06}] [expr {$bottom_x + 0.24}] [expr {$y + $cap_pitch - $h - 0.06}]
    }
    if {$role ne "upper"} {
        lappend cap_stubs [list $top $top_x [expr {$y - $h + 0.5}] 1.0]
        lappend cap_stubs [list $bottom $bottom_x [expr {$y - $h - 0.06}] 0.48]
    }
}
cap Cr 0 0 [expr {$cap_bottom + 10.5}] vref vss 20 single
foreach {side s} {p -1 n 1} {
    if {$side eq "p"} {
        lassign {oap zp inp outn outp 0} net_c net_z net_in net_out net_o flip
    } else {
        lassign {oan zn inn outp outn 1} net_c net_z net_in net_out net_o flip
    }
    foreach {prefix column first second} {Cf 1 1 2 Cc 2 1 2 Cc 3 3 4} {
        if {$prefix eq "Cf"} { set top $net_in; set bottom $net_out } else { set top $net_c; set bottom $net_z }
        set x [expr {$s * $column * $cap_pitch}]
        cap $prefix$side$first $flip $x $cap_y0 $top $bottom $unit lower
        cap $prefix$side$second $flip $x $cap_y1 $top $bottom $unit upper
    }
    cap Cs${side} $flip [expr {$s * (3 * $cap_pitch + 20.0)}] [expr {$cap_bottom + 5.5}] $net_o cms 10 single
}
set x_min [expr {min($x_min, -3 * $cap_pitch - 28.0)}]
set x_max [expr {max($x_max, 3 * $cap_pitch + 28.0)}]

# spines
set spine_x [dict create]
foreach net $left_spines i [lsearch -all $left_spines *] {
    dict set spine_x $net [expr {$x_min - 1.0 - $i * $spine_pitch}]
}
foreach net $right_spines i [lsearch -all $right_spines *] {
    dict set spine_x $net [expr {$x_max + 1.0 + $i * $spine_pitch}]
}
set spine_span [dict create]
proc reach_spine {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] low high
        dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}

# stubs down or up to the tracks
set track_span [dict create]
proc reach_track {key x} {
    global track_span
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}
set half [expr {$stub_width / 2.0}]
foreach item $stubs {
    lassign $item r side net x y layer
    set ty [dict get $track_y $r $side $net]
    set end [expr {$side eq "n" ? $ty + 0.2 : $ty - 0.2}]
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $end
    via2 $x $ty
    reach_track [list $r $side $net] $x
}
set last_row [expr {$nrows - 1}]
foreach item $cap_stubs {
    lassign $item net x y width
    set ty [dict get $track_y $last_row n $net]
    rect metal4 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$ty - 0.2}]
    via3 $x $ty
    reach_track [list $last_row n $net] $x
}

# tracks, each from its stubs to its net's spine
dict for {key span} $track_span {
    lassign $key r side net
    lassign $span low high
    set ty [dict get $track_y $r $side $net]
    set sx [dict get $spine_x $net]
    rect metal3 [expr {min($low, $sx) - 0.3}] [expr {$ty - $track_width / 2.0}] [expr {max($high, $sx) + 0.3}] [expr {$ty + $track_width / 2.0}]
    via2 $sx $ty
    reach_spine $net $ty
}

# rails of the guard rings
foreach rail $rails {
    lassign $rail net y low high
    set sx [dict get $spine_x $net]
    rect metal1 [expr {min($low, $sx) - 0.2}] [expr {$y - 0.115}] [expr {max($high, $sx) + 0.2}] [expr {$y + 0.115}]
    via1 $sx $y
    reach_spine $net $y
}

dict for {net span} $spine_span {
    lassign $span low high
    set sx [dict get $spine_x $net]
    rect metal2 [expr {$sx - $spine_width / 2.0}] [expr {$low - 0.3}] [expr {$sx + $spine_width / 2.0}] [expr {$high + 0.3}]
}

# ports, labelled on their spines
foreach net {vdd vss inp inn outp outn oap oan ib pd} {
    set sx [dict get $spine_x $net]
    set high [lindex [dict get $spine_span $net] 1]
    rect metal2 [expr {$sx - $spine_width / 2.0}] [expr {$high - 0.1}] [expr {$sx + $spine_width / 2.0}] [expr {$high + 0.3}]
    label $net c metal2
    port make
}

end_cell preamp
quit -noprompt
