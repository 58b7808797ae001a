#!/usr/bin/env tclsh
# usage: tclsh scripts/collect_figures.tcl supply TABLE FOLDER...
#        tclsh scripts/collect_figures.tcl leakage TABLE FOLDER...
#        tclsh scripts/collect_figures.tcl waveforms TABLE FIGURES FOLDER...
#        tclsh scripts/collect_figures.tcl model TABLE FOLDER...
# each FOLDER is the --out folder of one signoff sim run

source [file join [file dirname [info script]] model_lib.tcl]

namespace eval collect {
    variable supply_figures {access_ns energy_pj margin_one_v t_zero_ns}
    variable wave_figures {one_level_v rbl_lift_zero_mv rbl_lift_one_mv zero_ns access_ns rail_undershoot_mv max_step_ps}
    variable wave_signals {v(rbl) v(xcol.xperiphery.rbx) v(dout) v(strobe) v(rwl63) v(pchb)}
    variable patterns 3
    variable model_figures {one_level_v model_one_level_v trip_v zero_time_ns model_zero_time_ns access_ns model_access_ns}
}

# supply and temperature of one run, from the header that signoff writes into its deck
# a command testbench has no deck of its own, so its header stands in
proc collect::conditions {folder} {
    set deck [file join $folder run.sp]
    if {![file exists $deck] && [file exists [file join $folder header.spice]]} {
        set deck [file join $folder header.spice]
    }
    set vdd {}
    set temp {}
    foreach line [split [read_text $deck deck] "\n"] {
        if {[regexp {^\.temp\s+(\S+)\s*$} $line -> value]} {
            lappend temp $value
        } elseif {[regexp {^\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend vdd $value
        }
    }
    foreach {name values} [list supply $vdd temperature $temp] {
        if {[llength $values] == 0} {
            error "$deck: no $name"
        }
        if {[llength [lsort -unique -real $values]] != 1 || ![is_number [lindex $values 0]]} {
            error "$deck: $name given as '$values'"
        }
    }
    return [list [format %g [lindex $vdd 0]] [format %g [lindex $temp 0]]]
}

# signoff names a run after its corner, with _temp_T and _vdd_V for the points it adds
proc collect::corner {folder} {
    set name [file tail $folder]
    regsub {(_temp_[-0-9.]+)?(_vdd_[0-9.]+)?$} $name {} corner
    if {$corner eq ""} {
        error "$folder: no corner in the run's name"
    }
    return $corner
}

proc collect::runs {folders bench} {
    set runs {}
    foreach folder $folders {
        set found [glob -nocomplain -types d [file join $folder spec $bench *]]
        if {[llength $found] == 0} {
            error "no run of $bench in $folder"
        }
        lappend runs {*}$found
    }
    return $runs
}

# a run whose gate figure is above 0 prints no figures and stays a failed point
proc collect::gated {path gate names} {
    set figures [printed_figures [read_text $path log] [concat $gate $names] $path]
    if {![dict exists $figures $gate]} {
        error "$path: no $gate"
    }
    set count [dict get $figures $gate]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path: $gate = $count is not a count"
    }
    set values {}
    if {$count > 0} {
        foreach name $names {
            lappend values NaN
        }
        return [list $gate $values]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
        lappend values [dict get $figures $name]
    }
    return [list ok $values]
}

# the pattern with the most column current, and its split; the cells are the column less the periphery
proc collect::worst_pattern {figures} {
    variable patterns
    set worst -1
    for {set pattern 0} {$pattern < $patterns} {incr pattern} {
        foreach part {column periphery rows} {
            set name ${part}_na_$pattern
            if {![dict exists $figures $name]} {
                error "no $name"
            }
            set $part [dict get $figures $name]
        }
        if {$worst < 0 || $column > $worst_column} {
            set worst $pattern
            set worst_column $column
            set split [list $column $periphery [format %.6g [expr {$column - $periphery}]] $rows]
        }
    }
    return [list $worst {*}$split]
}

proc collect::leakage_point {path} {
    variable patterns
    set names {}
    for {set pattern 0} {$pattern < $patterns} {incr pattern} {
        lappend names column_na_$pattern periphery_na_$pattern rows_na_$pattern
    }
    lassign [gated $path unsettled $names] status values
    if {$status ne "ok"} {
        return [list $status [lrepeat 5 NaN]]
    }
    set figures [dict create]
    foreach name $names value $values {
        dict set figures $name $value
    }
    set split [worst_pattern $figures]
    if {[lindex $split 3] <= 0} {
        lset split 3 NaN
        return [list cells_not_positive $split]
    }
    return [list ok $split]
}

# one row a point, a curve a corner at one temperature (x = 1, supply on the x axis) or at one supply
# (x = 2), with a blank line between curves
# signoff runs a corner's own point again under its --at name, so equal points must agree and are kept once
proc collect::table {rows x} {
    set kept [dict create]
    foreach row $rows {
        set key [lrange $row 0 2]
        if {[dict exists $kept $key] && [dict get $kept $key] ne $row} {
            error "two runs of $key disagree: '[dict get $kept $key]' and '$row'"
        }
        dict set kept $key $row
    }
    set other [expr {3 - $x}]
    set sorted [lsort -index 0 [lsort -real -index $other [lsort -real -index $x [dict values $kept]]]]

    set lines {}
    set previous {}
    foreach row $sorted {
        set curve [list [lindex $row 0] [lindex $row $other]]
        if {$previous ne "" && $curve ne $previous} {
            lappend lines ""
        }
        set previous $curve
        lappend lines [join $row " "]
    }
    return $lines
}

proc collect::write {path header lines} {
    set channel [open $path w]
    puts $channel "# [join $header { }]"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc collect::failed {rows} {
    set failed {}
    foreach row $rows {
        lassign $row corner vdd temp status
        if {$status ne "ok"} {
            lappend failed "$corner at $vdd V, $temp C ($status)"
        }
    }
    return [lsort -unique $failed]
}

# one row a run of a bench whose figures are printed only when its gate count is 0
proc collect::gated_table {table folders bench log gate names} {
    set rows {}
    foreach run [runs $folders $bench] {
        lassign [conditions $run] vdd temp
        set corner [corner $run]
        lassign [gated [file join $run $log] $gate $names] status values
        lappend rows [list $corner $vdd $temp $status {*}$values]
    }
    write $table [list corner vdd temp status {*}$names] [table $rows 1]
    return [failed $rows]
}

proc collect::supply {table folders} {
    variable supply_figures
    return [gated_table $table $folders column_rw run.log bit_errors $supply_figures]
}

proc collect::leakage {table folders} {
    set rows {}
    foreach run [runs $folders standby_split] {
        lassign [conditions $run] vdd temp
        set corner [corner $run]
        lassign [leakage_point [file join $run run.log]] status values
        lappend rows [list $corner $vdd $temp $status {*}$values]
    }
    write $table {corner vdd temp status pattern column_na periphery_na cells_na rows_na} [table $rows 2]
    return [failed $rows]
}

# the model's figures against the extracted column's, a row a corner
proc collect::model {table folders} {
    variable model_figures
    return [gated_table $table $folders model_access command.log model_bit_errors $model_figures]
}

# a wrdata file with wr_singlescale and wr_vecnames: a header of names, then time and one column a vector
proc collect::read_waveform {path} {
    variable wave_signals
    set columns [read_columns $path]
    set expected [concat time $wave_signals]

    # signoff writes the extracted column's inner nets with _ for the hierarchy below xcol
    set header [lmap name [dict keys $columns] {string map {_ .} $name}]
    if {$header ne $expected} {
        error "$path: header '[dict keys $columns]', expected '$expected'"
    }

    set times [dict get $columns time]
    set previous -inf
    foreach time $times {
        if {$time <= $previous} {
            error "$path: time does not rise at $time s"
        }
        set previous $time
    }
    if {[llength $times] < 100} {
        error "$path: only [llength $times] points"
    }
    set rows {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        set row [list [format %.6g [expr {[lindex $times $index] * 1e9}]]]
        foreach name [lrange [dict keys $columns] 1 end] {
            lappend row [lindex [dict get $columns $name] $index]
        }
        lappend rows $row
    }
    return $rows
}

proc collect::waveforms {table figures_table folders} {
    variable wave_figures
    set lines {}
    set rows {}
    foreach run [lsort [runs $folders read_waveform]] {
        lassign [conditions $run] vdd temp
        set corner [corner $run]
        lassign [gated [file join $run run.log] bit_errors $wave_figures] status values
        lappend rows [list $corner $vdd $temp $status {*}$values]

        foreach read {zero one} {
            if {[llength $lines] > 0} {
                lappend lines ""
            }
            foreach row [read_waveform [file join $run read_$read.data]] {
                lappend lines [join [list $corner $read {*}$row] " "]
            }
        }
    }
    write $table {corner read time_ns rbl rbx dout strobe rwl pchb} $lines
    write $figures_table [list corner vdd temp status {*}$wave_figures] [table $rows 1]
    return [failed $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/collect_figures.tcl supply|leakage|model TABLE FOLDER... or waveforms TABLE FIGURES FOLDER..."
    set kind [lindex $argv 0]
    set needed [expr {$kind eq "waveforms" ? 4 : 3}]
    if {$kind ni {supply leakage waveforms model} || [llength $argv] < $needed} {
        puts stderr $usage
        exit 2
    }
    set arguments [lrange $argv 1 [expr {$needed - 2}]]
    lappend arguments [lrange $argv [expr {$needed - 1}] end]
    if {[catch {collect::$kind {*}$arguments} failed]} {
        puts stderr "collect: $failed"
        exit 1
    }

    # a failed point stays in the table without values and is listed here
    foreach point $failed {
        puts stderr "collect: failed point $point"
    }
}
