source [file join [file dirname [info script]] rules.tcl]
start bitcell9t

# x is taken from the axis of the 6T core, and twin draws a shape with its mirror image
set axis 1.415
set width $cell_width
set height $cell_height
proc at {layer u1 y1 u2 y2} {
    global axis
    rect $layer [expr {$axis + $u1}] $y1 [expr {$axis + $u2}] $y2
}
proc twin {layer u1 y1 u2 y2} {
    at $layer $u1 $y1 $u2 $y2
    at $layer [expr {-$u2}] $y1 [expr {-$u1}] $y2
}

# wells and taps
at nwell -0.985 1.835 1.88 $height
at nsd 1.45 2.225 1.7 2.635
at nsc 1.49 2.345 1.66 2.515
at psd 3.665 0.5 3.915 0.91
at psc 3.705 0.62 3.875 0.79

# 6T core, pull-downs and access devices in one strip, pull-ups above
at ndiff -1.28 0.235 1.28 1.075
twin ndiff 0.595 1.075 1.28 1.495
at pdiff -0.805 2.015 0.805 2.655
twin poly 0.37 0.105 0.52 2.785
twin poly 0.845 0.105 0.995 1.9
twin poly 0.845 1.625 1.31 1.9
twin poly 1.04 1.865 1.31 2.195
twin ndc 1.05 0.855 1.22 1.025
twin ndc 0.575 0.865 0.745 1.035
at ndc -0.085 0.275 0.085 0.445
twin pdc 0.575 2.345 0.745 2.515
at pdc -0.085 2.345 0.085 2.515

# gate contacts, QB above Q so that the two cross-coupling tracks pass each other
at poly -0.52 1.525 -0.105 1.855
at pc -0.325 1.605 -0.155 1.775
at poly 0.105 1.185 0.52 1.515
at pc 0.155 1.265 0.325 1.435
twin pc 1.09 1.945 1.26 2.115

# read port, N2 and N3 mirrored about X with their gate contacts alike
at ndiff 1.55 0.235 3.1 1.235
at poly 1.835 0.105 2.185 1.675
at poly 2.465 0.105 2.815 1.675
at nfetlvt 1.835 0.235 2.185 1.235
at nfetlvt 2.465 0.235 2.815 1.235
at pc 1.885 1.425 2.055 1.595
at pc 2.595 1.425 2.765 1.595
at ndc 1.61 0.47 1.78 0.64
at ndc 2.24 0.65 2.41 0.82
at ndc 2.87 0.47 3.04 0.64

# N1
at ndiff 2.955 1.505 3.875 2.505
at poly 3.24 1.065 3.59 2.635
at nfetlvt 3.24 1.505 3.59 2.505
at pc 3.29 1.145 3.46 1.315
at ndc 3.015 1.845 3.185 2.015
at ndc 3.645 1.545 3.815 1.715

# local interconnect
at li -0.745 0.785 -0.575 2.595
at li -0.745 1.265 0.405 1.435
at li 0.575 0.785 0.745 2.595
at li -0.405 1.605 2.055 1.775
at li 1.885 1.345 2.055 1.775
at li -0.085 0 0.085 0.525
at li -0.085 2.265 0.085 2.595
twin li 1.05 0.775 1.22 1.105
twin li 1.01 1.945 1.34 2.115
at li 1.49 2.265 1.66 2.595
at li 1.61 0 1.78 0.72
at li 2.24 0.57 2.41 2.015
at li 2.24 1.845 3.265 2.015
at li 2.87 0.39 3.04 0.72
at li 2.595 1.345 2.765 1.675
at li 3.29 0.47 3.46 1.395
at li 3.645 1.465 3.815 1.795
at li 3.705 0 3.875 0.87

# li to metal1
at mcon 0.155 1.265 0.325 1.435
at mcon 2.595 1.425 2.765 1.595
twin mcon 1.09 1.945 1.26 2.115
at mcon -0.085 2.345 0.085 2.515
at mcon 1.49 2.345 1.66 2.515
twin mcon 1.05 0.855 1.22 1.025
at mcon -0.085 0.1 0.085 0.27
at mcon 1.61 0.1 1.78 0.27
at mcon 3.705 0.1 3.875 0.27
at mcon 2.87 0.47 3.04 0.64
at mcon 3.29 0.47 3.46 0.64
at mcon 3.645 1.545 3.815 1.715

# metal1, wordlines across the cell and Q over to N3
set left [expr {-$axis}]
set right [expr {$width - $axis}]
at m1 $left 0 $right 0.3
at m1 $left 0.44 $right 0.67
at m1 $left 1.915 $right 2.145
twin m1 0.975 0.81 1.295 1.07
at m1 0.095 1.235 2.795 1.465
at m1 2.565 1.365 2.795 1.655
at m1 -0.145 2.3 1.735 2.56
at m1 3.57 1.5 3.89 1.76

# metal2, bitlines and supplies along the column
at via1 -0.13 0.03 0.13 0.29
twin via1 1.005 0.81 1.265 1.07
at via1 1.445 2.3 1.705 2.56
at via1 3.6 1.5 3.86 1.76
twin m2 1.005 0 1.265 $height
at m2 -0.13 0 0.13 $height
at m2 1.445 0 1.705 $height
at m2 3.6 0 3.86 $height

# inner nets, probed by the testbenches
at li -0.3 1.3 -0.2 1.4
label Q c locali
at li 0.9 1.64 1.0 1.74
label QB c locali
at li 2.275 1.0 2.375 1.1
label X c locali

# ports
foreach name {WBL VSS WBLB VDD RBL} {
    pin $name metal2 $column_x($name) 0 [expr {$column_x($name) + 0.26}] $height
}
foreach name {RWL WWL} {
    pin $name metal1 0 $row_y($name) $width [expr {$row_y($name) + 0.23}]
}

finish bitcell9t
quit -noprompt
