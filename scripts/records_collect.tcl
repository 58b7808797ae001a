#!/usr/bin/env tclsh
# usage: tclsh scripts/records_collect.tcl supply|yield TABLE OUT
#        tclsh scripts/records_collect.tcl strobe TABLE LIMITS OUT
#        tclsh scripts/records_collect.tcl spread TABLE SAMPLES OUT
# OUT is the --out folder of one signoff sim run. A run that printed no figures stays in the tables
# as a failed point, and its last log line is printed as the reason.

source [file join [file dirname [info script]] records_lib.tcl]

namespace eval records::collect {
    variable corners {tt ss_cold ff_hot fs_cold sf_cold}
    variable supply_figures {tstb_ns trip_v t_wordline_ns model_bit_errors zero_errors one_errors zero_reads_unswitched access_ns margin_one_v zero_slack_ns cpu_s}
    variable strobe_columns {strobe_ns model_bit_errors zero_errors one_errors zero_reads_unswitched access_ns margin_one_v zero_slack_ns}
    variable yield_figures {columns seed failing_columns zero_reads_unswitched yield_pct yield_low_pct yield_high_pct worst_zero_slack_ns mean_zero_slack_ns sigma_zero_slack_ns worst_margin_one_v mean_margin_one_v sigma_margin_one_v nominal_read_ua nominal_leak_pa trip_v cpu_s}
    variable spread_figures {flipped_cells i_read_ua i_leak_pa trip_v}
}

# runs of one bench, as corner, supply, sample (or {}) and folder, in corner order then by supply
proc records::collect::runs {out bench} {
    variable corners
    set runs {}
    foreach folder [glob -nocomplain -types d [file join $out spec $bench *]] {
        if {![regexp {^(.+)_vdd_([0-9.]+)(_sample_(\d+))?$} [file tail $folder] -> corner vdd - sample]} {
            error "$folder: no corner and supply in the run's name"
        }
        if {$corner ni $corners} {
            error "$folder: unknown corner $corner"
        }
        lappend runs [list [lsearch $corners $corner] $corner $vdd $sample $folder]
    }
    if {[llength $runs] == 0} {
        error "no run of $bench in $out"
    }
    set sorted [lsort -integer -index 0 [lsort -real -index 2 [lsort -dictionary -index 3 $runs]]]
    return [lmap run $sorted {lrange $run 1 end}]
}

# the last line of a log that says something, as the reason of a failed run
proc records::collect::reason {path} {
    if {![file isfile $path]} {
        return "no log"
    }
    set lines [lmap line [split [read_text $path] \n] {string trim $line}]
    set lines [lsearch -all -inline -not -exact $lines ""]
    if {[llength $lines] == 0} {
        return "empty log"
    }
    return [lindex $lines end]
}

# figures of a run, or {} when the run did not print its gate figure
proc records::collect::run_figures {path names gate vdd} {
    if {![file isfile $path]} {
        return {}
    }
    set figures [printed_figures [read_text $path] [concat vdd_v $names] $path]
    if {![dict exists $figures $gate]} {
        return {}
    }
    if {![dict exists $figures vdd_v] || abs([dict get $figures vdd_v] - $vdd) > 1e-6} {
        error "$path: the run was not made at $vdd V"
    }
    return $figures
}

proc records::collect::values {figures names} {
    set values {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend values [dict get $figures $name]
        } else {
            lappend values NaN
        }
    }
    return $values
}

# blank lines between the corners, so that each is a curve of its own
proc records::collect::curves {rows} {
    set result {}
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] ne $previous} {
            lappend result {} {}
        }
        set previous [lindex $row 0]
        lappend result $row
    }
    return $result
}

proc records::collect::status {figures} {
    if {[dict size $figures] == 0} {
        return run_failed
    }
    if {[dict get $figures model_bit_errors] > 0} {
        return wrong_reads
    }
    return ok
}

