#!/usr/bin/env tclsh
# model_supply: the model at the run's corner and supply on the read schedule of the timing table

source [file join [file dirname [info script]] records_lib.tcl]

if {[catch {
    set run [records::setup model_supply]
    set folder [dict get $run folder]
    set schedule [dict get $run schedule]

    set plan [file join $folder plan.txt]
    records::write_lines $plan [list [records::plan_schedule $schedule [dict get $schedule tstb]] \
        {*}[records::plan_reads [records::end_reads]]]
    set reads [records::run_plan [dict get $run binary] [dict get $run params] $plan [file join $folder reads.log]]
    set figures [records::read_figures $reads]
} message]} {
    puts stderr $message
    exit 1
}

# a wrong or unknown read is a result, and leaves out only the figures that it has no value for
set parameters [dict get $run parameters]
puts "vdd_v = [dict get $run vdd]"
puts [format "tstb_ns = %.4g" [expr {[dict get $schedule tstb] * 1e9}]]
puts [format "trip_v = %.5f" [dict get $parameters v_trip]]
puts [format "t_wordline_ns = %.4f" [expr {[dict get $parameters t_wordline] * 1e9}]]
puts "model_bit_errors = [dict get $figures errors]"
puts "zero_errors = [dict get $figures zero_errors]"
puts "one_errors = [dict get $figures one_errors]"
puts "zero_reads_unswitched = [dict get $figures unswitched]"
foreach {name key format} {access_ns access %.4f margin_one_v margin_one %.5f zero_slack_ns zero_slack %.4f} {
    if {[dict exists $figures $key]} {
        puts "$name = [format $format [dict get $figures $key]]"
    }
}
puts [format "cpu_s = %.1f" [records::cpu_used]]
