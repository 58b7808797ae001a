source [file join $root scripts snm.tcl]

# piecewise-linear inverter on a 1 V supply, output top below low and 0 above high
proc pwl_inverter {low high input {top 1.0}} {
    expr {$top * min(1.0, max(0.0, ($high - $input) / ($high - $low)))}
}

# half-curves of a cell whose inverters have the given low and high switching points
proc pwl_butterfly {right_low right_high left_low left_high {right_top 1.0}} {
    set right {}
    set left {}
    for {set i 0} {$i <= 100} {incr i} {
        set forced [expr {$i / 100.0}]
        lappend right [list $forced [pwl_inverter $right_low $right_high $forced $right_top]]
        lappend left [list [pwl_inverter $left_low $left_high $forced] $forced]
    }
    return [list $right $left]
}

set cases [file join $root tests cases]

# snm_ideal_right.data and snm_ideal_left.data are written by tests/cases/snm_ideal.sp
test snm_ideal_curves_are_generated {
    set folder [file join $root build snm_ideal]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set simulation_failed [catch {exec ngspice -b [file join $cases snm_ideal.sp] > ngspice.log 2>@1} message]
    cd $here
    if {$simulation_failed} {
        error "ngspice on snm_ideal.sp: $message"
    }
    foreach side {right left} {
        set name snm_ideal_$side.data
        set channel [open [file join $folder $name] r]
        set fresh [read $channel]
        close $channel
        set channel [open [file join $cases $name] r]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {
            error "$name differs from what snm_ideal.sp writes"
        }
    }
}

# ngspice B-source inverters with switching points 0.3 V and 0.7 V hold a 0.3 V square in each lobe
test snm_ideal_inverters {
    set right [snm::read_curve [file join $cases snm_ideal_right.data]]
    set left [snm::read_curve [file join $cases snm_ideal_left.data]]
    set sides [snm::lobes $right $left]
    expect_near [dict get $sides q0] 0.3 1e-4
    expect_near [dict get $sides q1] 0.3 1e-4
    expect_near [snm::margin $right $left] 0.3 1e-4
}

# with inverters at 0.3/0.7 V and 0.2/0.6 V the lobes are 23/70 V and 8/35 V
test snm_q1_lobe_smaller {
    lassign [pwl_butterfly 0.3 0.7 0.2 0.6] right left
    set sides [snm::lobes $right $left]
    expect_near [dict get $sides q0] [expr {23.0 / 70}] 1e-4
    expect_near [dict get $sides q1] [expr {8.0 / 35}] 1e-4
    expect_near [snm::margin $right $left] [expr {8.0 / 35}] 1e-4
}

test snm_q0_lobe_smaller {
    lassign [pwl_butterfly 0.2 0.6 0.3 0.7] right left
    set sides [snm::lobes $right $left]
    expect_near [dict get $sides q0] [expr {8.0 / 35}] 1e-4
    expect_near [dict get $sides q1] [expr {23.0 / 70}] 1e-4
    expect_near [snm::margin $right $left] [expr {8.0 / 35}] 1e-4
}

# two bias cases, each lobe taken from the case where it is smaller, in both orders
# the symmetric 0.3/0.7 V cell has lobes of 0.3 V
test snm_least_over_cases {
    set weak_q1 [pwl_butterfly 0.3 0.7 0.2 0.6]
    set weak_q0 [pwl_butterfly 0.2 0.6 0.3 0.7]
    foreach order [list [list $weak_q1 $weak_q0] [list $weak_q0 $weak_q1]] {
        set sides [snm::least $order]
        expect_near [dict get $sides q0] [expr {8.0 / 35}] 1e-4
        expect_near [dict get $sides q1] [expr {8.0 / 35}] 1e-4
    }
    set sides [snm::least [list $weak_q1 [pwl_butterfly 0.3 0.7 0.3 0.7]]]
    expect_near [dict get $sides q0] 0.3 1e-4
    expect_near [dict get $sides q1] [expr {8.0 / 35}] 1e-4
    expect_error {snm::least {}}
}

# the command line takes the least over pairs of files, and refuses an odd count
test snm_command_over_cases {
    set right [file join $cases snm_ideal_right.data]
    set left [file join $cases snm_ideal_left.data]
    set one [exec tclsh [file join $root scripts snm.tcl] $right $left]
    set two [exec tclsh [file join $root scripts snm.tcl] $right $left $right $left]
    if {$one ne $two} {
        error "one case printed '$one', the same case twice '$two'"
    }
    expect_error {exec tclsh [file join $root scripts snm.tcl] $right $left $right}
    expect_error {exec tclsh [file join $root scripts snm.tcl] $right $left [file join $cases snm_nan.data] $left}
}

# a QB that never rises above 0.4 V leaves the cell holding Q=1 only
test snm_one_lobe_fails {
    lassign [pwl_butterfly 0.3 0.7 0.3 0.7 0.4] right left
    expect_error {snm::lobes $right $left}
}

test snm_bad_input_fails {
    set left [file join $cases snm_ideal_left.data]
    expect_error {snm::read_curve [file join $cases snm_truncated.data]}
    expect_error {snm::read_curve [file join $cases snm_nan.data]}
    expect_error {snm::read_curve [file join $cases snm_absent.data]}
    expect_error {exec tclsh [file join $root scripts snm.tcl] [file join $cases snm_nan.data] $left}
}