proc records::collect::supply {table out} {
    variable supply_figures
    set rows {}
    set failed {}
    foreach run [runs $out model_supply] {
        lassign $run corner vdd sample folder
        set log [file join $folder command.log]
        set figures [run_figures $log $supply_figures model_bit_errors $vdd]
        foreach name {access_ns margin_one_v zero_slack_ns} {
            if {[dict size $figures] > 0 && [dict get $figures model_bit_errors] == 0 && ![dict exists $figures $name]} {
                error "$log: no $name although every read is right"
            }
        }
        set status [status $figures]
        if {$status eq "run_failed"} {
            lappend failed "$corner at $vdd V: [reason $log]"
        }
        lappend rows [list $corner $vdd $status {*}[values $figures $supply_figures]]
    }
    records::write_table $table [list corner vdd status {*}$supply_figures] [curves $rows]
    return $failed
}

proc records::collect::strobe {table out} {
    variable strobe_columns
    set rows {}
    set failed {}
    foreach run [runs $out model_strobe] {
        lassign $run corner vdd sample folder
        set log [file join $folder command.log]
        set figures [run_figures $log {strobe_delays model_bit_errors cpu_s} model_bit_errors $vdd]
        if {[dict size $figures] == 0} {
            lappend failed "$corner at $vdd V: [reason $log]"
            lappend rows [list $corner $vdd run_failed {*}[lrepeat [llength $strobe_columns] NaN]]
            continue
        }
        set points [records::read_table [file join $folder strobe.dat]]
        if {[llength $points] != [dict get $figures strobe_delays]} {
            error "$folder: [llength $points] strobe delays in strobe.dat, the run swept [dict get $figures strobe_delays]"
        }
        set errors 0
        foreach point $points {
            set values [values $point $strobe_columns]
            foreach value $values {
                if {$value ne "NaN" && ![is_number $value]} {
                    error "$folder/strobe.dat: '$value' is not a number"
                }
            }
            lappend rows [list $corner $vdd [status $point] {*}$values]
            incr errors [dict get $point model_bit_errors]
        }
        if {$errors != [dict get $figures model_bit_errors]} {
            error "$folder: $errors wrong reads in strobe.dat, [dict get $figures model_bit_errors] in the log"
        }
    }
    records::write_table $table [list corner vdd status {*}$strobe_columns] [curves $rows]
    return $failed
}

# per corner, the shortest swept strobe delay from which every '0' read is right, and the longest
# up to which every '1' read is right, with NaN where a side fails over the whole sweep
proc records::collect::strobe_limits {table rows} {
    variable corners
    set limits {}
    foreach corner $corners {
        set points [lsearch -all -inline -index 0 $rows $corner]
        if {[llength $points] == 0} {
            continue
        }
        if {[lsearch -index 2 $points run_failed] >= 0} {
            lappend limits [list $corner run_failed NaN NaN]
            continue
        }
        set points [lsort -real -index 3 $points]
        set zero NaN
        foreach point [lreverse $points] {
            if {[lindex $point 5] > 0} {
                break
            }
            set zero [lindex $point 3]
        }
        set one NaN
        foreach point $points {
            if {[lindex $point 6] > 0} {
                break
            }
            set one [lindex $point 3]
        }
        lappend limits [list $corner ok $zero $one]
    }
    records::write_table $table {corner status zero_from_ns one_up_to_ns} $limits
}

