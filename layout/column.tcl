# DRAWING HELPERS
# Every coordinate is in um. Magic's internal grid is 5 nm, so every value is a multiple of 0.005.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mcon {x y} {
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}

# poly contact with its poly and li pads
proc polycont {x y} {
    rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    rect polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}

# vertical or horizontal wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# TRANSISTORS
# A kit transistor without gate contacts, placed by the lower left corner of its diffusion.
# Returns the x of its left terminal, gate and right terminal, and the y of its diffusion.
proc fet {name model w l x y} {
    set kind sky130_fd_pr__${model}
    set params [dict merge [sky130::${kind}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0]]
    if {$model eq "pfet_01v8"} {
        box [format %.3fum [expr {$x-0.18}]] [format %.3fum [expr {$y-0.31}]] \
            [format %.3fum [expr {$x-0.18}]] [format %.3fum [expr {$y-0.31}]]
    } else {
        box [format %.3fum $x] [format %.3fum [expr {$y-0.13}]] [format %.3fum $x] [format %.3fum [expr {$y-0.13}]]
    }
    magic::gencell sky130::$kind $name {*}$params
    return [list [expr {$x+0.145}] [expr {$x+0.29+$l/2.0}] [expr {$x+0.435+$l}] $y [expr {$y+$w}]]
}

# BITCELL
# Point-symmetric 6T cell, 7.91 x 3.2 um. The left half (PG1, PD1, PU1) takes its terminals down to
# the bottom channel and its gates up to the top one, the right half the other way round, so the
# storage nodes cross without a third layer. BL and BLB are mirror-image met2 lines at the edges.
set cell_width 7.91
set cell_height 3.2
set bl_x 0.25
set blb_x 7.66
set vss1_x 2.275
set vdd_x 3.955
set vss2_x 5.635

proc bitcell {} {
    global cell_width cell_height bl_x blb_x vss1_x vdd_x vss2_x
    load rw_bitcell
    select top cell
    erase

    # devices; access 0.55/0.18, pull-down 0.82/0.18, pull-up 0.42/0.30 as in the schematic
    lassign [fet pg1 nfet_01v8 0.55 0.18 0.60 0.95] pg1_l pg1_g pg1_r
    lassign [fet pd1 nfet_01v8 0.82 0.18 1.66 0.95] pd1_l pd1_g pd1_r
    lassign [fet pu1 pfet_01v8 0.42 0.30 2.94 0.95] pu1_l pu1_g pu1_r
    lassign [fet pu2 pfet_01v8 0.42 0.30 4.09 1.35] pu2_l pu2_g pu2_r
    lassign [fet pd2 nfet_01v8 0.82 0.18 5.49 0.95] pd2_l pd2_g pd2_r
    lassign [fet pg2 nfet_01v8 0.55 0.18 6.55 1.22] pg2_l pg2_g pg2_r
    rect nwell 2.76 0 5.15 $cell_height

    # bottom channel: q, and the left half's BL, VSS and VDD
    foreach x [list $pg1_r $pd1_l $pu1_l] {
        wire locali 0.17 $x 0.2 $x 0.95
        mcon $x 0.2
    }
    foreach {x gate_bottom l} [list $pu2_g 1.35 0.30 $pd2_g 0.95 0.18] {
        wire poly $l $x 0.58 $x $gate_bottom
        polycont $x 0.58
        wire locali 0.17 $x 0.2 $x 0.58
        mcon $x 0.2
    }
    wire metal1 0.23 $pg1_r 0.2 $pd2_g 0.2
    foreach {x to} [list $pg1_l $bl_x $pd1_r $vss1_x $pu1_r $vdd_x] {
        wire locali 0.17 $x 0.65 $x 0.95
        mcon $x 0.65
        wire metal1 0.29 $x 0.65 $to 0.65
        via1 $to 0.65
    }

    # top channel: qb, and the right half's BLB, VSS and VDD
    foreach x [list $pu2_r $pd2_r $pg2_l] {
        wire locali 0.17 $x 1.77 $x 2.52
        mcon $x 2.52
    }
    foreach {x gate_top l} [list $pd1_g 1.77 0.18 $pu1_g 1.37 0.30] {
        wire poly $l $x $gate_top $x 2.14
        polycont $x 2.14
        wire locali 0.17 $x 2.14 $x 2.52
        mcon $x 2.52
    }
    wire metal1 0.23 $pd1_g 2.52 $pg2_l 2.52
    foreach {x to} [list $pu2_l $vdd_x $pd2_l $vss2_x $pg2_r $blb_x] {
        wire locali 0.17 $x 1.77 $x 2.07
        mcon $x 2.07
        wire metal1 0.29 $x 2.07 $to 2.07
        via1 $to 2.07
    }

    # word line: poly across the top of the cell, strapped to met3 above PG1
    wire poly 0.18 $pg1_g 1.50 $pg1_g 2.95
    wire poly 0.18 $pg2_g 1.77 $pg2_g 2.95
    wire poly 0.2 $pg1_g 2.95 $pg2_g 2.95
    polycont $pg1_g 2.95
    mcon $pg1_g 2.95
    via1 $pg1_g 2.95
    via2 $pg1_g 2.95
    wire metal3 0.4 0 2.95 $cell_width 2.95

    # vertical lines through the column
    foreach x [list $bl_x $vss1_x $vdd_x $vss2_x $blb_x] {
        wire metal2 0.2 $x 0 $x $cell_height
    }
}

