#!/usr/bin/env tclsh
# usage: tclsh scripts/snm.tcl RIGHT LEFT [RIGHT LEFT ...]
# RIGHT is the sweep with Q forced and LEFT the one with QB forced, each written by wrdata
# with wr_singlescale and wr_vecnames (a header, then the sweep, v(Q) and v(QB))
# with several pairs, one a bias case of the same cell, each lobe is the least over the cases

namespace eval snm {
    # the curves meet at both stable points, where round-off gives the difference either sign
    variable least_lobe 1e-3
}

proc snm::read_curve {path} {
    if {![file readable $path]} {
        error "no curve file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set header [lindex $lines 0]
    if {[llength $header] != 3 || [string is double -strict [lindex $header 0]]} {
        error "$path: no header of three vector names"
    }

    set points {}
    set previous -inf
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "$path: line '$line' does not hold three numbers"
        }
        lassign $line sweep q qb
        foreach value [list $sweep $q $qb] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 100.0}} finite] || !$finite} {
                error "$path: '$value' is not a voltage"
            }
        }
        if {$sweep <= $previous} {
            error "$path: the sweep does not rise at '$line'"
        }
        set previous $sweep
        lappend points [list $q $qb]
    }
    if {[llength $points] < 10} {
        error "$path: only [llength $points] points"
    }
    return $points
}

# points (q, qb) to (u, v) in axes turned by 45 degrees, in rising u
proc snm::rotate {points} {
    set root2 [expr {sqrt(2.0)}]
    set turned {}
    foreach point $points {
        lassign $point q qb
        lappend turned [list [expr {($q - $qb) / $root2}] [expr {($q + $qb) / $root2}]]
    }
    if {[lindex $turned end 0] < [lindex $turned 0 0]} {
        set turned [lreverse $turned]
    }

    # a transfer curve is monotonic, so u never falls along it
    set kept [list [lindex $turned 0]]
    foreach point [lrange $turned 1 end] {
        set step [expr {[lindex $point 0] - [lindex $kept end 0]}]
        if {$step < -1e-9} {
            error "the half-curve turns back at u = [lindex $point 0]"
        } elseif {$step > 0} {
            lappend kept $point
        }
    }
    return $kept
}

proc snm::interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] > $u} {
            set high $middle
        } else {
            set low $middle
        }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# largest square of each lobe by Seevinck's rotated axes (Static-noise margin analysis of MOS SRAM cells)
# right: points of QB against forced Q, left: points of Q against forced QB
proc snm::lobes {right left} {
    variable least_lobe
    set first [rotate $right]
    set second [rotate $left]
    if {[llength $first] < 2 || [llength $second] < 2} {
        error "a half-curve has fewer than two distinct points"
    }

    set start [expr {max([lindex $first 0 0], [lindex $second 0 0])}]
    set end [expr {min([lindex $first end 0], [lindex $second end 0])}]
    if {$start >= $end} {
        error "the half-curves do not overlap"
    }

    # the difference of two polylines peaks at a vertex of one of them
    set widest_q0 0.0
    set widest_q1 0.0
    foreach point [concat $first $second] {
        set u [lindex $point 0]
        if {$u < $start || $u > $end} {
            continue
        }
        set gap [expr {[interpolate $first $u] - [interpolate $second $u]}]
        set widest_q0 [expr {max($widest_q0, $gap)}]
        set widest_q1 [expr {max($widest_q1, -$gap)}]
    }

    # the diagonal of the square runs along v, so the side is the gap over sqrt 2
    set side_q0 [expr {$widest_q0 / sqrt(2.0)}]
    set side_q1 [expr {$widest_q1 / sqrt(2.0)}]
    foreach {name side} [list Q=0 $side_q0 Q=1 $side_q1] {
        if {$side < $least_lobe} {
            error "no $name lobe, the cell holds one state only"
        }
    }
    return [dict create q0 $side_q0 q1 $side_q1]
}

proc snm::margin {right left} {
    set sides [lobes $right $left]
    return [expr {min([dict get $sides q0], [dict get $sides q1])}]
}

# least lobes over a list of {right left} cases
proc snm::least {cases} {
    if {[llength $cases] == 0} {
        error "no bias case"
    }
    set q0 inf
    set q1 inf
    foreach case $cases {
        set sides [lobes {*}$case]
        set q0 [expr {min($q0, [dict get $sides q0])}]
        set q1 [expr {min($q1, [dict get $sides q1])}]
    }
    return [dict create q0 $q0 q1 $q1]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0 || [llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/snm.tcl RIGHT LEFT \[RIGHT LEFT ...\]"
        exit 2
    }
    set cases {}
    foreach {right_path left_path} $argv {
        lappend cases [list $right_path $left_path]
    }
    if {[catch {
        set curves {}
        foreach case $cases {
            lappend curves [lmap path $case {snm::read_curve $path}]
        }
        snm::least $curves
    } sides]} {
        puts stderr "snm: $sides"
        exit 1
    }
    puts [format "snm_q0_v = %.6f" [dict get $sides q0]]
    puts [format "snm_q1_v = %.6f" [dict get $sides q1]]
    puts [format "snm_v = %.6f" [expr {min([dict get $sides q0], [dict get $sides q1])}]]
}
