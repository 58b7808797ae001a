source [file join $root scripts collect_figures.tcl]

set collect_cases [file join $root tests cases]
set collect_scratch [file join $root build datasheet test_collect]
file delete -force $collect_scratch

# one run as signoff sim leaves it: spec/BENCH/RUN with the log and a deck header
proc collect_run {top bench run log vdd temp} {
    global collect_cases collect_scratch
    set folder [file join $collect_scratch $top spec $bench $run]
    file mkdir $folder
    if {$log ne ""} {
        file copy -force [file join $collect_cases $log] [file join $folder run.log]
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel "* run at $run"
    if {$temp ne ""} {
        puts $channel ".temp $temp"
    }
    puts $channel ".param vdd=$vdd"
    puts $channel ".include cells.spice"
    close $channel
    return $folder
}

proc collect_top {top} {
    global collect_scratch
    return [file join $collect_scratch $top]
}

proc collect_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return $lines
}

proc collect_expect_row {line expected} {
    if {[llength $line] != [llength $expected]} {
        error "row '$line', expected '$expected'"
    }
    foreach got $line want $expected {
        if {[string is double -strict $want] && ![string equal -nocase $want NaN]} {
            expect_near $got $want [expr {1e-9 * max(1.0, abs($want))}]
        } elseif {$got ne $want} {
            error "row '$line', expected '$expected'"
        }
    }
}

