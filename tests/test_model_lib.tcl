source [file join $root scripts model_replay.tcl]

set cases [file join $root tests cases]

# a ramp from 0 to 1 V over 10 ns, 1 ns a point
proc ramp {} {
    set times {}
    set values {}
    for {set index 0} {$index <= 10} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index / 10.0}]
    }
    return [list $times $values]
}

test "wrdata columns by name" {
    set columns [read_columns [file join $cases model_columns.data]]
    expect_near [lindex [column $columns v(rbl)] 2] 0.6 1e-12
    expect_near [lindex [column $columns time] 1] 1e-9 1e-21
    expect_error {column $columns v(dout)}
}

test "wrdata missing, garbled or ragged fails" {
    expect_error {read_columns [file join $cases no_such_file.data]}
    expect_error {read_columns [file join $cases model_columns_garbled.data]}
    expect_error {read_columns [file join $cases model_columns_ragged.data]}
}

test "crossing of a ramp, by direction" {
    lassign [ramp] times values
    expect_near [lindex [crossings $times $values 0.45 rise] 0] 4.5e-9 1e-15
    if {[llength [crossings $times $values 0.45 fall]] != 0} {
        error "a rising ramp gave a falling crossing"
    }
    set falling [lreverse $values]
    expect_near [crossing_after $times $falling 0.25 fall 0] 7.5e-9 1e-15
    expect_error {crossing_after $times $falling 0.25 rise 0}
    expect_error {crossing_after $times $falling 0.25 fall 8e-9}
}

test "value at a time and the integral of a ramp" {
    lassign [ramp] times values
    expect_near [value_at $times $values 2.5e-9] 0.25 1e-12
    expect_error {value_at $times $values 11e-9}
    expect_near [integral $times $values 0 10e-9] 5e-9 1e-15
    expect_near [integral $times $values 2e-9 4.5e-9] [expr {0.5 * (0.45 * 0.45 - 0.04) * 1e-8}] 1e-15
    expect_error {integral $times $values 4e-9 2e-9}
}

test "table lookup clamps at both ends" {
    expect_near [lookup {0 1 2} {10 20 40} 1.5] 30 1e-12
    expect_near [lookup {0 1 2} {10 20 40} -1] 10 1e-12
    expect_near [lookup {0 1 2} {10 20 40} 3] 40 1e-12
}

# 100 fF above 0.4 V and 50 fF below it, discharged by 4 uA from 0.8 V
test "capacitance from a constant-current discharge" {
    set times {}
    set volts {}
    set time 0.0
    set volt 0.8
    while {$volt > -0.1} {
        lappend times $time
        lappend volts $volt
        set capacitance [expr {$volt > 0.4 ? 100e-15 : 50e-15}]
        set time [expr {$time + 1e-11}]
        set volt [expr {$volt - 4e-6 * 1e-11 / $capacitance}]
    }
    set result [discharge_capacitance $times $volts 4e-6 {0.1 0.2 0.6 0.7 0.9} 0.02]
    expect_near [lindex $result 0] 50e-15 0.5e-15
    expect_near [lindex $result 1] 50e-15 0.5e-15
    expect_near [lindex $result 2] 100e-15 1e-15
    expect_near [lindex $result 3] 100e-15 1e-15
    expect_near [lindex $result 4] 100e-15 1e-15
    expect_error {discharge_capacitance $times [lreverse $volts] 4e-6 {0.5} 0.02}
}

test "worst errors in both orders" {
    expect_near [worst_relative_error {{11 10} {8 10}}] 20 1e-9
    expect_near [worst_relative_error {{8 10} {11 10}}] 20 1e-9
    expect_near [worst_difference {{0.81 0.80} {0.78 0.80}}] 0.02 1e-12
    expect_near [worst_difference {{0.78 0.80} {0.81 0.80}}] 0.02 1e-12
    expect_near [worst_of {{3 5} {4 2}} 1] 5 0
    expect_near [worst_of {{4 2} {3 5}} 1] 5 0
    expect_near [least_of {{3 5} {4 2}} 0] 3 0
    expect_near [least_of {{4 2} {3 5}} 0] 3 0
    expect_error {worst_relative_error {}}
    expect_error {worst_relative_error {{1 0}}}
}

