source [file join [file dirname [info script]] rules.tcl]

start column

# periphery at the foot, eight tiles abutted above it
box values 0 0 0 0
getcell periphery
identify xperiphery
set periphery_height [expr {[lindex [box values] 3] / 200.0}]
set tile_height [expr {8 * $cell_height}]
for {set tile 0} {$tile < 8} {incr tile} {
    set y [expr {$periphery_height + $tile * $tile_height}]
    box values 0 [grid $y] 0 [grid $y]
    getcell tile8
    identify xtile$tile
}
set top [expr {$periphery_height + 8 * $tile_height}]

# bitlines and supplies over the whole height
foreach name {WBL VSS WBLB VDD RBL} {
    set x $column_x($name)
    rect metal2 $x 0 [expr {$x + 0.26}] $top
    pin $name metal2 $x 0 [expr {$x + 0.26}] $top
}

# wordlines, over the tiles' own labels
for {set row 0} {$row < 64} {incr row} {
    set base [expr {$periphery_height + ($row / 8) * $tile_height}]
    foreach name {RWL WWL} {
        set y [expr {$base + [wordline_y $name $row]}]
        rect metal1 0 $y $cell_width [expr {$y + 0.23}]
        pin $name$row metal1 0 $y $cell_width [expr {$y + 0.23}]
    }
}

# control and data ports, on the periphery's own port shapes at its bottom edge
foreach name {PCHB WE D WA STROBE DOUT} {
    findlabel xperiphery/$name
    paint metal2
    label $name c metal2
    port make
}

puts "column: [format %.3f $cell_width] x [format %.3f $top] um"
finish column
quit -noprompt
