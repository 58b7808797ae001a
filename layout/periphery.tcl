source [file join [file dirname [info script]] rules.tcl]
start periphery

# device sizes as model, W, L and fingers, from the leaf schematics

# precharge
set device(MPCH) {pfet_01v8_lvt 2.0 0.35 1}

# write driver
set device(MPDATA) {pfet_01v8_lvt 1.5 0.35 1}
set device(MNDATA) {nfet_01v8_lvt 1.5 0.35 1}
set device(MPEN) {pfet_01v8_lvt 1.5 0.35 1}
set device(MNEN) {nfet_01v8_lvt 1.5 0.35 1}
set device(MPBLD) {pfet_01v8_lvt 4.0 0.5 1}
set device(MPBLE) {pfet_01v8_lvt 4.0 0.35 1}
set device(MNBLE) {nfet_01v8_lvt 8.0 0.35 1}
set device(MNBLD) {nfet_01v8_lvt 8.0 0.35 1}
set device(MPBLBD) {pfet_01v8_lvt 4.0 0.5 1}
set device(MPBLBE) {pfet_01v8_lvt 4.0 0.35 1}
set device(MNBLBE) {nfet_01v8_lvt 8.0 0.35 1}
set device(MNBLBD) {nfet_01v8_lvt 8.0 0.35 1}

# read buffer
set device(MPB) {pfet_01v8_lvt 3.0 0.5 1}
set device(MNB) {nfet_01v8_lvt 2.0 0.5 1}

# latch
set device(MPS) {pfet_01v8_lvt 1.0 0.35 1}
set device(MNS) {nfet_01v8_lvt 3.0 0.35 1}
set device(MPT1) {pfet_01v8_lvt 2.0 0.45 1}
set device(MNT1) {nfet_01v8_lvt 2.0 0.35 1}
set device(MPO) {pfet_01v8_lvt 2.0 0.45 1}
set device(MNO) {nfet_01v8_lvt 2.0 0.35 1}
set device(MPF) {pfet_01v8_lvt 0.42 1.0 1}
set device(MNF) {nfet_01v8_lvt 0.42 1.0 1}
set device(MPT2) {pfet_01v8_lvt 0.42 0.35 1}
set device(MNT2) {nfet_01v8_lvt 0.42 0.35 1}

# write assist, with its footer MNF renamed MNFOOTER beside the latch's MNF
set device(MPWA) {pfet_01v8_lvt 2.0 0.35 1}
set device(MNWA) {nfet_01v8_lvt 6.0 0.35 1}
set device(MPDL) {pfet_01v8_lvt 0.5 0.45 1}
set device(MNDL) {nfet_01v8_lvt 1.0 0.35 1}
set device(MPK) {pfet_01v8_lvt 1.0 0.35 1}
set device(MNK) {nfet_01v8_lvt 6.0 0.35 1}
set device(MNFOOTER) {nfet_01v8_lvt 14.0 0.5 1}
set device(CK) {cap_mim_m3_1 3.9 7.4 1}

# column pitch and the tile's vertical lines, which continue through the periphery
set width $cell_width
set edge 0.18
foreach name {WBL VSS WBLB VDD RBL} {
    set line($name) [expr {$column_x($name) + 0.13}]
}

# free metal2 tracks for the ports at the bottom edge and the read buffer output
array set track {DOUT 0.85 STROBE 1.98 PCHB 3.43 RBX 3.90 WE 3.90 D 4.32 WA 4.73}

proc model {name} {
    global device
    return [string map {_01v8 "" _ ""} [lindex $device($name) 0]]
}
# each device is drawn as one gate, so a finger count other than 1 stops the script
proc size {name} {
    global device
    lassign $device($name) type w l fingers
    if {$fingers != 1} {
        error "$name has $fingers fingers, and the strips draw one"
    }
    return [list $w $l]
}
proc lvt {name} {
    return [string match *lvt [model $name]]
}

# y of a span measured from a strip's channel edge, in the strip's direction
proc span {align dir a b} {
    set y1 [expr {$align + $dir * $a}]
    set y2 [expr {$align + $dir * $b}]
    if {$y1 > $y2} {
        return [list $y2 $y1]
    }
    return [list $y1 $y2]
}

