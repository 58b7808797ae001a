# measurements shared by the model characterisation and the model comparison

# a finite number as ngspice and the simulators print it; Tcl alone would also take nan and inf
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# the whole text of a file that must be there
proc read_text {path {what file}} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figures printed as "name = value", of the names asked for only
# ngspice's own measure lines share that form, so a line that starts with a name asked for must be
# exactly that name and a plain number, and each name may be printed once
proc printed_figures {text names source} {
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\s*\w+\s*=\s*(\S+)\s*$} $line -> value] || ![is_number $value]} {
            error "$source:$number: garbled figure line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$source:$number: $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc read_columns {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        error "$path: no header of vector names"
    }
    set rows 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: row [expr {$rows + 1}] has [llength $line] values for [llength $names] names"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                error "$path: row [expr {$rows + 1}] holds '$value' under $name"
            }
            dict lappend columns $name $value
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path: $rows rows of data"
    }
    return $columns
}

proc column {columns name} {
    if {![dict exists $columns $name]} {
        error "no vector $name among [dict keys $columns]"
    }
    return [dict get $columns $name]
}

# times at which values cross level, linearly interpolated; direction rise, fall or either
proc crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# the first crossing after a given time
proc crossing_after {times values level direction after} {
    foreach time [crossings $times $values $level $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error "no $direction crossing of $level after $after"
}

# value at a time inside the record, linearly interpolated
proc value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at outside the record"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
}

# table lookup, clamped at both ends
proc lookup {grid table x} {
    if {$x <= [lindex $grid 0]} {
        return [lindex $table 0]
    }
    if {$x >= [lindex $grid end]} {
        return [lindex $table end]
    }
    return [value_at $grid $table $x]
}

# capacitance of a node discharged by a constant current, at each voltage of a grid
# C = I dt / dV over a window of +-half_width, taken where the window lies inside the swing and
# copied from the nearest such point elsewhere
proc discharge_capacitance {times volts current grid half_width} {
    set start [expr {max([lindex $volts 0], [lindex $volts 1])}]
    set floor [lindex [lsort -real $volts] 0]
    set result {}
    set valid {}
    foreach level $grid {
        set high [expr {$level + $half_width}]
        set low [expr {$level - $half_width}]
        if {$high >= $start || $low <= $floor} {
            lappend result {}
            continue
        }
        set t_high [lindex [crossings $times $volts $high fall] 0]
        set t_low [lindex [crossings $times $volts $low fall] 0]
        if {$t_high eq "" || $t_low eq ""} {
            lappend result {}
            continue
        }
        set capacitance [expr {$current * ($t_low - $t_high) / (2.0 * $half_width)}]
        if {$capacitance <= 0} {
            error "discharge of no capacitance at $level V"
        }
        lappend valid [llength $result]
        lappend result $capacitance
    }
    if {[llength $valid] == 0} {
        error "the discharge crossed no point of the grid"
    }
    for {set index 0} {$index < [llength $result]} {incr index} {
        if {[lindex $result $index] ne ""} {
            continue
        }
        set nearest {}
        foreach position $valid {
            set distance [expr {abs($position - $index)}]
            if {$nearest eq "" || $distance < [lindex $nearest 0]} {
                set nearest [list $distance $position]
            }
        }
        lset result $index [lindex $result [lindex $nearest 1]]
    }
    return $result
}

# the largest of |model - reference| / |reference|, in percent
proc worst_relative_error {pairs} {
    if {[llength $pairs] == 0} {
        error "no pairs to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair model reference
        if {$reference == 0} {
            error "reference of zero"
        }
        set error [expr {100.0 * abs($model - $reference) / abs($reference)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# the largest of |model - reference|
proc worst_difference {pairs} {
    if {[llength $pairs] == 0} {
        error "no pairs to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair model reference
        set difference [expr {abs($model - $reference)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# figures of a sequence of reads from waveforms given as a dict of time lists and value lists:
# time, pchb, strobe, rbl, dout and rwl<row>; reads is a list of {row expected_bit}
# access runs from the selected RWL's 50 % rise to DOUT's 50 % transition and is taken only
# where DOUT flips, the '1' level is RBL at the latch instant, and the '0' time runs from
# the same RWL edge to RBL crossing the trip point; an unknown DOUT is given as -1 V and read as x,
# apart from the few millivolts by which a transistor DOUT can dip below VSS
proc measure_reads {waves vdd trip reads} {
    set half [expr {$vdd / 2}]
    set times [dict get $waves time]
    set releases [crossings $times [dict get $waves pchb] $half rise]
    set opens [crossings $times [dict get $waves strobe] $half rise]
    set closes [crossings $times [dict get $waves strobe] $half fall]
    if {[llength $releases] != [llength $reads] || [llength $opens] != [llength $reads] || [llength $closes] != [llength $reads]} {
        error "[llength $releases] precharge releases and [llength $opens] strobes for [llength $reads] reads"
    }
    set result {}
    foreach read $reads release $releases open $opens close $closes {
        lassign $read row expected
        set select [crossing_after $times [dict get $waves rwl$row] $half rise $release]
        if {$select > $open} {
            error "row $row selected after its strobe"
        }
        set dout [dict get $waves dout]
        set before [expr {[value_at $times $dout $open] > $half}]
        set level [value_at $times $dout [expr {$close + 2e-9}]]
        set got [expr {$level > $half}]
        if {$level < -$half} {
            set got x
        }
        set figures [dict create row $row expected $expected got $got]
        if {$got == $expected} {
            if {$before != $expected} {
                dict set figures access [expr {[crossing_after $times $dout $half either $open] - $select}]
            }
            set rbl [dict get $waves rbl]
            if {$expected} {
                dict set figures one_level [value_at $times $rbl $close]
            } else {
                dict set figures zero_time [expr {[crossing_after $times $rbl $trip fall $select] - $select}]
            }
        }
        lappend result $figures
    }
    return $result
}

# trapezoidal integral of a waveform between two times inside the record
proc integral {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "integral from $from to $to outside the record"
    }
    set sum 0.0
    set previous_time $from
    set previous [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $to]
    return [expr {$sum + 0.5 * ($last + $previous) * ($to - $previous_time)}]
}
