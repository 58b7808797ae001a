#!/usr/bin/env tclsh
# model_strobe: the model at the run's corner and supply against the strobe delay, with one
# characterisation for the whole sweep and the figures of each delay in strobe.dat of the run's folder

source [file join [file dirname [info script]] records_lib.tcl]

set delays {}
for {set step 0} {$step <= 12} {incr step} {
    lappend delays [expr {10e-9 + 2.5e-9 * $step}]
}

if {[catch {
    set run [records::setup model_strobe]
    set folder [dict get $run folder]
    set schedule [dict get $run schedule]

    set lines {}
    foreach delay $delays {
        lappend lines [records::plan_schedule $schedule $delay] {*}[records::plan_reads [records::end_reads]]
    }
    set plan [file join $folder plan.txt]
    records::write_lines $plan $lines
    set reads [records::run_plan [dict get $run binary] [dict get $run params] $plan [file join $folder reads.log]]
    set per_delay [llength [records::end_reads]]
    if {[llength $reads] != $per_delay * [llength $delays]} {
        error "[llength $reads] reads for [llength $delays] strobe delays"
    }

    set rows [list "# strobe_ns model_bit_errors zero_errors one_errors zero_reads_unswitched access_ns margin_one_v zero_slack_ns"]
    set errors 0
    foreach delay $delays {
        set figures [records::read_figures [lrange $reads 0 [expr {$per_delay - 1}]]]
        set reads [lrange $reads $per_delay end]
        set row [list [format %g [expr {$delay * 1e9}]]]
        foreach key {errors zero_errors one_errors unswitched} {
            lappend row [dict get $figures $key]
        }
        foreach {key format} {access %.4f margin_one %.5f zero_slack %.4f} {
            if {[dict exists $figures $key]} {
                lappend row [format $format [dict get $figures $key]]
            } else {
                lappend row NaN
            }
        }
        lappend rows [join $row " "]
        incr errors [dict get $figures errors]
    }
    records::write_lines [file join $folder strobe.dat] $rows
} message]} {
    puts stderr $message
    exit 1
}

puts "vdd_v = [dict get $run vdd]"
puts [format "trip_v = %.5f" [dict get [dict get $run parameters] v_trip]]
puts "strobe_delays = [llength $delays]"
puts "model_bit_errors = $errors"
puts [format "cpu_s = %.1f" [records::cpu_used]]
