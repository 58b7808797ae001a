# measurements, statistics and model runs shared by the records benches and their collection

source [file join [file dirname [info script]] model_characterise.tcl]

# tcllib (Debian package tcllib): mean, sample sigma and median from math::statistics, the normal
# distribution from math::special's erfc
package require math::statistics
package require math::special

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable schedule_names {tstb tstrobe trelease tprecharge twrite tgap}
    variable read_fields {index row expected got before rwl open latch dout rbx rbl trip}
}

# schedule times in seconds, from the log of benches/records/schedule.sp
proc records::parse_schedule {text} {
    variable schedule_names
    set times [printed_figures $text $schedule_names schedule]
    foreach name $schedule_names {
        if {![dict exists $times $name]} {
            error "schedule: no $name"
        }
        if {[dict get $times $name] <= 0} {
            error "schedule: $name = [dict get $times $name] is not a time"
        }
    }
    return $times
}

# the timing table at one supply, through ngspice so that the table is read where it is written
proc records::schedule {folder vdd} {
    variable root
    set deck [file join $folder schedule.top.sp]
    set channel [open $deck w]
    puts $channel "records schedule"
    puts $channel ".param vdd = $vdd"
    puts $channel ".include [file join $root benches records schedule.sp]"
    puts $channel ".end"
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set log [file join $folder schedule.log]
    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $previous
    set text [read_text $log]
    if {$failed || [regexp -line {^\s*Error} $text]} {
        error "ngspice failed on the schedule, see $log"
    }
    return [parse_schedule $text]
}

# the schedule line of a plan, in ns, with the strobe delay given apart for the strobe sweep
proc records::plan_schedule {schedule strobe_delay} {
    return [format "schedule %.6g %.6g %.6g %.6g" [expr {[dict get $schedule trelease] * 1e9}] \
        [expr {$strobe_delay * 1e9}] [expr {[dict get $schedule tstrobe] * 1e9}] \
        [expr {[dict get $schedule tprecharge] * 1e9}]]
}

# 64 bits, row 63 first, every row holding the background but the one given
proc records::bits {row value background} {
    set bits [lrepeat 64 $background]
    lset bits [expr {63 - $row}] $value
    return [join $bits ""]
}

# rows 0 and 63 over all-0 and all-1 backgrounds, ordered so that DOUT flips on every read
proc records::end_reads {} {
    set reads {}
    foreach background {0 1} {
        foreach {row value} {0 0 63 1 63 0 0 1} {
            lappend reads [list $row $value $background]
        }
    }
    return $reads
}

proc records::plan_reads {reads} {
    set lines {}
    foreach read $reads {
        lassign $read row value background
        lappend lines "read $row [bits $row $value $background] $value"
    }
    return $lines
}

proc records::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the reads printed by benches/records/model_reads.sv, times in ns and levels in V
proc records::parse_reads {text} {
    variable read_fields
    set reads {}
    set done {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^done\s+(\d+)\s*$} $line -> done]} {
            continue
        }
        if {![string match "read *" $line]} {
            continue
        }
        set values [lrange $line 1 end]
        if {[llength $values] != [llength $read_fields]} {
            error "reads line $number: [llength $values] fields, expected [llength $read_fields]"
        }
        set read [dict create]
        foreach name $read_fields value $values {
            if {$name in {got before}} {
                if {$value ni {0 1 x z}} {
                    error "reads line $number: $name is '$value'"
                }
            } elseif {![is_number $value]} {
                error "reads line $number: $name is '$value'"
            }
            dict set read $name $value
        }
        if {[dict get $read index] != [llength $reads]} {
            error "reads line $number: read [dict get $read index] out of order"
        }
        lappend reads $read
    }
    if {$done eq ""} {
        error "the model run did not finish its plan"
    }
    if {$done != [llength $reads]} {
        error "the model run reports $done reads and printed [llength $reads]"
    }
    return $reads
}

# figures of a set of reads, each present only where it is defined
# errors counts wrong and unknown reads, and zero_errors and one_errors split them by the stored bit.
# access is the worst RWL to DOUT time of the right reads that flipped DOUT. margin_one is the least
# RBL above the trip point at the latch instant over the '1' reads. zero_slack is the least time from
# RBX rising to the latch instant over the '0' reads, and is left out when a '0' read never switched
# RBX (counted in unswitched).
proc records::read_figures {reads} {
    if {[llength $reads] == 0} {
        error "no reads"
    }
    set errors {0 0}
    set unswitched 0
    set figures [dict create]
    foreach read $reads {
        dict with read {}
        if {$got ne $expected} {
            lset errors $expected [expr {[lindex $errors $expected] + 1}]
        } elseif {$before ne $expected} {
            if {$dout < 0} {
                error "read $index: DOUT flipped without a DOUT edge"
            }
            set access [expr {$dout - $rwl}]
            if {![dict exists $figures access] || $access > [dict get $figures access]} {
                dict set figures access $access
            }
        }
        if {$expected == 1} {
            set margin [expr {$rbl - $trip}]
            if {![dict exists $figures margin_one] || $margin < [dict get $figures margin_one]} {
                dict set figures margin_one $margin
            }
        } elseif {$rbx < 0} {
            incr unswitched
        } else {
            set slack [expr {$latch - $rbx}]
            if {![dict exists $figures zero_slack] || $slack < [dict get $figures zero_slack]} {
                dict set figures zero_slack $slack
            }
        }
    }
    if {$unswitched > 0 && [dict exists $figures zero_slack]} {
        dict unset figures zero_slack
    }
    dict set figures errors [expr {[lindex $errors 0] + [lindex $errors 1]}]
    dict set figures zero_errors [lindex $errors 0]
    dict set figures one_errors [lindex $errors 1]
    dict set figures unswitched $unswitched
    return $figures
}