# a synthetic waveform: RBL falls 1 mV a step, RBX rises 1 mV a step, steps of 0.1 ns
proc collect_waveform {folder read {header {}} {points 200}} {
    if {$header eq ""} {
        set header {time v(rbl) v(xcol.xperiphery_rbx) v(dout) v(strobe) v(rwl63) v(pchb)}
    }
    set channel [open [file join $folder read_$read.data] w]
    puts $channel " [join $header {  }]"
    for {set step 0} {$step < $points} {incr step} {
        puts $channel [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e" \
            [expr {$step * 1e-10}] [expr {0.8 - 0.001 * $step}] [expr {0.001 * $step}] 0.8 0.0 0.4 0.75]
    }
    close $channel
}

collect_run rw_ff column_rw ff_cold_vdd_1.0 collect_rw_1v0.log 1.0 0
collect_run rw_ff column_rw ff_cold_vdd_0.8 collect_rw_0v8.log 0.8 0
collect_run rw_ff column_rw ff_cold collect_rw_0v8.log 0.8 0
collect_run rw_ff column_rw ff_cold_temp_70_vdd_0.8 collect_rw_errors.log 0.8 70
collect_run rw_tt column_rw tt_vdd_0.7 collect_rw_0v8.log 0.7 27

test "supply table, known rows in supply order" {
    set table [file join $collect_scratch supply.dat]
    set failed_points [collect::supply $table [list [collect_top rw_ff] [collect_top rw_tt]]]
    if {$failed_points ne [list "ff_cold at 0.8 V, 70 C (bit_errors)"]} {
        error "failed points '$failed_points'"
    }
    set lines [collect_lines $table]
    if {[lindex $lines 0] ne "# corner vdd temp status access_ns energy_pj margin_one_v t_zero_ns"} {
        error "header '[lindex $lines 0]'"
    }
    collect_expect_row [lindex $lines 1] {ff_cold 0.8 0 ok 25.2795 0.240298 0.26924 5.088}
    collect_expect_row [lindex $lines 2] {ff_cold 1.0 0 ok 10.1577 0.404379 0.391764 2.1966}
    collect_expect_row [lindex $lines 4] {ff_cold 0.8 70 bit_errors NaN NaN NaN NaN}
    collect_expect_row [lindex $lines 6] {tt 0.7 27 ok 25.2795 0.240298 0.26924 5.088}
    if {[lindex $lines 3] ne "" || [lindex $lines 5] ne "" || [llength $lines] != 7} {
        error "curves not apart: [join $lines |]"
    }
}

test "supply table is the same for folders in either order" {
    set forward [file join $collect_scratch forward.dat]
    set backward [file join $collect_scratch backward.dat]
    collect::supply $forward [list [collect_top rw_ff] [collect_top rw_tt]]
    collect::supply $backward [list [collect_top rw_tt] [collect_top rw_ff]]
    if {[collect_lines $forward] ne [collect_lines $backward]} {
        error "the order of the folders changes the table"
    }
}

test "a run with bit errors is a failed point, never a zero" {
    set folder [collect_run rw_failed column_rw ss_cold_vdd_0.7 collect_rw_errors.log 0.7 0]
    lassign [collect::gated [file join $folder run.log] bit_errors $collect::supply_figures] status values
    if {$status ne "bit_errors" || $values ne {NaN NaN NaN NaN}} {
        error "got $status '$values'"
    }
}

test "missing log, garbled or twice-printed figure and missing figure fail" {
    collect_run rw_nolog column_rw tt_vdd_0.8 {} 0.8 27
    expect_error {collect::supply [file join $collect_scratch nolog.dat] [list [collect_top rw_nolog]]}
    foreach log {collect_rw_garbled.log collect_rw_nan.log collect_rw_twice.log collect_rw_missing.log} {
        set top rw_[file rootname $log]
        collect_run $top column_rw tt_vdd_0.8 $log 0.8 27
        expect_error {collect::supply [file join $collect_scratch bad.dat] [list [collect_top $top]]}
    }
}

test "a deck without its temperature, a folder without runs and disagreeing repeats fail" {
    collect_run rw_notemp column_rw tt_vdd_0.8 collect_rw_0v8.log 0.8 {}
    expect_error {collect::supply [file join $collect_scratch bad.dat] [list [collect_top rw_notemp]]}
    file mkdir [collect_top rw_empty]
    expect_error {collect::supply [file join $collect_scratch bad.dat] [list [collect_top rw_empty]]}
    collect_run rw_split column_rw tt collect_rw_0v8.log 0.8 27
    collect_run rw_split column_rw tt_vdd_0.8 collect_rw_1v0.log 0.8 27
    expect_error {collect::supply [file join $collect_scratch bad.dat] [list [collect_top rw_split]]}
}

test "corner from the run's name" {
    foreach {run corner} {ss_cold ss_cold ss_cold_vdd_0.7 ss_cold ff_hot_temp_70_vdd_0.8 ff_hot tt_temp_0 tt} {
        if {[collect::corner /x/$run] ne $corner} {
            error "$run gives [collect::corner /x/$run]"
        }
    }
}

collect_run leak standby_split ff_hot_temp_70 collect_standby.log 1.0 70
collect_run leak standby_split tt_temp_0 collect_standby_first.log 0.8 0
collect_run leak standby_split tt_temp_50 collect_standby_unsettled.log 0.8 50
collect_run leak standby_split tt_temp_27 collect_standby_negative.log 0.8 27

test "leakage split of the worst pattern, last and first" {
    set table [file join $collect_scratch leakage.dat]
    collect::leakage $table [list [collect_top leak]]
    set lines [collect_lines $table]
    collect_expect_row [lindex $lines 1] {ff_hot 1.0 70 ok 2 256 121 135 2952}
    collect_expect_row [lindex $lines 3] {tt 0.8 0 ok 0 3.5 0.75 2.75 41}
    collect_expect_row [lindex $lines 4] {tt 0.8 27 cells_not_positive 0 0.25 0.5 NaN 1.5}
    collect_expect_row [lindex $lines 5] {tt 0.8 50 unsettled NaN NaN NaN NaN NaN}
    if {[lindex $lines 2] ne "" || [llength $lines] != 6} {
        error "curves not apart: [join $lines |]"
    }
}

test "worst pattern does not depend on the order of the figures" {
    set figures [dict create]
    foreach pattern {0 1 2} column {2.0 5.0 3.0} {
        dict set figures column_na_$pattern $column
        dict set figures periphery_na_$pattern 1.0
        dict set figures rows_na_$pattern [expr {10.0 + $pattern}]
    }
    set reversed [dict create]
    foreach name [lreverse [dict keys $figures]] {
        dict set reversed $name [dict get $figures $name]
    }
    foreach order [list $figures $reversed] {
        lassign [collect::worst_pattern $order] pattern column periphery cells rows
        if {$pattern != 1} {
            error "picked pattern $pattern"
        }
        expect_near $cells 4.0 1e-12
        expect_near $rows 11.0 1e-12
    }
    dict unset figures rows_na_2
    expect_error {collect::worst_pattern $figures}
}

test "a leakage log without its gate fails" {
    collect_run leak_nogate standby_split tt_temp_0 collect_rw_0v8.log 0.8 0
    expect_error {collect::leakage [file join $collect_scratch bad.dat] [list [collect_top leak_nogate]]}
}

set wave_run [collect_run wave read_waveform ss_cold collect_wave.log 0.8 0]
collect_waveform $wave_run zero
collect_waveform $wave_run one

test "waveform table in ns and in signal order" {
    set table [file join $collect_scratch waves.dat]
    set figures [file join $collect_scratch wave_figures.dat]
    collect::waveforms $table $figures [list [collect_top wave]]
    set lines [collect_lines $table]
    if {[lindex $lines 0] ne "# corner read time_ns rbl rbx dout strobe rwl pchb"} {
        error "header '[lindex $lines 0]'"
    }
    collect_expect_row [lindex $lines 11] {ss_cold zero 1.0 0.79 0.01 0.8 0.0 0.4 0.75}
    collect_expect_row [lindex $lines 212] {ss_cold one 1.0 0.79 0.01 0.8 0.0 0.4 0.75}
    if {[lindex $lines 201] ne "" || [llength $lines] != 402} {
        error "reads not apart"
    }
    collect_expect_row [lindex [collect_lines $figures] 1] \
        {ss_cold 0.8 0 ok 0.81456 13.759 13.429 14.143 25.122 0.75031 20}
}

test "bad waveforms fail" {
    set table [file join $collect_scratch bad.dat]
    set figures [file join $collect_scratch bad_figures.dat]

    set run [collect_run wave_header read_waveform ss_cold collect_wave.log 0.8 0]
    collect_waveform $run zero {time v(rbl) v(dout) v(xcol.xperiphery_rbx) v(strobe) v(rwl63) v(pchb)}
    collect_waveform $run one
    expect_error {collect::waveforms $table $figures [list [collect_top wave_header]]}

    set run [collect_run wave_short read_waveform ss_cold collect_wave.log 0.8 0]
    collect_waveform $run zero {} 20
    collect_waveform $run one
    expect_error {collect::waveforms $table $figures [list [collect_top wave_short]]}

    set run [collect_run wave_missing read_waveform ss_cold collect_wave.log 0.8 0]
    collect_waveform $run zero
    expect_error {collect::waveforms $table $figures [list [collect_top wave_missing]]}

    set run [collect_run wave_garbled read_waveform ss_cold collect_wave.log 0.8 0]
    collect_waveform $run zero
    collect_waveform $run one
    set channel [open [file join $run read_one.data] a]
    puts $channel " 1.0000000000e-07  8.0e-01  0.0"
    close $channel
    expect_error {collect::waveforms $table $figures [list [collect_top wave_garbled]]}

    set run [collect_run wave_backward read_waveform ss_cold collect_wave.log 0.8 0]
    collect_waveform $run zero
    collect_waveform $run one
    set channel [open [file join $run read_one.data] a]
    puts $channel " 1.0000000000e-09  8.0e-01  0.0  0.8  0.0  0.4  0.75"
    close $channel
    expect_error {collect::waveforms $table $figures [list [collect_top wave_backward]]}
}

test "command line fails on a missing folder and writes a table" {
    set script [file join $root scripts collect_figures.tcl]
    set table [file join $collect_scratch command.dat]
    expect_error {exec tclsh $script supply $table [collect_top nowhere]}
    expect_error {exec tclsh $script leakage}
    exec tclsh $script supply $table [collect_top rw_tt] 2>@1
    collect_expect_row [lindex [collect_lines $table] 1] {tt 0.7 27 ok 25.2795 0.240298 0.26924 5.088}
}

# a model_access run keeps its figures in command.log and its conditions in header.spice
proc collect_model_run {top run log vdd temp} {
    set folder [collect_run $top model_access $run $log $vdd $temp]
    file rename -force [file join $folder run.log] [file join $folder command.log]
    file rename -force [file join $folder run.sp] [file join $folder header.spice]
    return $folder
}

test "model figures a corner, failed corner kept without figures" {
    collect_model_run model_a tt collect_model.log 0.8 27
    collect_model_run model_b ss_cold collect_model_errors.log 0.8 0
    set table [file join [collect_top model_a] model.dat]
    set failed [collect::model $table [list [collect_top model_b] [collect_top model_a]]]
    set lines [collect_lines $table]
    collect_expect_row [lindex $lines 1] {ss_cold 0.8 0 model_bit_errors NaN NaN NaN NaN NaN NaN NaN}
    collect_expect_row [lindex $lines 3] {tt 0.8 27 ok 0.81931 0.81937 0.53440 3.4645 3.4630 25.3577 25.0906}
    if {[llength $failed] != 1} {
        error "failed points: $failed"
    }
}

test "model figures missing or garbled fail" {
    collect_model_run model_c tt collect_rw_0v8.log 0.8 27
    expect_error {collect::model [file join [collect_top model_c] model.dat] [list [collect_top model_c]]}
    expect_error {collect::model [file join [collect_top model_c] model.dat] [list [collect_top model_none]]}
}
