# coordinates are in um and land on the 5 nm grid

# bitcell pitch, and where its bitlines, supplies and wordlines lie
set cell_width 5.465
set cell_height 2.89
array set column_x {WBL 0.15 VSS 1.285 WBLB 2.42 VDD 2.86 RBL 5.015}
array set row_y {RWL 0.44 WWL 1.915}

# bottom edge of a wordline in a tile, whose odd rows are mirrored
proc wordline_y {name row} {
    global cell_height row_y
    set base [expr {($row % 8) * $cell_height}]
    if {$row % 2} {
        return [expr {$base + $cell_height - $row_y($name) - 0.23}]
    }
    return [expr {$base + $row_y($name)}]
}

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# cells are built and saved in build/layout, where their subcells are found
proc start {name} {
    file mkdir build/layout
    cd build/layout
    drc off
    snap internal

    # a rebuilt cell starts empty, because load would bring back the old one's subcells and erase clears paint alone
    file delete -force $name.mag
    load $name -force
}

proc finish {name} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$name: $errors drc errors"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] x $why at [lrange $boxes 0 5]"
    }
    save $name
    gds write $name
}