# one '0' read then one '1' read at 1 V: RWL at 5 ns, RBL reaching the 0.5 V trip 3 ns later,
# strobe from 20 to 25 ns, DOUT falling at 22 ns and rising at 22.5 ns of the second read
proc two_reads {} {
    set waves [dict create]
    foreach name {time pchb strobe rwl0 rwl63 rbl dout} {
        dict set waves $name {}
    }
    for {set step 0} {$step <= 1200} {incr step} {
        set time [expr {$step * 5e-11}]
        set local [expr {fmod($time, 30e-9)}]
        set read [expr {int($time / 30e-9)}]
        set pchb [expr {$local >= 2e-9 && $local < 27e-9 ? 1.0 : 0.0}]
        set strobe [expr {$local >= 20e-9 && $local < 25e-9 ? 1.0 : 0.0}]
        set select [expr {$local >= 5e-9 && $local < 26e-9 ? 1.0 : 0.0}]
        set rbl 0.95
        if {$read == 0 && $local >= 5e-9 && $local < 27e-9} {
            set rbl [expr {max(0.0, 0.95 - 0.15e9 * ($local - 5e-9))}]
        }
        if {$read == 0} {
            set dout [expr {$local < 22e-9 ? 1.0 : 0.0}]
        } else {
            set dout [expr {$local < 22.5e-9 ? 0.0 : 1.0}]
        }
        dict lappend waves time $time
        dict lappend waves pchb $pchb
        dict lappend waves strobe $strobe
        dict lappend waves rwl63 [expr {$read == 0 ? $select : 0.0}]
        dict lappend waves rwl0 [expr {$read == 1 ? $select : 0.0}]
        dict lappend waves rbl $rbl
        dict lappend waves dout $dout
    }
    return $waves
}

test "figures of a '0' and a '1' read" {
    set figures [measure_reads [two_reads] 1.0 0.5 {{63 0} {0 1}}]
    set zero [lindex $figures 0]
    set one [lindex $figures 1]
    expect_near [dict get $zero got] 0 0
    expect_near [dict get $zero zero_time] 3e-9 0.06e-9
    expect_near [dict get $zero access] 17e-9 0.06e-9
    expect_near [dict get $one got] 1 0
    expect_near [dict get $one access] 17.5e-9 0.06e-9
    expect_near [dict get $one one_level] 0.95 1e-9
    if {[dict exists $one zero_time] || [dict exists $zero one_level]} {
        error "a figure of the other value"
    }
}

test "an unknown DOUT is neither 0 nor 1" {
    set waves [two_reads]
    set dout {}
    foreach time [dict get $waves time] value [dict get $waves dout] {
        lappend dout [expr {$time > 20e-9 && $time < 30e-9 ? -1.0 : $value == 0 ? -0.001 : $value}]
    }
    dict set waves dout $dout
    set figures [measure_reads $waves 1.0 0.5 {{63 0} {0 1}}]
    if {[dict get [lindex $figures 0] got] ne "x" || [dict exists [lindex $figures 0] access]} {
        error "got [lindex $figures 0]"
    }
    expect_near [dict get [lindex $figures 1] got] 1 0
}

test "a wrong read gives no figures" {
    set figures [measure_reads [two_reads] 1.0 0.5 {{63 1} {0 1}}]
    expect_near [dict get [lindex $figures 0] got] 0 0
    if {[dict exists [lindex $figures 0] access]} {
        error "access of a wrong read"
    }
    expect_error {measure_reads [two_reads] 1.0 0.5 {{63 0}}}
}

test "model trace read back on the stimulus' time axis" {
    set stimulus [dict create time {0 1e-8 2e-8} pchb {0 1 1} strobe {0 0 1} rwl0 {0 0 0} rwl63 {0 1 1}]
    set waves [read_trace [file join $cases model_trace.txt] 1.0 $stimulus]
    expect_near [value_at [dict get $waves time] [dict get $waves dout] 0.5e-8] 0.0 1e-12
    expect_near [value_at [dict get $waves time] [dict get $waves dout] 1.5e-8] 1.0 1e-12
    expect_near [crossing_after [dict get $waves time] [dict get $waves dout] 0.5 rise 0] 1.2e-8 0.6e-9
    expect_near [lindex [dict get $waves dout] end] -1.0 1e-12
    expect_error {read_trace [file join $cases model_trace_garbled.txt] 1.0 $stimulus}
    expect_error {read_trace [file join $cases no_such_trace.txt] 1.0 $stimulus}
}

source [file join $root scripts model_characterise.tcl]

test "storage nodes of an extracted column from the read port" {
    set cells [extracted_cells [file join $cases model_column_flat.spice] 2]
    if {[dict get $cells 0] ne {net_c net_b} || [dict get $cells 1] ne {net_e net_f}} {
        error "got $cells"
    }
    expect_error {extracted_cells [file join $cases model_column_no_n2.spice] 2}
    expect_error {extracted_cells [file join $cases model_column_flat.spice] 3}
    expect_error {extracted_cells [file join $cases no_such_column.spice] 2}
    if {[dict size [extracted_cells [file join $cases model_columns.data] 2]] != 0} {
        error "a file without the column gave storage nodes"
    }
}
