source [file join [file dirname [info script]] rules.tcl]
start tile8

# rows mirrored in pairs, so that each edge meets the same edge of its neighbour
for {set row 0} {$row < 8} {incr row} {
    box values 0 [grid [expr {$row * $cell_height}]] 0 [grid [expr {$row * $cell_height}]]
    getcell bitcell9t
    if {$row % 2} {
        upsidedown
    }
    identify xcell$row
}

# ports, labelled on metal over the cells' own
set top [expr {8 * $cell_height}]
foreach name {WBL VSS WBLB VDD RBL} {
    set x $column_x($name)
    rect metal2 $x 0 [expr {$x + 0.26}] $top
    pin $name metal2 $x 0 [expr {$x + 0.26}] $top
}
for {set row 0} {$row < 8} {incr row} {
    foreach name {RWL WWL} {
        set y [wordline_y $name $row]
        rect metal1 0 $y $cell_width [expr {$y + 0.23}]
        pin $name$row metal1 0 $y $cell_width [expr {$y + 0.23}]
    }
}

finish tile8
quit -noprompt