# the model and the records testbench, compiled once a run
proc records::compile {folder} {
    variable root
    set binary [file join $folder model_reads.vvp]
    exec iverilog -g2012 -o $binary [file join $root model rocky_column.sv] \
        [file join $root benches records model_reads.sv] 2>@1
    return $binary
}

proc records::run_plan {binary params plan log} {
    if {[catch {exec vvp -n $binary +params=$params +plan=$plan > $log 2>@1}]} {
        error "the model run stopped, see $log"
    }
    return [parse_reads [read_text $log]]
}

# environment of a command bench, characterisation and schedule at its corner and supply
proc records::setup {bench} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$bench: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set params [file join $folder model.params]
    if {[catch {characterise $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd \
                    $env(SIGNOFF_CORNER) $env(SIGNOFF_TEMP) $params} parameters]} {
        error "$bench: characterisation failed: $parameters"
    }
    return [dict create folder $folder vdd $vdd params $params parameters $parameters \
        schedule [schedule $folder $vdd] binary [compile $folder]]
}

# a table of whitespace-separated columns under a header line "# name name ...", as a list of dicts
proc records::read_table {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "#" || [llength $header] < 2} {
        error "$path: no header of column names"
    }
    set names [lrange $header 1 end]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path line $number: [llength $line] fields for [llength $names] names"
        }
        set row [dict create]
        foreach name $names value $line {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# rows as lists of values, where an empty row leaves a blank line between the curves of a plot
proc records::write_table {path names rows} {
    set lines [list "# [join $names { }]"]
    foreach row $rows {
        if {[llength $row] != 0 && [llength $row] != [llength $names]} {
            error "row '$row' does not match the columns $names"
        }
        lappend lines [join $row " "]
    }
    write_lines $path $lines
}

# the one row of a table whose key column holds a value
proc records::table_row {rows key value} {
    set found {}
    foreach row $rows {
        if {[dict exists $row $key] && [dict get $row $key] eq $value} {
            if {$found ne ""} {
                error "two rows with $key $value"
            }
            set found $row
        }
    }
    if {$found eq ""} {
        error "no row with $key $value"
    }
    return $found
}

# CPU time of this process and of the children it has waited for, from a line of /proc/PID/stat
# in clock ticks of 10 ms, where the command name in parentheses may hold spaces
proc records::cpu_seconds {stat} {
    if {![regexp {^\d+ \(.*\) (.*)$} [string trim $stat] -> rest]} {
        error "unreadable process status '$stat'"
    }
    set fields [split $rest " "]
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is entier -strict $value]} {
            error "unreadable process status '$stat'"
        }
        incr ticks $value
    }
    return [expr {$ticks / 100.0}]
}

proc records::cpu_used {} {
    return [cpu_seconds [read_text /proc/[pid]/stat]]
}

# statistics

proc records::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [::math::statistics::mean $values]
}

# sample standard deviation
proc records::sigma {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values give no sigma"
    }
    return [::math::statistics::stdev $values]
}

proc records::median {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [::math::statistics::median $values]
}

# standard normal distribution, P(Z <= x), from the complementary error function, which is taken
# at positive arguments only (math::special::erfc returns 0 in place of 2 from -10 down)
proc records::normal_cdf {x} {
    set tail [expr {0.5 * [::math::special::erfc [expr {abs($x) / sqrt(2.0)}]]}]
    return [expr {$x < 0 ? $tail : 1.0 - $tail}]
}

