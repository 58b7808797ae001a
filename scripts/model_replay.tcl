# the column's reads on transistors and on the model, in a common form

source [file join [file dirname [info script]] model_characterise.tcl]

# edges of a transistor run as the model's stimulus
proc write_stimulus {path waves vdd background} {
    set half [expr {$vdd / 2}]
    set times [dict get $waves time]
    set events {}
    foreach signal {pchb strobe rwl0 rwl63} {
        foreach time [crossings $times [dict get $waves $signal] $half rise] {
            lappend events [list $time $signal 1]
        }
        foreach time [crossings $times [dict get $waves $signal] $half fall] {
            lappend events [list $time $signal 0]
        }
    }
    set bits ""
    for {set row 63} {$row >= 0} {incr row -1} {
        append bits [bit_of $row $background]
    }
    set channel [open $path w]
    puts $channel "bits $bits"
    foreach event [lsort -real -index 0 $events] {
        puts $channel [join $event " "]
    }
    puts $channel "[lindex $times end] stop 0"
    close $channel
}

# the model's trace as waveforms: RBL samples, and DOUT as steps between its events (x as -1)
proc read_trace {path vdd stimulus_waves} {
    set channel [open $path]
    set rbl_times {}
    set rbl {}
    set dout_times {}
    set dout {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[llength $line] != 3} {
            error "$path: unreadable line '$line'"
        }
        lassign $line kind time value
        if {![is_number $time]} {
            error "$path: unreadable time '$time'"
        }
        switch $kind {
            rbl {
                if {![is_number $value]} {
                    error "$path: unreadable RBL '$value'"
                }
                lappend rbl_times $time
                lappend rbl $value
            }
            dout {
                switch $value {
                    0 {set level 0.0}
                    1 {set level $vdd}
                    default {set level -1.0}
                }
                if {[llength $dout] > 0} {
                    lappend dout_times $time
                    lappend dout [lindex $dout end]
                }
                lappend dout_times $time
                lappend dout $level
            }
            default {
                error "$path: unknown trace line '$line'"
            }
        }
    }
    close $channel
    if {[llength $rbl] < 2 || [llength $dout] == 0} {
        error "$path: no RBL or DOUT in the trace"
    }
    set dout_times [linsert $dout_times 0 0.0]
    set dout [linsert $dout 0 [lindex $dout 0]]
    lappend dout_times [lindex $rbl_times end]
    lappend dout [lindex $dout end]

    # the edges are resampled on the RBL grid, so that one time axis serves every signal
    set waves [dict create time $rbl_times rbl $rbl]
    set stimulus_times [dict get $stimulus_waves time]
    foreach signal {pchb strobe rwl0 rwl63} {
        set values {}
        foreach time $rbl_times {
            lappend values [lookup $stimulus_times [dict get $stimulus_waves $signal] $time]
        }
        dict set waves $signal $values
    }
    set values {}
    foreach time $rbl_times {
        lappend values [step_at $dout_times $dout $time]
    }
    dict set waves dout $values
    return $waves
}

# last value of a step waveform at or before a time
proc step_at {times values at} {
    set result [lindex $values 0]
    foreach time $times value $values {
        if {$time > $at} {
            break
        }
        set result $value
    }
    return $result
}

proc worst_of {pairs side} {
    set values {}
    foreach pair $pairs {
        lappend values [lindex $pair $side]
    }
    return [lindex [lsort -real $values] end]
}
proc least_of {pairs side} {
    set values {}
    foreach pair $pairs {
        lappend values [lindex $pair $side]
    }
    return [lindex [lsort -real $values] 0]
}