# TAP ROW
# P-well taps (VPW) across both halves and an n-well tap under the VDD line, 1.6 um high.
set tap_height 1.6

proc taprow {} {
    global cell_width tap_height bl_x blb_x vss1_x vdd_x vss2_x
    load rw_taps
    select top cell
    erase
    foreach {x1 x2} {0.60 2.42 5.49 7.31} {
        rect psubdiff $x1 0.5 $x2 1.1
        for {set x [expr {$x1+0.2}]} {$x < $x2-0.3} {set x [expr {$x+0.34}]} {
            rect psubdiffcont $x 0.715 [expr {$x+0.17}] 0.885
        }
        rect locali $x1 0.715 $x2 0.885
        foreach x [list [expr {$x1+0.4}] [expr {$x2-0.4}]] { mcon $x 0.8 }
    }
    wire metal1 0.29 0.6 0.8 7.31 0.8
    rect nwell 2.76 0 5.15 $tap_height
    rect nsubdiff 2.94 0.5 4.97 1.1
    for {set x 3.14} {$x < 4.7} {set x [expr {$x+0.34}]} {
        rect nsubdiffcont $x 0.715 [expr {$x+0.17}] 0.885
    }
    rect locali 2.94 0.715 4.97 0.885
    wire locali 0.17 $vdd_x 0.8 $vdd_x 1.35
    mcon $vdd_x 1.35
    via1 $vdd_x 1.35
    foreach x [list $bl_x $vss1_x $vdd_x $vss2_x $blb_x] {
        wire metal2 0.2 $x 0 $x $tap_height
    }
    via2 $vss1_x 0.8
    via2 $vss2_x 0.8
    wire metal3 0.33 $vss1_x 0.8 $vss2_x 0.8
}

# ARRAY
# Taps at both ends and between cells 7 and 8 keep every diffusion within 13 um of a tap.
# The deep n-well ring overlaps the deep n-well by 0.4 um outside and 1.03 um inside.
proc place {cell x y {name ""}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    if {$name ne ""} { identify $name }
}

