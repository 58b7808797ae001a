#!/usr/bin/env tclsh
# model_yield: columns drawn from the leaves' mismatch spreads, each read on the model at the run's
# corner and supply: its weakest cell as a '0' and its worst cell as a '1' against the other 63 cells
# usage: tclsh scripts/records_yield.tcl SPREADS COLUMNS SEED

source [file join [file dirname [info script]] records_lib.tcl]

if {$argc != 3 || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 1
    || ![string is integer -strict [lindex $argv 2]]} {
    puts stderr "usage: tclsh scripts/records_yield.tcl SPREADS COLUMNS SEED"
    exit 2
}
lassign $argv spreads_path columns seed

# one column a pair of plan lines and a row of its draws
proc draw_column {spreads nominal select1 leak1} {
    set draws [records::normal_draws 129]
    set reads {}
    set leaks {}
    foreach z [lrange $draws 0 63] {
        lappend reads [records::factor [dict get $spreads read] [dict get $nominal read] $z]
    }
    foreach z [lrange $draws 64 127] {
        lappend leaks [records::factor [dict get $spreads leak] [dict get $nominal leak] $z]
    }
    set offset [expr {[dict get $spreads trip_mean] - [dict get $nominal trip] + [dict get $spreads trip_sigma] * [lindex $draws 128]}]
    set weak [records::least_row $reads]
    set one [records::worst_one_row $reads $leaks $select1 $leak1 $weak]

    set bits [lrepeat 64 1]
    lset bits [expr {63 - $weak}] 0
    set bits [join $bits ""]
    set factors [lmap value [concat $offset $reads $leaks] {format %.6g $value}]
    return [list [list "factors [join $factors { }]" "read $weak $bits 0" "read $one $bits 1"] \
        [list $weak [lindex $reads $weak] $offset]]
}

if {[catch {
    set run [records::setup model_yield]
    set folder [dict get $run folder]
    set parameters [dict get $run parameters]
    set vdd [dict get $run vdd]

    # spreads of this corner, with currents in uA and pA as the leaves' deck prints them
    set row [records::table_row [records::read_table $spreads_path] corner $env(SIGNOFF_CORNER)]
    set spreads [dict create \
        read [dict create fit [dict get $row read_fit] centre [dict get $row read_centre] spread [dict get $row read_spread]] \
        leak [dict create fit [dict get $row leak_fit] centre [dict get $row leak_centre] spread [dict get $row leak_spread]] \
        trip_mean [dict get $row trip_mean_v] trip_sigma [dict get $row trip_sigma_v]]
    if {abs([dict get $row vdd] - $vdd) > 1e-6} {
        error "the spreads were taken at [dict get $row vdd] V, not $vdd V"
    }

    # the model's own values, against which the factors are taken
    set grid [dict get $parameters v_grid]
    set trip [dict get $parameters v_trip]
    set nominal [dict create trip $trip \
        read [expr {[lookup $grid [dict get $parameters i_read] $trip] * 1e6}] \
        leak [expr {[lookup $grid [dict get $parameters i_leak0] $vdd] * 1e12}]]
    set select1 [lookup $grid [dict get $parameters i_select1] $vdd]
    set leak1 [lookup $grid [dict get $parameters i_leak1] $vdd]

    expr {srand($seed)}
    set lines [list [records::plan_schedule [dict get $run schedule] [dict get [dict get $run schedule] tstb]]]
    set drawn {}
    for {set column 0} {$column < $columns} {incr column} {
        lassign [draw_column $spreads $nominal $select1 $leak1] plan draw
        lappend lines {*}$plan
        lappend drawn $draw
    }
    set plan [file join $folder plan.txt]
    records::write_lines $plan $lines
    set reads [records::run_plan [dict get $run binary] [dict get $run params] $plan [file join $folder reads.log]]
    if {[llength $reads] != 2 * $columns} {
        error "[llength $reads] reads for $columns columns"
    }

    # a column fails on a wrong or unknown read, a '0' slack below zero or a '1' margin below zero
    set table {}
    set failing 0
    set slacks {}
    set margins {}
    set unswitched 0
    foreach {zero one} $reads draw $drawn {
        lassign $draw weak read_factor offset
        set margin [expr {[dict get $one rbl] - [dict get $one trip]}]
        lappend margins $margin
        set fails [expr {[dict get $zero got] ne "0" || [dict get $one got] ne "1" || $margin < 0}]
        if {[dict get $zero rbx] < 0} {
            set slack NaN
            set fails 1
            incr unswitched
        } else {
            set slack [expr {[dict get $zero latch] - [dict get $zero rbx]}]
            lappend slacks $slack
            if {$slack < 0} {
                set fails 1
            }
            set slack [format %.4f $slack]
        }
        incr failing $fails
        lappend table [list $weak [format %.5f $read_factor] [format %.5f $offset] [dict get $zero got] [dict get $one got] \
            $slack [format %.5f $margin] $fails]
    }
    records::write_table [file join $folder columns.dat] \
        {weak_row read_factor trip_offset_v zero_read one_read zero_slack_ns margin_one_v fails} $table
    lassign [records::binomial_interval $failing $columns 0.95] low high
} message]} {
    puts stderr $message
    exit 1
}

puts "vdd_v = $vdd"
puts "columns = $columns"
puts "seed = $seed"
puts "failing_columns = $failing"
puts "zero_reads_unswitched = $unswitched"
puts [format "yield_pct = %.4f" [expr {100.0 * ($columns - $failing) / $columns}]]
puts [format "yield_low_pct = %.4f" [expr {100.0 * (1 - $high)}]]
puts [format "yield_high_pct = %.4f" [expr {100.0 * (1 - $low)}]]
if {[llength $slacks] > 0} {
    puts [format "worst_zero_slack_ns = %.4f" [lindex [lsort -real $slacks] 0]]
    puts [format "mean_zero_slack_ns = %.4f" [records::mean $slacks]]
}
if {[llength $slacks] > 1} {
    puts [format "sigma_zero_slack_ns = %.4f" [records::sigma $slacks]]
}
puts [format "worst_margin_one_v = %.5f" [lindex [lsort -real $margins] 0]]
puts [format "mean_margin_one_v = %.5f" [records::mean $margins]]
if {[llength $margins] > 1} {
    puts [format "sigma_margin_one_v = %.5f" [records::sigma $margins]]
}
puts [format "nominal_read_ua = %.5g" [dict get $nominal read]]
puts [format "nominal_leak_pa = %.5g" [dict get $nominal leak]]
puts [format "trip_v = %.5f" $trip]
puts [format "cpu_s = %.1f" [records::cpu_used]]