# routing shapes
proc lidrop {x y1 y2} {
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
proc mcon_at {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc wire {y x1 x2} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    rect m1 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via3_at {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc riser {x y1 y2} {
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# supply rail over a row of well or substrate taps
proc rail {net y {left 0.38}} {
    global width edge line
    set right [expr {$width - $edge - 0.2}]
    rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    if {$net eq "VDD"} {
        rect nwell 0 [expr {$y - 0.33}] $width [expr {$y + 0.33}]
        rect nsd $edge [expr {$y - 0.145}] [expr {$width - $edge}] [expr {$y + 0.145}]
        rect nsc $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    } else {
        rect psd $edge [expr {$y - 0.145}] [expr {$width - $edge}] [expr {$y + 0.145}]
        rect psc $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    }
    rect li [expr {$left - 0.08}] [expr {$y - 0.085}] [expr {$right + 0.08}] [expr {$y + 0.085}]
    rect mcon $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    via_at $line($net) $y
}

# columns of a pair of strips, p above or below n, each item one of
#   c PNET NNET    contact, "-" where that strip has no diffusion
#   g PDEV NDEV    gate, "-" where that strip has no device
#   u              junction without contact between two gates in series
#   b              break in the diffusion
# a contact keeps 0.34 from the centre of a neighbouring gate, so that its li clears the li over
# that gate's poly contact, and 0.2 from a narrower gate, which the wider diffusion must clear
proc glength {item} {
    set length 0
    foreach name [lrange $item 1 2] {
        if {$name ne "-"} {
            set length [expr {max($length, [lindex [size $name] 1])}]
        }
    }
    return $length
}
proc clearance {length} {
    return [expr {max(0.14, 0.34 - $length / 2.0)}]
}
proc place {pair x0 items} {
    global column contact_x gate_x
    set placed {}
    set x $x0
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set before [lindex $items [expr {$i - 1}]]
        set after [lindex $items [expr {$i + 1}]]
        switch [lindex $item 0] {
            g {
                set length [glength $item]
                set centre [expr {$x + $length / 2.0}]
                foreach name [lrange $item 1 2] {
                    if {$name ne "-"} {
                        set gate_x($name) $centre
                    }
                }
                lappend placed [list g $centre $length {*}[lrange $item 1 2]]
                set x [expr {$x + $length}]
            }
            c {
                if {$i == 0 || [lindex $before 0] eq "b"} {
                    set centre [expr {$x + 0.125}]
                    set x [expr {$centre + [clearance [glength $after]]}]
                } elseif {$i == $count - 1 || [lindex $after 0] eq "b"} {
                    set centre [expr {$x + [clearance [glength $before]]}]
                    set x [expr {$centre + 0.125}]
                } else {
                    set dl [clearance [glength $before]]
                    set dr [clearance [glength $after]]
                    foreach strip {1 2} {
                        set left [lindex $before $strip]
                        set right [lindex $after $strip]
                        if {$left eq "-" || $right eq "-"} {
                            continue
                        }
                        set wl [lindex [size $left] 0]
                        set wr [lindex [size $right] 0]
                        if {$wl > $wr} {
                            set dr [expr {max($dr, 0.2)}]
                        } elseif {$wr > $wl} {
                            set dl [expr {max($dl, 0.2)}]
                        }
                    }
                    foreach strip {1 2} {
                        set left [lindex $before $strip]
                        set right [lindex $after $strip]
                        if {$left eq "-" || $right eq "-" || [lvt $left] == [lvt $right]} {
                            continue
                        }
                        set gap [expr {$dl + $dr + ([glength $before] - [lindex [size $left] 1]) / 2.0 + ([glength $after] - [lindex [size $right] 1]) / 2.0}]
                        if {$gap < 0.42} {
                            set dr [expr {$dr + 0.42 - $gap}]
                        }
                    }
                    set centre [expr {$x + $dl}]
                    set x [expr {$centre + $dr}]
                }
                set centre [expr {round($centre * 200) / 200.0}]
                set x [expr {round($x * 200) / 200.0}]
                lappend placed [list c $centre {*}[lrange $item 1 2]]
                foreach net [lrange $item 1 2] {
                    if {$net ni {- VDD VSS}} {
                        set contact_x($pair,$net) $centre
                    }
                }
            }
            u {
                foreach strip {1 2} {
                    set left [lindex $before $strip]
                    set right [lindex $after $strip]
                    if {$left ne "-" && [lindex [size $left] 0] != [lindex [size $right] 0]} {
                        error "$left and $right are in series and must be equally wide"
                    }
                }
                lappend placed [list u]
                set x [expr {$x + 0.21}]
            }
            b {
                lappend placed [list b]
                set x [expr {$x + 0.27}]
            }
        }
    }
    set column($pair) $placed
    return $x
}

# one strip of a pair: strip 1 is p, strip 2 is n
# align is the diffusion edge at the channel, dir is +1 when the strip lies above its channel
proc strip {pair strip align dir rail_y} {
    global column gate_align
    set placed $column($pair)
    set diffusion [expr {$strip == 1 ? "pdiff" : "ndiff"}]
    set cut [expr {$strip == 1 ? "pdc" : "ndc"}]
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $placed $i]
        if {[lindex $item 0] eq "g"} {
            set name [lindex $item [expr {2 + $strip}]]
            if {$name eq "-"} {
                continue
            }
            lassign [size $name] w l
            set centre [lindex $item 1]
            set left [expr {$centre - $l / 2.0}]
            set right [expr {$centre + $l / 2.0}]
            set before [lindex $placed [expr {$i - 1}]]
            set after [lindex $placed [expr {$i + 1}]]
            set x1 $left
            set x2 $right
            if {[lindex $before 0] eq "c"} {
                set x1 [expr {[lindex $before 1] - 0.125}]
            }
            if {[lindex $after 0] eq "c"} {
                set x2 [expr {[lindex $after 1] + 0.125}]
            } elseif {[lindex $after 0] eq "u"} {
                set next [lindex $placed [expr {$i + 2}]]
                set x2 [expr {[lindex $next 1] - [lindex [size [lindex $next [expr {2 + $strip}]]] 1] / 2.0}]
            }
            lassign [span $align $dir 0 $w] y1 y2
            rect $diffusion $x1 $y1 $x2 $y2
            lassign [span $align $dir -0.13 [expr {$w + 0.13}]] p1 p2
            rect poly $left $p1 $right $p2
            rect [model $name] $left $y1 $right $y2
            set gate_align($name) $align
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $placed $i]
        if {[lindex $item 0] ne "c"} {
            continue
        }
        set net [lindex $item [expr {1 + $strip}]]
        if {$net eq "-"} {
            continue
        }
        set w 0
        foreach neighbour [list [lindex $placed [expr {$i - 1}]] [lindex $placed [expr {$i + 1}]]] {
            if {[lindex $neighbour 0] eq "g" && [lindex $neighbour [expr {2 + $strip}]] ne "-"} {
                set w [expr {max($w, [lindex [size [lindex $neighbour [expr {2 + $strip}]]] 0])}]
            }
        }
        set x [lindex $item 1]
        lassign [span $align $dir 0.06 [expr {$w - 0.06}]] y1 y2
        rect $cut [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        lassign [span $align $dir -0.02 [expr {$w + 0.02}]] y1 y2
        if {$net in {VDD VSS}} {
            if {$rail_y > $y2} {
                set y2 $rail_y
            } else {
                set y1 $rail_y
            }
        }
        lidrop $x $y1 $y2
    }
}

# li from the p contact to the n contact of every net that both strips share
proc through {pair p_align n_align} {
    global column
    foreach item $column($pair) {
        if {[lindex $item 0] eq "c" && [lindex $item 2] eq [lindex $item 3] && [lindex $item 2] ni {- VDD VSS}} {
            lidrop [lindex $item 1] $p_align $n_align
        }
    }
}

# gate poly carried from its diffusion to a contact at y, with the li pad and optionally metal1
proc gate_contact {name y {metal 0}} {
    global gate_x
    set x $gate_x($name)
    gate_poly $name $y
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$metal} {
        mcon_at $x $y
    }
}
proc gate_poly {name y} {
    global gate_x gate_align
    set l [lindex [size $name] 1]
    set x $gate_x($name)
    set edge $gate_align($name)
    if {$y > $edge} {
        rect poly [expr {$x - $l / 2.0}] $edge [expr {$x + $l / 2.0}] $y
    } else {
        rect poly [expr {$x - $l / 2.0}] $y [expr {$x + $l / 2.0}] $edge
    }
}

# strip height, the widest device of a strip
proc tallest {pair strip} {
    global column
    set w 0
    foreach item $column($pair) {
        if {[lindex $item 0] eq "g" && [lindex $item [expr {2 + $strip}]] ne "-"} {
            set w [expr {max($w, [lindex [size [lindex $item [expr {2 + $strip}]]] 0])}]
        }
    }
    return $w
}

# placement along x
place write $edge {
    {c WBL WBL} {g MPBLE MNBLE} u {g MPBLD MNBLD} {c VDD VSSW} {g MPBLBD MNBLBD} u {g MPBLBE MNBLBE} {c WBLB WBLB}
    b
    {c DB DB} {g MPDATA MNDATA} {c VDD VSS} {g MPEN MNEN} {c WEB WEB}
}
# the footer's drain lies under the write driver's VSSW contact
place assist [expr {$contact_x(write,VSSW) - 0.125}] {
    {c - VSSW} {g - MNFOOTER} {c VDD VSS} {g MPK MNK} {c PLATE PLATE}
    b
    {c WAD WAD} {g MPDL MNDL} {c VDD VSS} {g MPWA MNWA} {c WAB WAB}
}
place strobe $edge {
    {c STROBEB STROBEB} {g MPS MNS} {c VDD VSS}
}
place latch [expr {$contact_x(strobe,STROBEB) + 0.34 - 0.125}] {
    {c DOUT DOUT} {g MPO MNO} {c VDD VSS} {g MPF MNF} {c FB FB} {g MPT2 MNT2} {c N N} {g MPT1 MNT1} {c RBX RBX}
}
# the read row is set against the right edge, so that RBL's contact lies under the RBL line
set reach [place read 0 {
    {c RBX RBX} {g MPB MNB} {c VDD VSS} {g MPCH -} {c RBL -}
}]
place read [expr {round(($width - $edge - $reach) * 200) / 200.0}] {
    {c RBX RBX} {g MPB MNB} {c VDD VSS} {g MPCH -} {c RBL -}
}

# rows from the bottom edge up
# channel tracks are 0.4 apart, and a row of poly contacts keeps 0.19 from n diffusion and 0.235 from p diffusion
# write assist: p strip, channel, n strip
set vdd_bottom 0.33
set assist_p [expr {$vdd_bottom + 0.415 + [tallest assist 1]}]
set assist_wa [expr {$assist_p + 0.32}]
set assist_wab [expr {$assist_wa + 0.4}]
set assist_n [expr {$assist_wab + 0.275}]
set vss_bottom [expr {$assist_n + [tallest assist 2] + 0.415}]

# write driver: n strip, channel, p strip
set write_n [expr {$vss_bottom + 0.415 + [tallest write 2]}]
set write_we [expr {$write_n + 0.275}]
set write_d [expr {$write_we + 0.4}]
set write_db [expr {$write_d + 0.4}]
set write_web [expr {$write_db + 0.4}]
set write_p [expr {$write_web + 0.32}]
set vdd_middle [expr {$write_p + [tallest write 1] + 0.415}]

# latch: p strip, channel, n strip
set latch_p [expr {$vdd_middle + 0.415 + [tallest latch 1]}]
set latch_gate_p [expr {$latch_p + 0.32}]
set latch_strobe [expr {$latch_gate_p + 0.4}]
set latch_strobeb [expr {$latch_strobe + 0.4}]
set latch_n_net [expr {$latch_strobeb + 0.4}]
set latch_dout [expr {$latch_n_net + 0.4}]
set latch_gate_n [expr {$latch_dout + 0.4}]
set latch_n [expr {$latch_gate_n + 0.275}]
set vss_middle [expr {$latch_n + [tallest latch 2] + 0.415}]

# read buffer and precharge: n strip, channel, p strip
set read_n [expr {$vss_middle + 0.415 + max([tallest read 2], [tallest strobe 2])}]
set read_rbl [expr {$read_n + 0.275}]
set read_pchb [expr {$read_rbl + 0.4}]
set read_p [expr {$read_pchb + 0.32}]
set vdd_top [expr {$read_p + max([tallest read 1], [tallest strobe 1]) + 0.415}]
# the tile's n diffusion starts 0.235 above the top edge, so the n-well stops 0.105 below it
set height [expr {$vdd_top + 0.435}]

# wells
rect nwell 0 0 $width [expr {$assist_p + 0.18}]
rect nwell 0 [expr {$write_p - 0.18}] $width [expr {$latch_p + 0.18}]
rect nwell 0 [expr {$read_p - 0.18}] $width [expr {$height - 0.105}]

# rails and taps
# VSSW crosses the bottom VSS rail on li through a gap in the taps, because a tap on the kicked ground would short the kick to VSS
rail VDD $vdd_bottom
rail VSS $vss_bottom [expr {$contact_x(write,VSSW) + 0.34}]
rail VDD $vdd_middle
rail VSS $vss_middle [expr {$contact_x(strobe,STROBEB) + 0.34}]
rail VDD $vdd_top

# devices
strip assist 1 $assist_p -1 $vdd_bottom
strip assist 2 $assist_n 1 $vss_bottom
through assist $assist_p $assist_n
strip write 1 $write_p 1 $vdd_middle
strip write 2 $write_n -1 $vss_bottom
through write $write_p $write_n
strip latch 1 $latch_p -1 $vdd_middle
strip latch 2 $latch_n 1 $vss_middle
through latch $latch_p $latch_n
strip read 1 $read_p 1 $vdd_top
strip read 2 $read_n -1 $vss_middle
through read $read_p $read_n
strip strobe 1 $read_p 1 $vdd_top
strip strobe 2 $read_n -1 $vss_middle
through strobe $read_p $read_n

# write assist gates and wiring, WAD sharing the WA row
gate_contact MPWA $assist_wa 1
gate_poly MNWA $assist_wa
gate_contact MPK $assist_wa 1
gate_poly MNK $assist_wa
gate_contact MPDL $assist_wab 1
gate_poly MNDL $assist_wab
gate_contact MNFOOTER $assist_wab 1
wire $assist_wa $gate_x(MPWA) $track(WA)
via_at $track(WA) $assist_wa
wire $assist_wa $gate_x(MPK) $contact_x(assist,WAD)
mcon_at $contact_x(assist,WAD) $assist_wa
wire $assist_wab $gate_x(MNFOOTER) $contact_x(assist,WAB)
mcon_at $contact_x(assist,WAB) $assist_wab

# kicked ground from the footer's drain up to the write driver
lidrop $contact_x(assist,VSSW) [expr {$assist_n + [tallest assist 2]}] [expr {$write_n - [tallest write 2]}]

# PLATE and VSSW reach metal3 on the WA track above the WA row, the only free metal2 in the write assist
set plate_y [expr {$assist_n + 0.42}]
mcon_at $contact_x(assist,PLATE) $plate_y
wire $plate_y $contact_x(assist,PLATE) $track(WA)
via_at $track(WA) $plate_y
via2_at $track(WA) $plate_y
set vssw_y [expr {$vss_bottom - 0.715}]
mcon_at $contact_x(assist,VSSW) $vssw_y
wire $vssw_y $contact_x(assist,VSSW) $track(WA)
via_at $track(WA) $vssw_y
via2_at $track(WA) $vssw_y
via3_at $track(WA) $vssw_y
# grown to the minimum metal3 area
rect m3 [expr {$track(WA) - 0.19}] [expr {$vssw_y - 0.35}] [expr {$track(WA) + 0.19}] [expr {$vssw_y + 0.35}]

# kick capacitor over the write driver, with VSSW on the top plate, which couples less to the substrate
# The long side is vertical, because the bottom plates of neighbouring columns keep 1.2 apart and so
# leave 3.985 across. Magic then reports w and l exchanged, which LVS accepts because it compares area.
lassign [lrange $device(CK) 1 2] w l
set cap_x [expr {min($w, $l)}]
set cap_y [expr {max($w, $l)}]
set cap_left [expr {round(($width - $cap_x) * 100) / 200.0}]
set cap_right [expr {$cap_left + $cap_x}]
# capm keeps 1.34 from the VSSW metal3 below it
set cap_bottom [expr {round(($vssw_y + 0.35 + 1.4) * 200) / 200.0}]
set cap_top [expr {$cap_bottom + $cap_y}]
if {$cap_x > $width - 1.48 || $cap_top + 0.14 > $height} {
    error "CK needs [format %.3f $cap_x] x [format %.3f $cap_y] um, and the periphery leaves [format %.3f [expr {$width - 1.48}]] x [format %.3f [expr {$height - 0.14 - $cap_bottom}]]"
}
rect m3 [expr {$cap_left - 0.14}] [expr {$cap_bottom - 0.14}] [expr {$cap_right + 0.14}] [expr {$cap_top + 0.14}]
rect capm $cap_left $cap_bottom $cap_right $cap_top
rect mimcc [expr {$cap_left + 0.2}] [expr {$cap_bottom + 0.2}] [expr {$cap_right - 0.2}] [expr {$cap_top - 0.2}]
rect m4 [expr {$cap_left + 0.195}] [expr {$cap_bottom + 0.195}] [expr {$track(WA) + 0.165}] [expr {$cap_top - 0.195}]
rect m4 [expr {$track(WA) - 0.165}] $vssw_y [expr {$track(WA) + 0.165}] [expr {$cap_bottom + 0.195}]
# PLATE keeps 0.4 from the VSSW metal3, the spacing to a wide plate
set x [expr {$track(WA) - 0.19 - 0.4 - 0.4}]
rect m3 $x [expr {$plate_y - 0.165}] [expr {$track(WA) + 0.165}] [expr {$plate_y + 0.165}]
rect m3 $x $plate_y [expr {$x + 0.4}] $cap_bottom

# write driver gates
gate_contact MPBLE $write_web 1
gate_contact MPBLBE $write_web 1
gate_contact MPBLD $write_db 1
gate_poly MNBLD $write_db
gate_contact MPBLBD $write_d 1
gate_poly MNBLBD $write_d
gate_contact MPDATA $write_d 1
gate_poly MNDATA $write_d
gate_contact MNBLE $write_we 1
gate_contact MNBLBE $write_we 1
gate_contact MPEN $write_we 1
gate_poly MNEN $write_we

# write driver wiring
wire $write_web $gate_x(MPBLE) $contact_x(write,WEB)
mcon_at $contact_x(write,WEB) $write_web
wire $write_db $gate_x(MPBLD) $contact_x(write,DB)
mcon_at $contact_x(write,DB) $write_db
wire $write_d $gate_x(MPBLBD) [expr {max($gate_x(MPDATA), $track(D))}]
via_at $track(D) $write_d
wire $write_we $gate_x(MNBLE) [expr {max($gate_x(MPEN), $track(WE))}]
via_at $track(WE) $write_we

# bitlines, over the p contacts
set y [expr {$write_p + 0.5}]
mcon_at $contact_x(write,WBL) $y
wire $y $contact_x(write,WBL) $line(WBL)
via_at $line(WBL) $y
riser $line(WBL) $y $height
mcon_at $contact_x(write,WBLB) $y
wire $y $contact_x(write,WBLB) $line(WBLB)
via_at $line(WBLB) $y
riser $line(WBLB) $y $height

# latch gates
gate_contact MPO $latch_n_net 1
gate_poly MNO $latch_n_net
gate_contact MPF $latch_dout 1
gate_poly MNF $latch_dout
gate_contact MPT2 $latch_gate_p
lidrop $gate_x(MPT2) $latch_gate_p $latch_strobe
mcon_at $gate_x(MPT2) $latch_strobe
gate_contact MPT1 $latch_gate_p
lidrop $gate_x(MPT1) $latch_gate_p $latch_strobeb
mcon_at $gate_x(MPT1) $latch_strobeb
gate_contact MNT2 $latch_gate_n
lidrop $gate_x(MNT2) $latch_gate_n $latch_strobeb
mcon_at $gate_x(MNT2) $latch_strobeb
# MNT1 reaches the STROBE track on a metal2 jumper, clear of the RBX track, because the
# crossed gates of the two transmission gates leave no li path
gate_contact MNT1 $latch_gate_n 1
set x [expr {max($gate_x(MNT1), $track(RBX) + 0.4)}]
wire $latch_gate_n $gate_x(MNT1) $x
via_at $x $latch_gate_n
riser $x $latch_strobe $latch_gate_n
via_at $x $latch_strobe

# latch wiring
wire $latch_strobe [expr {min($track(STROBE), $gate_x(MPT2))}] $x
via_at $track(STROBE) $latch_strobe
wire $latch_strobeb $contact_x(strobe,STROBEB) $gate_x(MPT1)
mcon_at $contact_x(strobe,STROBEB) $latch_strobeb
wire $latch_n_net $gate_x(MPO) $contact_x(latch,N)
mcon_at $contact_x(latch,N) $latch_n_net
wire $latch_dout $track(DOUT) $gate_x(MPF)
mcon_at $contact_x(latch,DOUT) $latch_dout
via_at $track(DOUT) $latch_dout
wire $latch_dout $track(RBX) $contact_x(latch,RBX)
mcon_at $contact_x(latch,RBX) $latch_dout
via_at $track(RBX) $latch_dout

# strobe inverter beside the read buffer; STROBEB drops on li through a gap in the substrate taps
gate_contact MPS $read_rbl 1
gate_poly MNS $read_rbl
wire $read_rbl $gate_x(MPS) $track(STROBE)
via_at $track(STROBE) $read_rbl
riser $track(STROBE) $latch_strobe $read_rbl
lidrop $contact_x(strobe,STROBEB) $latch_strobeb $read_n

# read buffer and precharge
gate_contact MPB $read_rbl 1
gate_poly MNB $read_rbl
gate_contact MPCH $read_pchb 1
wire $read_rbl $gate_x(MPB) $line(RBL)
via_at $line(RBL) $read_rbl
lidrop $contact_x(read,RBL) $read_p $read_rbl
mcon_at $contact_x(read,RBL) $read_rbl
riser $line(RBL) $read_rbl $height
wire $read_pchb $gate_x(MPCH) $track(PCHB)
via_at $track(PCHB) $read_pchb
set y [expr {$read_n - 0.5}]
mcon_at $contact_x(read,RBX) $y
wire $y $contact_x(read,RBX) $track(RBX)
via_at $track(RBX) $y
riser $track(RBX) $latch_dout $y

# ports to the bottom edge
riser $track(DOUT) 0 $latch_dout
riser $track(STROBE) 0 $latch_strobe
riser $track(PCHB) 0 $read_pchb
riser $track(WE) 0 $write_we
riser $track(D) 0 $write_d
riser $track(WA) 0 $assist_wa

# supply lines over the whole height
foreach name {VSS VDD} {
    riser $line($name) 0 $height
}

# ports, in the order of the schematic
foreach name {PCHB WE D WA STROBE} {
    pin $name metal2 [expr {$track($name) - 0.13}] 0 [expr {$track($name) + 0.13}] 0.3
}
pin RBL metal2 $column_x(RBL) [expr {$height - 0.3}] [expr {$column_x(RBL) + 0.26}] $height
pin WBL metal2 $column_x(WBL) [expr {$height - 0.3}] [expr {$column_x(WBL) + 0.26}] $height
pin WBLB metal2 $column_x(WBLB) [expr {$height - 0.3}] [expr {$column_x(WBLB) + 0.26}] $height
pin DOUT metal2 [expr {$track(DOUT) - 0.13}] 0 [expr {$track(DOUT) + 0.13}] 0.3
foreach name {VDD VSS} {
    pin $name metal2 $column_x($name) 0 [expr {$column_x($name) + 0.26}] $height
}

# read buffer output, probed by the column testbench
set y [expr {$vss_middle + 0.4}]
box values [grid [expr {$track(RBX) - 0.05}]] [grid $y] [grid [expr {$track(RBX) + 0.05}]] [grid [expr {$y + 0.1}]]
label RBX c metal2

puts "periphery: [format %.3f $width] x [format %.3f $height] um"
finish periphery
quit -noprompt
