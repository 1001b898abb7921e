# Sixteen column units abutted at the pitch, every other one mirrored in x, so that their deep
# n-wells, rings, word lines, VPW lines and control rails merge, with the replica column on the left
# and one pair of side rings round all seventeen.
set array_only 1
source [file join [file dirname [info script]] column.tcl]
source [file join [file dirname [info script]] replica.tcl]
column_unit
replica_unit
set bottom [expr {-$tap_height-$ring}]
set left [expr {-$spacer-$pitch}]
load array
select top cell
erase

# COLUMNS
for {set column 0} {$column < 16} {incr column} {
    if {$column % 2} {
        place column_unit h [expr {($column+1)*$pitch}] 0 xcol$column
    } else {
        place column_unit 0 [expr {$column*$pitch}] 0 xcol$column
    }
}
place replica_unit h -$spacer 0 xrep

# SIDE RINGS
side_rings $left [expr {16*$pitch}]

# PORT LABELS
word_line_labels 2.55
pin dwl metal1 [expr {$left-1.27}] $row_height
pin rep metal1 [expr {$left-1.27}] [expr {$bottom-1.05}]
pin vpw metal1 2.55 -0.56
periphery_labels 0 $bottom
for {set column 0} {$column < 16} {incr column} {
    if {$column % 2} {
        periphery_labels [expr {($column+1)*$pitch}] $bottom $column 1
    } else {
        periphery_labels [expr {$column*$pitch}] $bottom $column
    }
}
select top cell
expand
gds write build/layout/array.gds
quit -noprompt
