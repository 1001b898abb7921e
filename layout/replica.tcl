# The replica column is drawn in its own frame as a column unit whose x = 0 edge faces column 0, and
# the array places it mirrored in x. Its word lines must not join column 0's, so the unit reaches
# 0.21 past that edge, the poly spacing between its word-line pads and column 0's.
set spacer 0.21

# REPLICA CELL
# The bitcell with QB strapped in li to PU2's VDD contact, across PU2's gate, so that Q holds 0.
# PG2 keeps its contact on the BLB line, which the periphery ties to VDD.
proc replica_bitcell {} {
    load rw_replica
    select top cell
    erase
    place rw_bitcell 0 0 0
    rect locali 3.235 0.165 3.405 0.365
}

# REPLICA CELLS
# Rows 0 and 1 take the dummy word line, which leaves on met1 over the outer side ring. The word
# lines of the other rows drop to the VSS line at x 4.15, their via turned across the line to keep
# met2 spacing to the VSS vias on the row edges. The vias sit 0.0025 off the word line's centre,
# on the 5 nm grid, because Magic draws no cut in a via area snapped below 0.26.
proc replica_cells {} {
    global pitch row_height
    column_cells replica_cells rw_replica
    for {set row 2} {$row < 16} {incr row} {
        if {$row % 2} {
            set y [expr {($row+1)*$row_height-0.45}]
        } else {
            set y [expr {$row*$row_height+0.45}]
        }
        via 4.15 $y x x
    }
    # dummy word line, 0.29 clear of the row edge's BLB pad
    rect metal1 5.0 0.335 [expr {$pitch+1.32}] [expr {2*$row_height-0.335}]
}

# full-width met1 line, across the spacer to column 0's
proc replica_rail {y {height 0.26}} {
    global pitch spacer
    rect metal1 -$spacer [expr {$y-$height/2.0}] $pitch [expr {$y+$height/2.0}]
}

# REPLICA PERIPHERY
# The load that a real bitline sees, and the detector. PRE_N, VDD and VSS continue column 0's rails,
# the VSS rail at the same height so that it joins column 0's own.
proc replica_periphery {} {
    global pitch spacer
    load replica_periphery
    select top cell
    erase

    # PRECHARGE AND EQUALISER
    # Both pull RBL to VDD, in one strip with the same gates and contacts as a column's. The n-well
    # merges with the array's ring and column 0's, and stops 0.34 above the nfets (n-diffusion to
    # n-well).
    rect nwell -$spacer -1.40 $pitch 0
    replica_rail -0.215 0.23
    replica_rail -0.63 0.23
    tap n 0.25 -0.745 0.95 -0.365
    rect locali 0.515 -0.72 0.685 -0.47
    mcon 0.60 -0.63
    devices pdiff 1.735 -0.785 0.42 {c g 0.15 c g 0.15 c}
    rect poly 1.415 -0.29 2.58 -0.14
    pcont 1.415 -0.215
    mcon 1.415 -0.215
    foreach x {1.86 2.72} { mcon $x -0.63 }
    # VDD line down to the input fingers, and BLB of the cells onto VDD
    rect metal2 2.48 -3.30 2.62 0
    via 2.55 -0.63 x
    rect metal2 4.48 -0.63 4.62 0
    via 4.55 -0.63 x
    # RBL node, in li down to the detector and the input gates, and across to its met2 line
    rect locali 2.205 -2.855 2.375 -0.345
    mcon 2.29 -1.60
    wire metal1 0.23 0.55 -1.60 2.29 -1.60
    via 0.55 -1.60 x
    rect metal2 0.48 -2.40 0.62 0

    # WRITE PULL-DOWN
    # Held off, its gate tied to its source below the strip
    devices ndiff 0.425 -2.74 1.0 {c g 0.15 c}
    stack 0.55 -2.24
    rect poly 0.69 -3.10 0.84 -2.80
    pcont 0.765 -3.10
    rect locali 0.895 -3.80 1.065 -2.74

    # DETECTOR
    # Pfet over nfet on one gate, contacted below the nfet, output out to the array's edge
    # The pfet is drawn at L 0.18, because it sits off across the full supply between reads.
    devices pdiff 3.30 -1.205 0.84 {c g 0.18 c}
    devices ndiff 3.30 -2.16 0.42 {c g 0.15 c}
    rect poly 3.565 -1.65 3.715 -1.30
    rect poly 3.565 -2.40 3.715 -2.25
    pcont 3.64 -2.50 y x
    rect locali 2.205 -2.585 3.725 -2.415
    mcon 3.425 -0.63
    rect locali 3.77 -1.73 3.97 -1.22
    mcon 3.885 -1.05
    rect metal1 3.71 -1.165 [expr {$pitch+1.32}] -0.935
    mcon 3.425 -1.95
    wire metal1 0.23 3.425 -1.95 4.15 -1.95
    via 4.15 -1.95 x

    # INPUT FINGERS
    # A column's input pair on RBL, drains on VDD and the shared tail floating
    devices ndiff 1.645 -4.55 1.5 {c g 0.5 c g 0.5 c}
    rect poly 1.91 -2.95 3.19 -2.77
    pcont 2.29 -2.69 x y
    foreach x {1.77 3.33} { mcon $x -3.30 }
    wire metal1 0.23 1.77 -3.30 3.33 -3.30
    via 2.55 -3.30 x

    # SUBSTRATE TAPS
    replica_rail -3.81
    tap p 0.30 -3.97 1.30 -3.65
    foreach x {0.55 1.05} { mcon $x -3.81 }
    tap p 3.80 -3.97 4.50 -3.65
    mcon 4.15 -3.81
    foreach x {0.95 4.15} {
        rect metal2 [expr {$x-0.07}] -3.81 [expr {$x+0.07}] 0
        via $x -3.81 x
    }
}

# REPLICA UNIT
# The cells with their periphery below the ring, and the spacer's share of the rings and VPW rails
proc replica_unit {} {
    global tap_height ring row_height spacer
    replica_bitcell
    replica_cells
    replica_periphery
    load replica_unit
    select top cell
    erase
    place replica_cells 0 0 0
    place replica_periphery 0 0 [expr {-$tap_height-$ring}]
    set top [expr {16*$row_height}]
    rect nwell -$spacer [expr {-$tap_height-$ring}] 0 -$tap_height
    rect nwell -$spacer [expr {$top+$tap_height}] 0 [expr {$top+$tap_height+$ring}]
    rect metal1 -$spacer -0.69 0 -0.43
    rect metal1 -$spacer [expr {$top+0.43}] 0 [expr {$top+0.69}]
}