proc cell_array {} {
    global cell_height tap_height vdd_x
    set rows {}
    set y 0
    place rw_taps 0 $y
    set y [expr {$y+$tap_height}]
    for {set row 0} {$row < 16} {incr row} {
        if {$row == 8} {
            place rw_taps 0 $y
            set y [expr {round(($y+$tap_height)*1000)/1000.0}]
        }
        place rw_bitcell 0 $y
        identify xcell$row
        lappend rows $y
        set y [expr {round(($y+$cell_height)*1000)/1000.0}]
    }
    place rw_taps 0 $y
    set top [expr {$y+$tap_height}]

    # deep n-well and its ring
    set inner [list 0.25 0.35 7.65 [expr {$top-0.35}]]
    lassign $inner x1 y1 x2 y2
    rect dnwell [expr {$x1-1.03}] [expr {$y1-1.03}] [expr {$x2+1.03}] [expr {$y2+1.03}]
    rect nwell [expr {$x1-1.43}] [expr {$y1-1.43}] $x1 [expr {$y2+1.43}]
    rect nwell $x2 [expr {$y1-1.43}] [expr {$x2+1.43}] [expr {$y2+1.43}]
    rect nwell [expr {$x1-1.43}] [expr {$y1-1.43}] [expr {$x2+1.43}] $y1
    rect nwell [expr {$x1-1.43}] $y2 [expr {$x2+1.43}] [expr {$y2+1.43}]

    # ring taps under the VDD line, bottom and top
    foreach yc [list [expr {$y1-0.715}] [expr {$y2+0.715}]] {
        rect nsubdiff [expr {$x1-1.2}] [expr {$yc-0.3}] [expr {$x2+1.2}] [expr {$yc+0.3}]
        for {set x [expr {$x1-1.0}]} {$x < $x2+1.0} {set x [expr {$x+0.34}]} {
            rect nsubdiffcont $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
        }
        rect locali [expr {$x1-1.2}] [expr {$yc-0.085}] [expr {$x2+1.2}] [expr {$yc+0.085}]
        foreach x [list [expr {$vdd_x-0.6}] [expr {$vdd_x+0.6}]] { mcon $x $yc }
        wire metal1 0.29 [expr {$vdd_x-0.6}] $yc [expr {$vdd_x+0.6}] $yc
        via1 $vdd_x $yc
    }
    wire metal2 0.2 $vdd_x [expr {$y1-0.715}] $vdd_x 0
    wire metal2 0.2 $vdd_x $top $vdd_x [expr {$y2+0.715}]
    return [list $rows $top [expr {$y1-1.43}] [expr {$y2+1.43}]]
}

# PERIPHERY
# Rows of transistors with routing channels between them. Each row turns its gates to one channel and
# its sources and drains to the other; li runs straight from every terminal to its net's met1 track,
# and met2 links join a net's tracks in different channels. Tracks and links are assigned below by hand.
set pitch 0.42

proc escape {channel net x y} {
    global escapes
    lappend escapes [list $channel $net $x $y]
}

# devices: {name model w l x left gate right}, or {tap ptap|ntap x net}
proc fetrow {devices gate_side gate_edge gate_channel sd_channel} {
    set sign [expr {$gate_side eq "up" ? 1 : -1}]
    foreach device $devices {
        if {[lindex $device 0] eq "tap"} {
            lassign $device - kind x net
            set y [expr {$gate_edge - $sign*0.35}]
            if {$kind eq "ptap"} {
                rect psubdiff $x [expr {$y-0.25}] [expr {$x+0.5}] [expr {$y+0.25}]
                rect psubdiffcont [expr {$x+0.165}] [expr {$y-0.085}] [expr {$x+0.335}] [expr {$y+0.085}]
            } else {
                rect nsubdiff $x [expr {$y-0.25}] [expr {$x+0.5}] [expr {$y+0.25}]
                rect nsubdiffcont [expr {$x+0.165}] [expr {$y-0.085}] [expr {$x+0.335}] [expr {$y+0.085}]
            }
            rect locali [expr {$x+0.165}] [expr {$y-0.165}] [expr {$x+0.335}] [expr {$y+0.165}]
            escape $sd_channel $net [expr {$x+0.25}] $y
            continue
        }
        lassign $device name model w l x left gate right
        if {$gate_side eq "up"} { set y [expr {$gate_edge-$w}] } else { set y $gate_edge }
        lassign [fet $name $model $w $l $x $y] xl xg xr
        set contact [expr {$gate_edge + $sign*0.4}]
        wire poly $l $xg $gate_edge $xg $contact
        polycont $xg $contact
        escape $gate_channel $gate $xg $contact
        set sd_edge [expr {$gate_side eq "up" ? $y : $y+$w}]
        escape $sd_channel $left $xl $sd_edge
        escape $sd_channel $right $xr $sd_edge
    }
}

# tiers: a list of lists of nets, nearest the upper row first
proc channel {name top tiers {margin_top 0.35} {margin_bottom 0.35}} {
    global pitch tier_y
    set y [expr {$top - $margin_top}]
    foreach tier $tiers {
        foreach net $tier { set tier_y($name,$net) $y }
        set y [expr {$y - $pitch}]
    }
    return [expr {$y + $pitch - $margin_bottom}]
}