# inverse of the standard normal distribution, by bisection of normal_cdf to 1e-12
# (math::statistics::Inverse-cdf-normal is 1e-3 off at 0.975, so it is not used)
proc records::normal_quantile {p} {
    if {$p <= 0 || $p >= 1} {
        error "no normal quantile of $p"
    }
    set low -10.0
    set high 10.0
    while {$high - $low > 1e-12} {
        set x [expr {0.5 * ($low + $high)}]
        if {[normal_cdf $x] < $p} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# correlation of the sorted values with the normal quantiles of their ranks (Blom's positions),
# which is closer to 1 the straighter the normal probability plot is
proc records::normal_fit {values} {
    set count [llength $values]
    if {$count < 3} {
        error "$count values are too few for a fit"
    }
    set quantiles {}
    for {set rank 1} {$rank <= $count} {incr rank} {
        lappend quantiles [normal_quantile [expr {($rank - 0.375) / ($count + 0.25)}]]
    }
    set sorted [lsort -real $values]
    set mean_x [mean $sorted]
    set mean_q [mean $quantiles]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $sorted q $quantiles {
        set sxy [expr {$sxy + ($x - $mean_x) * ($q - $mean_q)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set syy [expr {$syy + ($q - $mean_q) ** 2}]
    }
    if {$sxx == 0} {
        error "the values do not spread"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# normal or log-normal spread of positive values, whichever probability plot is straighter, with
# centre and spread the mean and sigma of the values or of their logarithms
proc records::spread {values} {
    foreach value $values {
        if {![is_number $value] || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }
    set logs [lmap value $values {expr {log($value)}}]
    set linear [normal_fit $values]
    set logarithmic [normal_fit $logs]
    if {$logarithmic > $linear} {
        return [dict create fit lognormal centre [mean $logs] spread [sigma $logs] \
            fit_normal $linear fit_lognormal $logarithmic]
    }
    return [dict create fit normal centre [mean $values] spread [sigma $values] \
        fit_normal $linear fit_lognormal $logarithmic]
}

# a factor drawn from a spread, relative to a nominal value, from a standard normal draw
proc records::factor {spread nominal z} {
    set centre [dict get $spread centre]
    set width [dict get $spread spread]
    switch [dict get $spread fit] {
        normal {
            return [expr {($centre + $width * $z) / $nominal}]
        }
        lognormal {
            return [expr {exp($centre + $width * $z) / $nominal}]
        }
        default {
            error "unknown fit [dict get $spread fit]"
        }
    }
}

# standard normal draws, Box-Muller on Tcl's seeded generator
proc records::normal_draws {count} {
    set draws {}
    while {[llength $draws] < $count} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        lappend draws [expr {$radius * cos(6.283185307179586 * $v)}] [expr {$radius * sin(6.283185307179586 * $v)}]
    }
    return [lrange $draws 0 [expr {$count - 1}]]
}

# the row of the least value, the first one on a tie
proc records::least_row {values} {
    set best 0
    for {set row 1} {$row < [llength $values]} {incr row} {
        if {[lindex $values $row] < [lindex $values $best]} {
            set best $row
        }
    }
    return $best
}

# the row whose '1' read sees the most current off RBL: its own select current against the
# leakage of the other rows, which is the column's leakage less its own
proc records::worst_one_row {read_factors leak_factors select1 leak1 skip} {
    set best -1
    set row 0
    foreach read $read_factors leak $leak_factors {
        if {$row != $skip} {
            set pull [expr {$read * $select1 - $leak * $leak1}]
            if {$best < 0 || $pull > $best_pull} {
                set best $row
                set best_pull $pull
            }
        }
        incr row
    }
    return $best
}

# binomial probability P(X <= k) for n trials of probability p, summed in logarithms
# (math::statistics has no binomial distribution, and its incomplete beta function raises a domain
# error at 10,000 trials, so the interval below is not taken from its beta distribution)
proc records::binomial_cdf {k n p} {
    if {$p <= 0} {
        return 1.0
    }
    if {$p >= 1} {
        return [expr {$k >= $n ? 1.0 : 0.0}]
    }
    set term [expr {$n * log(1.0 - $p)}]
    set ratio [expr {log($p) - log(1.0 - $p)}]
    set largest $term
    set terms [list $term]
    for {set i 0} {$i < $k} {incr i} {
        set term [expr {$term + log(double($n - $i) / ($i + 1)) + $ratio}]
        lappend terms $term
        if {$term > $largest} {
            set largest $term
        }
    }
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + exp($term - $largest)}]
    }
    return [expr {min(1.0, exp($largest) * $sum)}]
}

# exact (Clopper-Pearson) two-sided interval of a failure probability, k failures in n
proc records::binomial_interval {k n confidence} {
    if {$n <= 0 || $k < 0 || $k > $n} {
        error "$k failures in $n trials"
    }
    set tail [expr {(1.0 - $confidence) / 2}]
    set high 1.0
    if {$k < $n} {
        set below 0.0
        set above 1.0
        for {set step 0} {$step < 100} {incr step} {
            set p [expr {0.5 * ($below + $above)}]
            if {[binomial_cdf $k $n $p] > $tail} {
                set below $p
            } else {
                set above $p
            }
        }
        set high $below
    }
    set low 0.0
    if {$k > 0} {
        set below 0.0
        set above 1.0
        for {set step 0} {$step < 100} {incr step} {
            set p [expr {0.5 * ($below + $above)}]
            if {1.0 - [binomial_cdf [expr {$k - 1}] $n $p] < $tail} {
                set below $p
            } else {
                set above $p
            }
        }
        set low $above
    }
    return [list $low $high]
}
