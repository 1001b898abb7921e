# DRAWING HELPERS
# Every coordinate is in um on Magic's 5 nm grid. Inside `mirrored`, shapes are drawn a second time
# flipped about the column's centre line.
set pitch 5.10
set mirror_x 0

proc rect {layer x1 y1 x2 y2} {
    global mirror_x pitch
    if {$mirror_x} {
        lassign [list [expr {$pitch-$x2}] [expr {$pitch-$x1}]] x1 x2
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# the body as written, then again flipped about the column's centre line
proc mirrored {body} {
    global mirror_x
    uplevel 1 $body
    set mirror_x 1
    set failed [catch {uplevel 1 $body} message]
    set mirror_x 0
    if {$failed} { error $message }
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
        [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# li to met1. The metal reaches 0.06 past the cut along the given axis and 0.03 across it.
proc mcon {x y {axis x}} {
    square viali $x $y 0.085
    if {$axis eq "x"} {
        rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
    }
}

# met1 to met2. Each metal reaches 0.03 past the via area along its own axis.
proc via {x y {axis1 y} {axis2 y}} {
    square via1 $x $y 0.13
    foreach layer {metal1 metal2} axis [list $axis1 $axis2] {
        if {$axis eq "x"} {
            rect $layer [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
        } else {
            rect $layer [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        }
    }
}

# li straight up to met2
proc stack {x y {axis1 x}} {
    mcon $x $y x
    via $x $y $axis1
}

# Poly contact. The pad reaches 0.08 past the cut along pad_axis and 0.05 across it, and the li
# reaches 0.08 past the cut along li_axis.
proc pcont {x y {pad_axis x} {li_axis x}} {
    square polycont $x $y 0.085
    if {$pad_axis eq "x"} {
        rect poly [expr {$x-0.165}] [expr {$y-0.135}] [expr {$x+0.165}] [expr {$y+0.135}]
    } else {
        rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    }
    if {$li_axis eq "x"} {
        rect locali [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    } else {
        rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    }
}

# DEVICES
# Transistors side by side on one strip of diffusion, gates running in y. Items from the left:
# c (contact), g L (gate of length L), s D (extra diffusion). Poly stops 0.13 past the strip.
# Returns the centre x of every contact and gate, in order.
proc devices {diff x y w items} {
    set contact [dict get {ndiff ndiffc pdiff pdiffc} $diff]
    set shapes {}
    set centres {}
    set at $x
    set last ""
    for {set i 0} {$i < [llength $items]} {incr i} {
        set kind [lindex $items $i]
        if {$kind eq "s"} {
            set at [expr {$at + [lindex $items [incr i]]}]
            continue
        }
        if {$kind eq "c"} {
            set at [expr {$at + ($last eq "g" ? 0.055 : ($last eq "" ? 0.04 : 0))}]
            lappend shapes [list $contact $at [expr {$y+0.06}] [expr {$at+0.17}] [expr {$y+$w-0.06}]]
            lappend shapes [list locali $at [expr {$y-0.02}] [expr {$at+0.17}] [expr {$y+$w+0.02}]]
            lappend centres [expr {$at+0.085}]
            set at [expr {$at+0.17}]
        } else {
            set length [lindex $items [incr i]]
            if {$last eq "c"} { set at [expr {$at+0.055}] }
            lappend shapes [list poly $at [expr {$y-0.13}] [expr {$at+$length}] [expr {$y+$w+0.13}]]
            lappend centres [expr {$at+$length/2.0}]
            set at [expr {$at+$length}]
        }
        set last $kind
    }
    if {$last eq "c"} { set at [expr {$at+0.04}] }
    rect $diff $x $y $at [expr {$y+$w}]
    foreach shape $shapes { rect {*}$shape }
    return $centres
}

# The same turned by 90 degrees: gates run in x and the items go down from the top edge y.
# Returns the centre y of every contact and gate.
proc stacked {diff x y w items} {
    set contact [dict get {ndiff ndiffc pdiff pdiffc} $diff]
    set shapes {}
    set centres {}
    set at $y
    set last ""
    for {set i 0} {$i < [llength $items]} {incr i} {
        set kind [lindex $items $i]
        if {$kind eq "s"} {
            set at [expr {$at - [lindex $items [incr i]]}]
            continue
        }
        if {$kind eq "c"} {
            set at [expr {$at - ($last eq "g" ? 0.055 : ($last eq "" ? 0.04 : 0))}]
            lappend shapes [list $contact [expr {$x+0.06}] [expr {$at-0.17}] [expr {$x+$w-0.06}] $at]
            lappend shapes [list locali [expr {$x-0.02}] [expr {$at-0.17}] [expr {$x+$w+0.02}] $at]
            lappend centres [expr {$at-0.085}]
            set at [expr {$at-0.17}]
        } else {
            set length [lindex $items [incr i]]
            if {$last eq "c"} { set at [expr {$at-0.055}] }
            lappend shapes [list poly [expr {$x-0.13}] [expr {$at-$length}] [expr {$x+$w+0.13}] $at]
            lappend centres [expr {$at-$length/2.0}]
            set at [expr {$at-$length}]
        }
        set last $kind
    }
    if {$last eq "c"} { set at [expr {$at-0.04}] }
    rect $diff $x $at [expr {$x+$w}] $y
    foreach shape $shapes { rect {*}$shape }
    return $centres
}

# substrate or well tap, contacted along its longer side
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {p psubdiff n nsubdiff} $kind]
    rect $diff $x1 $y1 $x2 $y2
    set xc [expr {($x1+$x2)/2.0}]
    set yc [expr {($y1+$y2)/2.0}]
    if {$x2-$x1 >= $y2-$y1} {
        rect ${diff}cont [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
        rect locali [expr {$x1+0.04}] [expr {$yc-0.085}] [expr {$x2-0.04}] [expr {$yc+0.085}]
    } else {
        rect ${diff}cont [expr {$xc-0.085}] [expr {$y1+0.12}] [expr {$xc+0.085}] [expr {$y2-0.12}]
        rect locali [expr {$xc-0.085}] [expr {$y1+0.04}] [expr {$xc+0.085}] [expr {$y2-0.04}]
    }
}

# full-width met1 line
proc rail {y {height 0.26}} {
    global pitch
    rect metal1 0 [expr {$y-$height/2.0}] $pitch [expr {$y+$height/2.0}]
}

proc place {cell orient x y {name ""}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orient child 0 0
    if {$name ne ""} { identify $name }
}

proc pin {name layer x y} {
    box [format %.3fum [expr {$x-0.05}]] [format %.3fum [expr {$y-0.05}]] [format %.3fum [expr {$x+0.05}]] [format %.3fum [expr {$y+0.05}]]
    label $name c $layer
}

# BITCELL
# Thin cell, 5.10 x 0.905 um. Gates are horizontal poly and diffusions vertical: the n-strips
# (PG and PD) at the cell's edges, the p-strips (PU) in the middle. The right half is the left
# turned by 180 degrees about the cell centre. Rows are mirrored in y so that the BL, BLB, VSS
# and VDD contacts on the row edges are shared, and columns are mirrored in x so that the word
# line's poly pads on the column edges merge with the neighbour's.
#
# Height, bottom to top along the n-strip: half a shared contact (0.085), licon to gate (0.055),
# PG (0.15), 0.075 of poly to the diffusion jog where PD widens, 0.25 of PD overhang (poly.7),
# PD (0.15), licon to gate and half a contact: 0.905. The jog sets the extra 0.03 over the
# plain contacted pitch, because the word line's end cap lies under the wide part.
# Width, from the left edge: word-line poly contact (pad to x 0.34, licon to diffusion 0.19),
# n-strip 0.60 (PD width), n-diffusion to n-well 0.34, n-well over p-diffusion 0.18, p-strip 0.42,
# poly contact to p-diffusion 0.235, the two inverter poly contacts 0.48 apart centre to centre
# (0.27 pads and poly spacing 0.21), and the mirror of all that: 5.10.
# Q and QB stay in li. Met1 carries the word line across the row and the contact pads on the row
# edges, met2 carries BL, VSS, VPW, VDD, VSS and BLB down the column. Met3 and above stay free.
set row_height 0.905

proc half_cell {} {
    global row_height
    set H $row_height
    set beyond [expr {$H+0.125}]

    # n-strip: PG part 0.42 wide below the jog, PD part 0.60 above; p-strip of PU1
    rect ndiff 0.45 -0.125 0.87 0.365
    rect ndiff 0.45 0.365 1.05 $beyond
    rect pdiff 1.57 0.25 1.99 $beyond

    # word-line poly with its pad on the cell edge
    rect poly 0 0.105 0.34 0.375
    rect poly 0.34 0.14 1.00 0.29
    square polycont 0.175 0.24 0.085

    # inverter poly: PD1 at L 0.15, PU1 at L 0.25, pad on the QB side
    rect poly 0.32 0.615 1.44 0.765
    rect poly 1.44 0.515 2.445 0.765
    rect poly 2.175 0.47 2.445 0.80
    square polycont 2.31 0.635 0.085

    # diffusion contacts: BL, Q and VSS on the n-strip, Q and VDD on the p-strip
    square ndiffc 0.66 0 0.085
    square ndiffc 0.74 0.45 0.085
    square ndiffc 0.75 $H 0.085
    square pdiffc 1.78 0.375 0.085
    square pdiffc 1.78 $H 0.085

    # li: word-line strap, Q from both drains to the PD2/PU2 gate, contact pads
    rect locali 0 0.155 0.34 0.535
    rect locali 0.575 0.365 1.865 0.535
    rect locali 1.695 0.21 1.865 0.54
    rect locali 1.695 0.185 2.955 0.355
    rect locali 0.575 -0.165 0.745 0.165
    rect locali 0.585 [expr {$H-0.085}] 0.915 [expr {$H+0.085}]
    rect locali 1.695 [expr {$H-0.165}] 1.865 [expr {$H+0.165}]

    # up to met1 and met2
    square viali 0.19 0.45 0.085
    square viali 0.66 0 0.085
    square viali 0.75 $H 0.085
    square viali 1.78 $H 0.085
    rect metal1 0.39 -0.13 0.805 0.13
    via 0.55 0 x y
    rect metal1 0.605 [expr {$H-0.13}] 1.11 [expr {$H+0.13}]
    via 0.95 $H x y
    rect metal1 1.635 [expr {$H-0.13}] 2.71 [expr {$H+0.13}]
    via 2.55 $H x y
}

# met2 lines: BL, VSS, VPW, VDD, VSS, BLB
set lines {0.55 0.95 1.60 2.55 4.15 4.55}

proc vertical_lines {y1 y2} {
    global lines
    foreach x $lines {
        rect metal2 [expr {$x-0.07}] $y1 [expr {$x+0.07}] $y2
    }
}

proc bitcell {} {
    global pitch row_height
    load rw_half
    select top cell
    erase
    half_cell
    load rw_bitcell
    select top cell
    erase
    place rw_half 0 0 0
    place rw_half 180 $pitch $row_height
    rect nwell 1.39 0 3.71 $row_height
    rect metal1 0 0.335 $pitch 0.57
    vertical_lines 0 $row_height

}

# TAP ROW
# Drawn under row 0 and mirrored over row 15. VPW taps in both p-well halves on a met1 line
# that a met2 line (x 1.60) joins to the other row, and an n-tap in the pull-up well tied in li
# to row 0's VDD contact. The taps sit 0.27 below the strips' ends (diffusion spacing), and the
# row ends 0.13 below them (p-tap to n-well), where the ring begins.
set tap_height 0.855

proc tap_row {} {
    global pitch tap_height
    load rw_taps
    select top cell
    erase
    foreach {x1 x2} [list 0.24 1.26 [expr {$pitch-1.26}] [expr {$pitch-0.24}]] {
        rect psubdiff $x1 -0.725 $x2 -0.395
        for {set x [expr {$x1+0.12}]} {$x+0.29 <= $x2} {set x [expr {$x+0.34}]} {
            rect psubdiffcont $x -0.645 [expr {$x+0.17}] -0.475
        }
        rect locali $x1 -0.645 $x2 -0.475
        foreach x [list [expr {$x1+0.3}] [expr {$x2-0.3}]] { square viali $x -0.56 0.085 }
    }
    rect nsubdiff 1.57 -0.725 2.65 -0.395
    for {set x 1.69} {$x+0.29 <= 2.65} {set x [expr {$x+0.34}]} {
        rect nsubdiffcont $x -0.645 [expr {$x+0.17}] -0.475
    }
    rect locali 1.57 -0.645 3.405 -0.475
    rect locali 3.235 -0.475 3.405 -0.165
    rect nwell 1.39 -$tap_height 3.71 0
    rect metal1 0 -0.69 $pitch -0.43
    via 1.60 -0.56 x y
    vertical_lines -$tap_height 0
}

# CELL ARRAY OF ONE COLUMN
# Sixteen rows between two tap rows, the deep n-well across the full pitch and the n-well ring
# along the bottom and top, so that abutted columns merge both. The ring overlaps the deep
# n-well by 0.4 outside and 1.03 inside (nwell.5a). The n-strips are 7.3 um at most from a tap.
set ring 1.43

proc column_cells {{name column_cells} {cell rw_bitcell}} {
    global pitch row_height tap_height ring
    load $name
    select top cell
    erase
    place rw_taps 0 0 0
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2} {
            place $cell v 0 [expr {($row+1)*$row_height}] xcell$row
        } else {
            place $cell 0 0 [expr {$row*$row_height}] xcell$row
        }
    }
    set top [expr {16*$row_height}]
    place rw_taps v 0 $top
    set bottom [expr {-$tap_height}]
    set top [expr {$top+$tap_height}]
    rect nwell 0 [expr {$bottom-$ring}] $pitch $bottom
    rect nwell 0 $top $pitch [expr {$top+$ring}]
    rect dnwell 0 [expr {$bottom-1.03}] $pitch [expr {$top+1.03}]
    vertical_lines [expr {$bottom-$ring}] $bottom
}

# PERIPHERY
# Precharge and write driver, StrongARM with its buffers, latch and output, fitted to the pitch
# under the cell array. Its top edge meets the array's ring, and its first n-well merges with it.
proc periphery {} {
    global pitch

    # PRECHARGE AND EQUALISER
    # The n-well touches y = 0 over the full width, so it merges with the array's ring. The
    # equaliser's bitline contacts are spread to 0.52 um, over those of the write stacks, and
    # the three PRE_N gates meet on a poly strip above the diffusion.
    rect nwell 0 -1.0 $pitch 0
    devices pdiff 1.735 -0.785 0.42 {c g 0.15 c s 0.045 g 0.15 s 0.045 c g 0.15 c}
    rect poly 1.415 -0.29 3.10 -0.14
    pcont 1.415 -0.215
    mcon 1.415 -0.215
    # PRE_N and supply rails, VDD from the array
    rail -0.215 0.23
    rail -0.63 0.23
    foreach x {1.86 3.24} { mcon $x -0.63 }
    rect metal2 2.48 -0.63 2.62 0
    via 2.55 -0.63 x
    mirrored {
        # well tap
        tap n 0.25 -0.745 0.95 -0.365
        rect locali 0.515 -0.72 0.685 -0.47
        mcon 0.60 -0.63
        # bitline node, in li down to the write stack
        rect locali 2.205 -2.40 2.375 -0.345
    }

    # WRITE PULL-DOWNS
    # Two stacks mirrored about the centre, CLK next to the bitline. The data gates are contacted
    # above the stacks, which sets the 0.6 um gap to the precharge row (poly contact to p- and
    # n-diffusion 0.235 and 0.19). CLK and WE are contacted below, on their rails.
    mirrored {
        devices ndiff 1.015 -2.38 1.0 {c g 0.15 s 0.21 g 0.15 s 0.21 g 0.15 c}
        # data gate to its met2 line at the edge
        pcont 1.295 -1.105 y x
        mcon 1.295 -1.105
        wire metal1 0.23 0.20 -1.105 1.295 -1.105
        via 0.20 -1.105
        # WE gate
        rect poly 1.64 -3.025 1.79 -2.51
        pcont 1.715 -3.025
        mcon 1.715 -3.025
        # bitline to its met2 line
        mcon 2.29 -1.60
        wire metal1 0.23 0.55 -1.60 2.29 -1.60
        via 0.55 -1.60 x
        # substrate tap and ground
        tap p 0.295 -2.38 0.745 -1.38
        mcon 0.52 -2.0
        mcon 1.14 -2.0
        wire metal1 0.23 0.52 -2.0 1.14 -2.0
        via 0.95 -2.0 x
    }
    # CLK gates, joined below the stacks
    rect poly 2.0 -2.605 3.10 -2.455
    pcont 2.55 -2.655
    mcon 2.55 -2.655
    # CLK and WE rails
    rail -2.655 0.23
    rail -3.025 0.23

    # TAIL
    # Turned by 90 degrees, so that the tail node faces the input pair's centre contacts.
    # SAE and ground rails
    rail -3.41
    rail -3.81
    stacked ndiff 2.05 -3.685 1.0 {c g 0.15 c}
    mcon 2.55 -3.81
    via 2.55 -3.41 x
    mirrored {
        # SAE gate, up to its rail
        rect poly 1.61 -4.10 1.92 -3.95
        pcont 1.775 -4.025 x y
        rect locali 1.69 -4.19 1.86 -3.325
        mcon 1.775 -3.41
        via 0.95 -3.81 x
    }
    # tail node
    rect locali 2.465 -8.405 2.635 -4.24

    # INPUT PAIR
    # Common centroid over two rows, A (BL) B (BLB) above B A, all four on the middle tail
    # contact. The rows are 0.75 um apart so that the upper gate contacts keep 0.21 um of poly
    # spacing to the lower gates.
    devices ndiff 1.645 -6.135 1.5 {c g 0.5 c g 0.5 c}
    devices ndiff 1.645 -8.385 1.5 {c g 0.5 c g 0.5 c}
    mirrored {
        # upper gate to its bitline
        rect poly 1.91 -6.545 2.41 -6.265
        pcont 2.16 -6.41 x y
        mcon 2.16 -6.41
        wire metal1 0.26 0.55 -6.41 2.16 -6.41
        via 0.55 -6.41 x
        # upper mid node to its met2 line
        mcon 1.77 -5.385
        wire metal1 0.23 1.35 -5.385 1.77 -5.385
        via 1.35 -5.385 x
        # lower gate extension
        rect poly 1.91 -8.795 2.41 -8.515
    }
    # The lower row's mid nodes cross on two tracks between VSS shields, so that each track has
    # one shield and the other mid node beside it.
    foreach y {-7.06 -8.26} {
        rail $y
        via 0.95 $y x
        via 4.15 $y x
    }
    mcon 3.33 -7.86
    wire metal1 0.26 1.35 -7.86 3.33 -7.86
    via 1.35 -7.86 x
    mcon 1.77 -7.46
    wire metal1 0.26 1.77 -7.46 3.75 -7.46
    via 3.75 -7.46 x
    # Lower gates, BL on the contact level and BLB one track down. Both lines run from BL to BLB,
    # so that each bitline crosses the other's line.
    pcont 2.94 -8.66 x y
    mcon 2.94 -8.66
    pcont 2.16 -8.66 x y
    rect locali 2.075 -9.145 2.245 -8.575
    mcon 2.16 -9.06
    wire metal1 0.26 0.55 -8.66 4.55 -8.66
    wire metal1 0.26 0.55 -9.06 4.55 -9.06
    via 0.55 -8.66 x
    via 4.55 -9.06 x
    # bitlines from the array, equal in length
    mirrored {
        rect metal2 0.48 -9.22 0.62 0
    }

    # CROSS-COUPLED NFETS
    # One row of six, dummy A B B A dummy, drawn along y because its six islands need 6.03 um
    # across x. A (BL side) and B (BLB side) are mirrored about the row's centre, so their
    # centroids coincide, and each sits on its own island, so all four see the same diffusion.
    # B gates are contacted on the left, A gates on the right.
    foreach top {-9.275 -10.325 -11.375 -12.425 -13.475 -14.525} {
        stacked ndiff 1.55 $top 2.0 {c g 0.25 c}
    }
    # B gates (OUT_BL)
    foreach y {-11.765 -12.815} {
        pcont 1.275 $y x y
        mcon 1.275 $y
        wire metal1 0.23 1.275 $y 2.16 $y
        via 2.16 $y x
    }
    # A gates (OUT_BLB)
    foreach y {-10.715 -13.865} {
        pcont 3.825 $y x y
        mcon 3.825 $y
        wire metal1 0.23 2.94 $y 3.825 $y
        via 2.94 $y x
    }
    # sources and drains, the mid nodes facing each other across the gaps
    foreach y {-10.98 -13.60} {
        rect locali 1.265 [expr {$y-0.085}] 1.53 [expr {$y+0.085}]
        stack 1.35 $y
    }
    foreach y {-11.50 -13.08} {
        rect locali 3.57 [expr {$y-0.085}] 3.835 [expr {$y+0.085}]
        stack 3.75 $y
    }
    foreach y {-10.45 -14.13} { stack 2.16 $y }
    foreach y {-12.03 -12.55} { stack 2.94 $y }
    mirrored {
        # Substrate taps beside the row, their inner edge set by poly contact to p-tap (0.235).
        # The dummies tie to them in li.
        tap p 0.50 -15.305 0.95 -9.275
        foreach {top gate} {-9.315 -9.665 -14.565 -14.915} {
            pcont 1.275 $gate x y
            rect locali 0.69 [expr {$top-0.70}] 1.53 $top
            stack 0.95 $gate
        }
    }
    # mid and output lines
    mirrored {
        rect metal2 1.28 -18.935 1.42 -5.385
        rect metal2 2.09 -19.865 2.23 -10.29
    }

    # LOAD PFETS
    # Side by side between dummies, mirrored about their shared source. The cross-coupled gates
    # are contacted above (BLB side) and below (BL side). The n-well starts 0.34 um below the
    # nfet row (n-diffusion to n-well).
    rect nwell 0 -21.205 $pitch -15.645
    devices pdiff 1.895 -17.9 2.0 {c g 0.25 c g 0.25 c}
    rect poly 2.16 -15.77 2.41 -15.58
    pcont 2.285 -15.58
    mcon 2.285 -15.58
    wire metal1 0.23 2.285 -15.58 2.94 -15.58
    via 2.94 -15.58 x
    rect poly 2.69 -18.22 2.94 -18.03
    pcont 2.815 -18.22
    mcon 2.815 -18.22
    wire metal1 0.23 2.16 -18.22 2.815 -18.22
    via 2.16 -18.22 x
    rail -17.2
    mcon 2.55 -17.2
    mirrored {
        # dummy, gate tied to its diffusion in li
        devices pdiff 0.845 -17.9 2.0 {c g 0.25 c}
        rect poly 1.11 -15.77 1.36 -15.58
        pcont 1.235 -15.58
        rect locali 0.885 -15.92 1.585 -15.495
        foreach x {0.97 1.50} { mcon $x -17.2 }
        # drain to its met2 line
        mcon 2.02 -16.2
        wire metal1 0.23 2.02 -16.2 2.16 -16.2
        via 2.16 -16.2 x
        # well tap
        tap n 0.19 -17.9 0.57 -15.9
        mcon 0.38 -17.2
        via 1.75 -17.2 x
    }

    # STRONGARM RESET
    # Mid node and output share each supply contact, and the four SAE gates meet on one poly strip.
    mirrored {
        devices pdiff 1.225 -19.145 0.42 {c g 0.15 c g 0.15 c}
        foreach x {1.35 1.78 2.21} { mcon $x -18.935 y }
        via 1.35 -18.935
        via 1.75 -18.935
        via 2.21 -18.935
    }
    rect poly 1.49 -19.37 3.61 -19.22
    pcont 2.55 -19.465
    stack 2.55 -19.465
    # SAE from the rail above the tail
    rect metal2 2.48 -19.465 2.62 -3.41

    # OUTPUT BUFFERS
    # On each side the buffer off its StrongARM output drives the inverter that gives the latch
    # its active-low input. Pfets sit above nfets on shared gates, the drains joined in li.
    rail -20.32
    rail -21.87
    mirrored {
        devices pdiff 0.30 -21.025 0.84 {c g 0.18 c g 0.18 c}
        devices ndiff 0.315 -22.195 0.65 {c g 0.15 s 0.015 c s 0.015 g 0.15 c}
        foreach x {0.58 1.04} { rect poly $x -21.545 [expr {$x+0.15}] -21.025 }
        rect locali 0.34 -21.525 0.525 -21.045
        rect locali 1.245 -21.525 1.43 -21.045
        mcon 0.885 -20.32
        mcon 0.885 -21.87
        via 0.95 -21.87 x
        # StrongARM output in from above
        rect poly 0.565 -20.055 0.745 -19.865
        pcont 0.655 -19.865
        mcon 0.655 -19.865
        wire metal1 0.26 0.655 -19.865 2.16 -19.865
        via 2.16 -19.865 x
        # buffer output to the second gate, below the nfets
        rect poly 1.04 -22.47 1.19 -22.325
        pcont 1.115 -22.47
        rect locali 0.355 -22.555 0.525 -22.175
        rect locali 0.355 -22.555 1.28 -22.385
        # latch input down to the NAND gate
        mcon 1.345 -20.92
        via 1.345 -20.92 x
        rect metal2 1.275 -22.95 1.415 -20.92
        via 1.345 -22.95 x
        wire metal1 0.26 1.345 -22.95 1.80 -22.95
        rect poly 1.785 -23.095 1.935 -22.95
        pcont 1.80 -22.95
        mcon 1.80 -22.95
    }

    # OUTPUT INVERTER AND DATA INVERTER
    # The two share their supply contacts. The data gate sits 0.06 um further out, so that its
    # end clears the wider diffusion of the output inverter (poly to diffusion 0.075).
    devices pdiff 1.965 -21.025 1.0 {c g 0.18 c}
    devices pdiff 2.425 -21.025 0.42 {c s 0.06 g 0.18 c}
    devices ndiff 1.98 -22.195 0.65 {c g 0.15 c}
    devices ndiff 2.41 -21.965 0.42 {c s 0.09 g 0.15 c}
    rect poly 2.765 -21.545 2.915 -21.025
    mcon 2.55 -20.32
    mcon 2.55 -21.87
    rect locali 2.005 -21.525 2.19 -21.045
    rect locali 2.97 -21.525 3.155 -21.045
    # Q down to the bottom edge, the inverted data up the left edge
    mcon 2.09 -20.87
    via 2.09 -20.87
    mcon 3.06 -21.32
    wire metal1 0.26 0.20 -21.32 3.06 -21.32
    via 0.20 -21.32
    # D in from the right edge
    rect poly 2.765 -22.47 2.915 -22.095
    pcont 2.84 -22.47
    mcon 2.84 -22.47
    wire metal1 0.23 2.84 -22.47 4.90 -22.47
    via 4.90 -22.47

    # SR LATCH
    # NAND pair sharing its ground contact. LATCH_B runs on one poly line from the output
    # inverter down through both NANDs and is contacted below the pfets.
    rect poly 2.245 -23.225 2.395 -21.025
    rail -23.72
    # nfets spread to the pfets' gate pitch of 0.46 um
    devices ndiff 1.505 -24.225 1.0 \
        {c s 0.015 g 0.15 s 0.31 g 0.15 s 0.015 c s 0.015 g 0.15 s 0.31 g 0.15 s 0.015 c}
    rect nwell 0 -25.84 $pitch -24.565
    rail -25.24
    devices pdiff 1.505 -25.66 0.84 {c g 0.18 c g 0.18 c g 0.18 c g 0.18 c}
    foreach x {1.785 2.245 2.705 3.165} { rect poly $x -24.82 [expr {$x+0.15}] -24.225 }
    mcon 2.55 -23.72
    foreach x {1.63 2.55 3.47} { mcon $x -25.24 }
    # LATCH: left nfet drain, middle pfet drain and the right NAND's gate
    rect locali 1.545 -24.585 1.715 -24.245
    rect locali 2.005 -24.8 2.175 -24.415
    rect locali 1.545 -24.585 2.945 -24.415
    rect poly 2.69 -24.69 2.87 -24.5
    pcont 2.78 -24.5 y x
    # LATCH_B: right nfet drain round the pfets' end to the gate contact below them
    rect locali 3.385 -24.585 3.895 -24.245
    rect locali 3.725 -26.065 3.895 -24.245
    rect locali 2.925 -26.065 3.095 -25.68
    rect locali 2.155 -26.065 3.895 -25.895
    rect poly 2.23 -25.98 2.41 -25.79
    pcont 2.32 -25.98 y x
    # The taps beside the NANDs are short in y, because taller ones bring Magic's implants of both
    # types within 0.38 um of each other round the NANDs' corners.
    mirrored {
        tap p 0.45 -23.92 1.0 -23.27
        mcon 0.725 -23.72
        via 0.95 -23.72 x
        tap n 0.45 -25.66 1.0 -25.02
        mcon 0.725 -25.24
        via 1.75 -25.24 x
    }

    # VERTICAL LINES
    # ground and supply
    mirrored {
        rect metal2 0.88 -23.72 1.02 0
        rect metal2 1.68 -25.24 1.82 -0.63
        via 1.75 -0.63 x
        via 1.75 -20.32 x
    }
    # inverted data, D and Q
    rect metal2 0.13 -21.32 0.27 -1.105
    rect metal2 4.83 -26.165 4.97 -1.105
    rect metal2 2.02 -26.165 2.16 -20.87
}

# port labels of the periphery placed at (x, y), mirrored when flipped is set
proc periphery_labels {x y {suffix ""} {flipped 0}} {
    global pitch
    set side [expr {$flipped ? -1 : 1}]
    foreach {name height} {pre_n -0.215 vdd -0.63 clk -2.655 we -3.025 sae -3.41 vss -3.81} {
        if {$suffix eq ""} { pin $name metal1 [expr {$x+$side*0.30}] [expr {$y+$height}] }
    }
    pin d$suffix metal2 [expr {$x+$side*4.90}] [expr {$y-26.07}]
    pin q$suffix metal2 [expr {$x+$side*2.09}] [expr {$y-26.07}]
}

# COLUMN UNIT
# The cells with their periphery below the ring, at the pitch. The array places sixteen of these.
proc column_unit {} {
    global tap_height ring
    bitcell
    tap_row
    column_cells
    load column_periphery
    select top cell
    erase
    periphery
    load column_unit
    select top cell
    erase
    place column_cells 0 0 0
    place column_periphery 0 0 [expr {-$tap_height-$ring}]
}

# PORT LABELS
# Signoff keeps only the top cell's labels, so the column and the array each place their own.
proc word_line_labels {x} {
    global row_height
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2} {
            set y [expr {($row+1)*$row_height-0.4525}]
        } else {
            set y [expr {$row*$row_height+0.4525}]
        }
        pin wl$row metal1 $x $y
    }
}

# SIDE RINGS
# A row of column units from left to right closes its deep n-well with side rings whose inner
# edge stays 0.34 from the outer n-strips. Inside the array the neighbour's cells take that place.
proc side_rings {left right} {
    global row_height tap_height ring
    set bottom [expr {-$tap_height-$ring}]
    set top [expr {16*$row_height+$tap_height+$ring}]
    rect nwell [expr {$left-1.32}] $bottom [expr {$left+0.11}] $top
    rect nwell [expr {$right-0.11}] $bottom [expr {$right+1.32}] $top
    rect dnwell [expr {$left-0.92}] [expr {$bottom+0.4}] [expr {$right+0.92}] [expr {$top-0.4}]
}

# COLUMN
proc column {} {
    global pitch tap_height ring
    column_unit
    load column
    select top cell
    erase
    place column_unit 0 0 0
    side_rings 0 $pitch
    word_line_labels 2.55
    pin vpw metal1 2.55 -0.56
    periphery_labels 0 [expr {-$tap_height-$ring}]
    select top cell
    expand
}

# The array's script sources this one for its procs alone.
if {![info exists array_only]} {
    column
    gds write build/layout/column.gds
    quit -noprompt
}