# links: {net x channels ?top?}; a link with a top runs on up to it
# stretches: {channel net x1 x2}, tracks drawn longer than their contacts need
proc route {links stretches} {
    global escapes tier_y
    array set span {}
    foreach stretch $stretches {
        lassign $stretch channel net x1 x2
        lappend span($channel,$net) $x1 $x2
    }
    foreach item $escapes {
        lassign $item channel net x y
        if {![info exists tier_y($channel,$net)]} { error "no track for $net in $channel" }
        set ty $tier_y($channel,$net)
        wire locali 0.17 $x $y $x $ty
        # escapes of one net that meet from both sides of a channel share a contact
        set near 0
        if {[info exists span($channel,$net)]} {
            foreach other $span($channel,$net) {
                if {abs($other-$x) < 0.36} {
                    set near 1
                    wire locali 0.17 $other $ty $x $ty
                }
            }
        }
        if {!$near} { mcon $x $ty }
        lappend span($channel,$net) $x
    }
    foreach link $links {
        lassign $link net x channels top
        set ys {}
        if {$top ne ""} { lappend ys $top }
        foreach channel $channels {
            if {![info exists tier_y($channel,$net)]} { error "no track for $net in $channel" }
            lappend ys $tier_y($channel,$net)
            lappend span($channel,$net) $x
            via1 $x $tier_y($channel,$net)
        }
        wire metal2 0.2 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
    foreach key [array names span] {
        set xs $span($key)
        set y $tier_y($key)
        wire metal1 0.23 [expr {[tcl::mathfunc::min {*}$xs]-0.03}] $y [expr {[tcl::mathfunc::max {*}$xs]+0.03}] $y
    }
}

proc periphery {} {
    global escapes tier_y bl_x blb_x vss1_x vdd_x vss2_x
    set escapes {}
    array unset tier_y

    # WRITE DRIVER
    # Each 1 um stack pulls its bitline through CLK, WE and the data; CLK sits on the bitline side.
    set y [channel c0 -1.08 {{vss} {bl s0 t0 db t1 s1 blb}} 0.3]
    set n1_top $y
    set n1_bottom [expr {$y-1.0}]
    fetrow {
        {xnclk0 nfet_01v8 1.0 0.15 0.50 bl clk s0}
        {xnwe0 nfet_01v8 1.0 0.15 1.53 s0 we t0}
        {xnd0 nfet_01v8 1.0 0.15 2.56 t0 db vss}
        {xndb nfet_01v8 0.42 0.15 3.59 vss d db}
        {xnd1 nfet_01v8 1.0 0.15 4.62 vss d t1}
        {xnwe1 nfet_01v8 1.0 0.15 5.65 t1 we s1}
        {xnclk1 nfet_01v8 1.0 0.15 6.68 s1 clk blb}
        {tap ptap 8.0 vss}
    } down $n1_bottom c1 c0

    # PRECHARGE AND EQUALISER
    set y [channel c1 $n1_bottom {{db} {d} {we} {clk} {pre_n}} 0.6 0.6]
    set p1_top $y
    fetrow {
        {xpbl pfet_01v8 0.42 0.15 0.50 vdd pre_n bl}
        {xpeq pfet_01v8 0.42 0.15 3.59 bl pre_n blb}
        {xpdb pfet_01v8 0.42 0.18 4.765 db d vdd}
        {xpblb pfet_01v8 0.42 0.15 6.68 blb pre_n vdd}
        {tap ntap -0.6 vdd}
    } up $p1_top c1 c2

    # STRONGARM LOAD AND RESET
    # Cross-coupled pfets between dummies, with the four reset pfets outside them.
    set y [channel c2 [expr {$p1_top-0.42}] {{bl blb} {db} {vdd} {mid_bl mid_blb} {out_bl out_blb}}]
    set p2_top $y
    set p2_bottom [expr {$y-2.0}]
    fetrow {
        {xrout_bl pfet_01v8 0.42 0.15 -0.30 out_bl sae vdd}
        {xrmid_bl pfet_01v8 0.42 0.15 0.73 mid_bl sae vdd}
        {xpdummy0 pfet_01v8 2.0 0.25 1.845 vdd vdd vdd}
        {xpload_bl pfet_01v8 2.0 0.25 2.975 vdd out_blb out_bl}
        {xpload_blb pfet_01v8 2.0 0.25 4.105 out_blb out_bl vdd}
        {xpdummy1 pfet_01v8 2.0 0.25 5.235 vdd vdd vdd}
        {xrmid_blb pfet_01v8 0.42 0.15 6.45 vdd sae mid_blb}
        {xrout_blb pfet_01v8 0.42 0.15 7.48 vdd sae out_blb}
    } down $p2_bottom c3 c2
    rect nwell -0.9 [expr {$p2_bottom-0.31}] 8.5 [expr {$p1_top+0.31}]

    # STRONGARM CROSS-COUPLED NFETS
    # Interdigitated B A B A with a dummy at each end.
    set y [channel c3 $p2_bottom {{sae} {vdd} {vss} {out_bl} {out_blb} {shield_c3}} 0.6 0.6]
    set n2_top $y
    set n2_bottom [expr {$y-2.0}]
    fetrow {
        {xndummy0 nfet_01v8 2.0 0.25 0.715 vss vss vss}
        {xnblb1 nfet_01v8 2.0 0.25 1.845 mid_blb out_bl out_blb}
        {xnbl1 nfet_01v8 2.0 0.25 2.975 out_bl out_blb mid_bl}
        {xnblb2 nfet_01v8 2.0 0.25 4.105 mid_blb out_bl out_blb}
        {xnbl2 nfet_01v8 2.0 0.25 5.235 out_bl out_blb mid_bl}
        {xndummy1 nfet_01v8 2.0 0.25 6.365 vss vss vss}
        {tap ptap -0.3 vss}
    } up $n2_top c3 c4

    # STRONGARM INPUT PAIR
    # Common centroid over two rows, A B above B A, A on BL.
    set y [channel c4 $n2_bottom {{vss} {out_bl} {out_blb} {shield_c4a} {mid_bl} {mid_blb} {shield_c4b} {tail}}]
    set n3_top $y
    set n3_bottom [expr {$y-1.5}]
    fetrow {
        {xinbl1 nfet_01v8 1.5 0.5 2.725 mid_bl bl tail}
        {xinblb1 nfet_01v8 1.5 0.5 4.105 tail blb mid_blb}
        {tap ptap -0.3 vss}
    } down $n3_bottom c5 c4
    set y [channel c5 $n3_bottom {{bl} {blb} {vss} {mid_bl} {mid_blb} {shield_c5} {tail}} 0.6 0.35]
    set n4_top $y
    set n4_bottom [expr {$y-1.5}]
    fetrow {
        {xinblb2 nfet_01v8 1.5 0.5 2.725 mid_blb blb tail}
        {xinbl2 nfet_01v8 1.5 0.5 4.105 tail bl mid_bl}
        {xtail nfet_01v8 1.0 0.15 6.40 tail sae vss}
        {tap ptap 7.6 vss}
    } down $n4_bottom c6 c5

    # OUTPUT BUFFERS, SR LATCH AND Q
    # Each pfet sits under the nfet that shares its gate, so a gate is one straight li line.
    set y [channel c6 $n4_bottom {{blb} {bl} {vss} {sae} {set latch q reset_mid reset} {set_n set_mid latch_b reset_n}} 0.6 0.35]
    set n5_top $y
    set n5_bottom [expr {$y-1.0}]
    fetrow {
        {xnbuf_bl nfet_01v8 0.65 0.15 -0.50 vss out_bl set}
        {xnset_n nfet_01v8 0.65 0.15 0.53 vss set set_n}
        {xnset nfet_01v8 1.0 0.15 1.56 latch set_n set_mid}
        {xnlatch nfet_01v8 1.0 0.15 2.59 set_mid latch_b vss}
        {xnq nfet_01v8 0.65 0.15 3.62 vss latch_b q}
        {xnlatch_b nfet_01v8 1.0 0.15 4.65 vss latch reset_mid}
        {xnreset nfet_01v8 1.0 0.15 5.68 reset_mid reset_n latch_b}
        {xnreset_n nfet_01v8 0.65 0.15 6.71 reset_n reset vss}
        {xnbuf_blb nfet_01v8 0.65 0.15 7.74 reset out_blb vss}
        {tap ptap 8.9 vss}
    } down $n5_bottom c7 c6
    set y [channel c7 $n5_bottom {{set latch_b} {out_bl latch reset} {set_n reset_n} {out_blb}} 0.6 0.6]
    set p3_top $y
    set p3_bottom [expr {$y-1.0}]
    fetrow {
        {xpbuf_bl pfet_01v8 0.84 0.18 -0.515 vdd out_bl set}
        {xpset_n pfet_01v8 0.84 0.18 0.515 vdd set set_n}
        {xpset pfet_01v8 0.84 0.18 1.545 latch set_n vdd}
        {xplatch pfet_01v8 0.84 0.18 2.575 vdd latch_b latch}
        {xpq pfet_01v8 1.0 0.18 3.605 vdd latch_b q}
        {xplatch_b pfet_01v8 0.84 0.18 4.635 latch_b latch vdd}
        {xpreset pfet_01v8 0.84 0.18 5.665 vdd reset_n latch_b}
        {xpreset_n pfet_01v8 0.84 0.18 6.695 reset_n reset vdd}
        {xpbuf_blb pfet_01v8 0.84 0.18 7.725 reset out_blb vdd}
        {tap ntap 8.9 vdd}
    } up $p3_top c7 c8
    set bottom [channel c8 [expr {$p3_top-1.0}] {{vdd} {set set_n latch latch_b reset} {q reset_n}}]
    rect nwell -0.9 [expr {$p3_bottom-0.31}] 9.6 [expr {$p3_top+0.31}]

    # LINKS AND TRACKS
    # BL and BLB tracks span the full width in both input-pair channels, so each line crosses the same
    # wires, and the supply tracks that cross one bitline line cross the other too. VSS shield tracks
    # keep each StrongARM node's neighbours the same on both sides; without them a mid node ran beside
    # the opposite output and the extracted amplifier read a systematic offset of about 20 mV.
    route [subst {
        {db 4.5 {c0 c1 c2}}
        {out_bl 1.2 {c2 c3 c4 c7}}
        {out_blb 6.71 {c2 c3 c4 c7}}
        {mid_bl 1.65 {c2 c4 c5}}
        {mid_blb 6.26 {c2 c4 c5}}
        {tail 3.3 {c4 c5}}
        {sae 4.6 {c3 c6}}
        {set -0.6 {c6 c7 c8}}
        {set_n 0.72 {c6 c7 c8}}
        {latch 1.7 {c6 c7 c8}}
        {q 3.3 {c6 c8}}
        {latch_b 6.2 {c6 c7 c8}}
        {reset_n 7.2 {c6 c7 c8}}
        {reset 8.2 {c6 c7 c8}}
        {bl $bl_x {c0 c2 c5 c6} 0}
        {blb $blb_x {c0 c2 c5 c6} 0}
        {vss $vss1_x {c0 c3 c4 c6} 0}
        {vss $vss2_x {c0 c3 c4 c5 c6} 0}
        {vdd $vdd_x {c2 c3 c8} 0}
        {shield_c3 $vss1_x {c3}} {shield_c3 $vss2_x {c3}}
        {shield_c4a $vss1_x {c4}} {shield_c4a $vss2_x {c4}}
        {shield_c4b $vss1_x {c4}} {shield_c4b $vss2_x {c4}}
        {shield_c5 $vss1_x {c5}} {shield_c5 $vss2_x {c5}}
    }] [subst {
        {c5 bl $bl_x $blb_x} {c5 blb $bl_x $blb_x} {c6 bl $bl_x $blb_x} {c6 blb $bl_x $blb_x}
        {c0 vss -0.1 8.0} {c4 vss -0.1 8.0} {c5 vss -0.1 8.0}
        {c3 shield_c3 0.9 7.0} {c4 shield_c4a 0.9 7.0} {c4 shield_c4b 0.9 7.0} {c5 shield_c5 0.9 7.0}
    }]

    # port labels on the tracks
    foreach {net channel x} {pre_n c1 2.0 clk c1 2.0 we c1 3.0 d c1 5.0 sae c3 3.0 q c8 3.8} {
        set y $tier_y($channel,$net)
        box [format %.3fum $x] [format %.3fum [expr {$y-0.05}]] [format %.3fum [expr {$x+0.1}]] [format %.3fum [expr {$y+0.05}]]
        label $net c metal1
    }
    return $bottom
}

# COLUMN
proc column {} {
    global vdd_x vss1_x
    bitcell
    taprow
    load column
    select top cell
    erase
    lassign [cell_array] rows top
    set row 0
    foreach y $rows {
        box 0um [format %.3fum [expr {$y+2.9}]] 0.3um [format %.3fum [expr {$y+3.0}]]
        label wl$row c metal3
        incr row
    }
    foreach {net x} [list vdd $vdd_x vss $vss1_x] {
        box [format %.3fum [expr {$x-0.05}]] 10um [format %.3fum [expr {$x+0.05}]] 10.1um
        label $net c metal2
    }
    box 1.0um 0.75um 1.1um 0.85um
    label vpw c metal1
    periphery
    select top cell
    expand
}

column
gds write build/layout/column.gds
quit -noprompt