proc records::collect::spread {table samples_table out} {
    variable spread_figures
    set samples {}
    set failed {}
    set groups {}
    array set group {}
    foreach run [runs $out cell_spread] {
        lassign $run corner vdd sample folder
        if {$sample eq ""} {
            error "$folder: a run without mismatch"
        }
        set log [file join $folder run.log]
        set figures [run_figures_plain $log $spread_figures]
        if {![dict exists $figures flipped_cells]} {
            set status run_failed
            lappend failed "$corner sample $sample: [reason $log]"
        } elseif {[dict get $figures flipped_cells] > 0} {
            set status flipped
        } else {
            set status ok
            foreach name {i_read_ua i_leak_pa trip_v} {
                if {![dict exists $figures $name]} {
                    error "$log: no $name"
                }
                lappend group($corner,$vdd,$name) [dict get $figures $name]
            }
        }
        if {[list $corner $vdd] ni $groups} {
            lappend groups [list $corner $vdd]
        }
        lappend group($corner,$vdd,status) $status
        lappend samples [list $corner $sample $status {*}[values $figures {i_read_ua i_leak_pa trip_v}]]
    }
    records::write_table $samples_table {corner sample status i_read_ua i_leak_pa trip_v} [curves $samples]

    set rows {}
    foreach key $groups {
        lassign $key corner vdd
        set statuses $group($corner,$vdd,status)
        set bad [expr {[llength $statuses] - [llength [lsearch -all -exact $statuses ok]]}]
        if {![info exists group($corner,$vdd,i_read_ua)] || [llength $group($corner,$vdd,i_read_ua)] < 3} {
            error "$corner: too few samples for a spread"
        }
        set read [records::spread $group($corner,$vdd,i_read_ua)]
        set leak [records::spread $group($corner,$vdd,i_leak_pa)]
        set row [list $corner $vdd [llength $statuses] $bad]
        foreach spread [list $read $leak] name {i_read_ua i_leak_pa} {
            set values $group($corner,$vdd,$name)
            lappend row [dict get $spread fit] [format %.6g [dict get $spread centre]] [format %.6g [dict get $spread spread]] \
                [format %.6g [records::median $values]] [format %.5f [expr {[records::sigma $values] / [records::mean $values]}]] \
                [format %.5f [dict get $spread fit_normal]] [format %.5f [dict get $spread fit_lognormal]]
        }
        set trips $group($corner,$vdd,trip_v)
        lappend row [format %.6f [records::mean $trips]] [format %.6f [records::sigma $trips]] \
            [format %.5f [records::normal_fit $trips]]
        lappend rows $row
    }
    records::write_table $table {corner vdd samples failed
        read_fit read_centre read_spread read_median_ua read_sigma_rel read_ppcc_normal read_ppcc_lognormal
        leak_fit leak_centre leak_spread leak_median_pa leak_sigma_rel leak_ppcc_normal leak_ppcc_lognormal
        trip_mean_v trip_sigma_v trip_ppcc_normal} $rows
    return $failed
}

# a deck's log, where the figures are echoed once each and ngspice prints nothing else under their names
proc records::collect::run_figures_plain {path names} {
    if {![file isfile $path]} {
        return {}
    }
    return [printed_figures [read_text $path] $names $path]
}

proc records::collect::yield {table out} {
    variable yield_figures
    set rows {}
    set failed {}
    foreach run [runs $out model_yield] {
        lassign $run corner vdd sample folder
        set log [file join $folder command.log]
        set figures [run_figures $log $yield_figures failing_columns $vdd]
        if {[dict size $figures] == 0} {
            set status run_failed
            lappend failed "$corner at $vdd V: [reason $log]"
        } else {
            set status [expr {[dict get $figures failing_columns] > 0 ? "failing_columns" : "ok"}]
            foreach name {columns yield_pct yield_low_pct worst_margin_one_v} {
                if {![dict exists $figures $name]} {
                    error "$log: no $name"
                }
            }
        }
        lappend rows [list $corner $vdd $status {*}[values $figures $yield_figures]]
    }
    records::write_table $table [list corner vdd status {*}$yield_figures] $rows
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kind [lindex $argv 0]
    set needed [dict create supply 3 strobe 4 yield 3 spread 4]
    if {![dict exists $needed $kind] || [llength $argv] != [dict get $needed $kind]} {
        puts stderr "usage: tclsh scripts/records_collect.tcl supply|yield TABLE OUT, strobe TABLE LIMITS OUT or spread TABLE SAMPLES OUT"
        exit 2
    }
    if {[catch {
        if {$kind eq "strobe"} {
            lassign [lrange $argv 1 end] table limits out
            set failed [records::collect::strobe $table $out]
            records::collect::strobe_limits $limits [lmap row [records::read_table $table] {dict values $row}]
        } else {
            set failed [records::collect::$kind {*}[lrange $argv 1 end]]
        }
    } message]} {
        puts stderr "records_collect: $message"
        exit 1
    }
    foreach point $failed {
        puts "failed run: $point"
    }
}
