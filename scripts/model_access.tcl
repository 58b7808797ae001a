#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_characterise.tcl]
source [file join [file dirname [info script]] model_replay.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model_access: $name is not set"
        exit 1
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set vdd $env(SIGNOFF_VDD)

# row 0 holds 1 and row 63 holds 0, read as row 63, row 0, row 63 over each background
set reads {{63 0} {0 1} {63 0}}
set backgrounds {0 1}

if {[catch {
    set parameters [characterise $folder $header $netlist $vdd $env(SIGNOFF_CORNER) $env(SIGNOFF_TEMP) [file join $folder model.params]]
    set trip [dict get $parameters v_trip]

    # transistors
    set state [file join $folder state.spice]
    write_state $state $netlist
    run_deck $folder column_reads $header $netlist {} $state

    # model
    set binary [file join $folder replay.vvp]
    exec iverilog -g2012 -o $binary [file join $root model rocky_column.sv] [file join $root benches model_access replay.sv] 2>@1
    set transistor_reads {}
    set model_reads {}
    foreach background $backgrounds {
        set columns [read_columns [file join $folder reads_$background.data]]
        set waves [dict create time [column $columns time]]
        foreach {name vector} {pchb v(pchb) strobe v(strobe) rwl0 v(rwl0) rwl63 v(rwl63) rbl v(rbl) dout v(dout)} {
            dict set waves $name [column $columns $vector]
        }
        lappend transistor_reads {*}[measure_reads $waves $vdd $trip $reads]

        set stimulus [file join $folder stimulus_$background.txt]
        set trace [file join $folder trace_$background.txt]
        write_stimulus $stimulus $waves $vdd $background
        set log [file join $folder replay_$background.log]
        if {[catch {exec vvp -n $binary +params=[file join $folder model.params] +stimulus=$stimulus +trace=$trace > $log 2>@1}]} {
            error "the model's replay failed, see $log"
        }
        lappend model_reads {*}[measure_reads [read_trace $trace $vdd $waves] $vdd $trip $reads]
    }
} message]} {
    puts stderr "model_access: $message"
    exit 1
}

# comparison over the reads that both got right
set errors 0
set model_errors 0
set access {}
set one_level {}
set zero_time {}
foreach transistor $transistor_reads model $model_reads {
    if {[dict get $transistor got] != [dict get $transistor expected]} {
        incr errors
        continue
    }
    if {[dict get $model got] != [dict get $model expected]} {
        incr model_errors
        continue
    }
    foreach {name list} {access access one_level one_level zero_time zero_time} {
        if {[dict exists $transistor $name] && [dict exists $model $name]} {
            lappend $list [list [dict get $model $name] [dict get $transistor $name]]
        }
    }
}
if {$errors > 0} {
    puts stderr "model_access: $errors wrong reads of the extracted column, so there is nothing to compare with"
    exit 1
}
puts "model_bit_errors = $model_errors"
if {[llength $access] == 0 || [llength $one_level] == 0 || [llength $zero_time] == 0} {
    puts stderr "model_access: no read left to compare"
    exit 1
}

puts [format "error_pct = %.3f" [worst_relative_error $access]]
puts [format "one_level_error_mv = %.3f" [expr {1000 * [worst_difference $one_level]}]]
puts [format "zero_time_error_pct = %.3f" [worst_relative_error $zero_time]]
puts [format "access_ns = %.4f" [expr {1e9 * [worst_of $access 1]}]]
puts [format "model_access_ns = %.4f" [expr {1e9 * [worst_of $access 0]}]]
puts [format "one_level_v = %.5f" [least_of $one_level 1]]
puts [format "model_one_level_v = %.5f" [least_of $one_level 0]]
puts [format "zero_time_ns = %.4f" [expr {1e9 * [worst_of $zero_time 1]}]]
puts [format "model_zero_time_ns = %.4f" [expr {1e9 * [worst_of $zero_time 0]}]]
puts [format "trip_v = %.5f" $trip]
