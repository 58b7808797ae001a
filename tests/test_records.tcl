source [file join $root scripts records_collect.tcl]

set records_cases [file join $root tests cases]
set records_scratch [file join $root build records test_collect]
file delete -force $records_scratch

proc records_case {name} {
    global records_cases
    return [read_text [file join $records_cases $name]]
}

# one read as the testbench prints it, times in ns
proc records_read {index row expected got before rwl dout rbx latch rbl {trip 0.5}} {
    return [dict create index $index row $row expected $expected got $got before $before rwl $rwl \
        open [expr {$latch - 5}] latch $latch dout $dout rbx $rbx rbl $rbl trip $trip]
}

test "records schedule from the ngspice log" {
    set times [records::parse_schedule [records_case records_schedule.txt]]
    expect_near [dict get $times tstb] 25e-9 1e-15
    expect_near [dict get $times tprecharge] 20e-9 1e-15
    expect_near [dict get $times trelease] 2e-9 1e-15
    if {[records::plan_schedule $times [dict get $times tstb]] ne "schedule 2 25 5 20"} {
        error "plan line '[records::plan_schedule $times [dict get $times tstb]]'"
    }
    if {[records::plan_schedule $times 12.5e-9] ne "schedule 2 12.5 5 20"} {
        error "strobe sweep line '[records::plan_schedule $times 12.5e-9]'"
    }
}

test "records schedule missing, garbled, twice or zero fails" {
    set good [records_case records_schedule.txt]
    expect_error {records::parse_schedule [regsub -line {^tgap.*$} $good ""]}
    expect_error {records::parse_schedule [regsub -line {^tstb = .*$} $good "tstb = 2.5E-08s"]}
    expect_error {records::parse_schedule "$good\ntstb = 2.5E-08"}
    expect_error {records::parse_schedule [regsub -line {^trelease = .*$} $good "trelease = 0"]}
    expect_error {records::parse_schedule ""}
}

test "records plan bits and the end-row reads" {
    set bits [records::bits 0 1 0]
    if {[string length $bits] != 64 || [string index $bits 63] ne "1" || [string first 1 $bits] != 63} {
        error "row 0 set in '$bits'"
    }
    set bits [records::bits 63 0 1]
    if {[string index $bits 0] ne "0" || [string last 0 $bits] != 0} {
        error "row 63 cleared in '$bits'"
    }
    set reads [records::end_reads]
    if {[llength $reads] != 8 || [llength [lsort -unique $reads]] != 8} {
        error "reads $reads"
    }
    set previous {}
    foreach read $reads {
        if {[lindex $read 0] ni {0 63} || [lindex $read 1] eq $previous} {
            error "DOUT does not flip on every read of $reads"
        }
        set previous [lindex $read 1]
    }
    if {[lindex [records::plan_reads {{63 1 0}}] 0] ne "read 63 1[string repeat 0 63] 1"} {
        error "plan line [records::plan_reads {{63 1 0}}]"
    }
}

test "records reads of the model at tt, known figures" {
    set reads [records::parse_reads [records_case records_reads.txt]]
    if {[llength $reads] != 8} {
        error "[llength $reads] reads"
    }
    set figures [records::read_figures $reads]
    expect_near [dict get $figures errors] 0 0
    expect_near [dict get $figures access] [expr {103.061 - 78.075}] 1e-9
    expect_near [dict get $figures margin_one] [expr {0.819450 - 0.534398}] 1e-9
    expect_near [dict get $figures zero_slack] [expr {52.001 - 29.042}] 1e-9
}

test "records reads garbled, truncated or miscounted fail" {
    expect_error {records::parse_reads [records_case records_reads_garbled.txt]}
    expect_error {records::parse_reads [records_case records_reads_truncated.txt]}
    set good [records_case records_reads.txt]
    expect_error {records::parse_reads [string map {"done 8" "done 9"} $good]}
    expect_error {records::parse_reads [string map {"read 2 63" "read 5 63"} $good]}
    expect_error {records::parse_reads [string map {"read 1 63 1 1 0" "read 1 63 1 q 0"} $good]}
    expect_error {records::read_figures {}}
}

test "records worst access, margin and slack in both orders" {
    set early [records_read 0 0 1 1 0 10.0 20.0 -1 40.0 0.80]
    set late [records_read 1 63 1 1 0 10.0 23.0 -1 40.0 0.70]
    set quick [records_read 2 0 0 0 1 10.0 21.0 15.0 40.0 0.0]
    set slow [records_read 3 63 0 0 1 10.0 22.0 31.0 40.0 0.0]
    foreach order [list [list $early $late $quick $slow] [list $slow $quick $late $early]] {
        set figures [records::read_figures $order]
        expect_near [dict get $figures access] 13.0 1e-12
        expect_near [dict get $figures margin_one] 0.20 1e-12
        expect_near [dict get $figures zero_slack] 9.0 1e-12
        expect_near [dict get $figures errors] 0 0
    }
}

test "records wrong, unknown and unswitched reads" {
    set right [records_read 0 0 0 0 1 10.0 21.0 15.0 40.0 0.0]
    set wrong_one [records_read 1 63 1 0 0 10.0 -1 -1 40.0 0.45]
    set unknown [records_read 2 0 1 x 0 10.0 39.5 -1 40.0 0.62]
    set late_zero [records_read 3 63 0 1 1 10.0 -1 41.5 40.0 0.49]
    set figures [records::read_figures [list $right $wrong_one $unknown $late_zero]]
    expect_near [dict get $figures errors] 3 0
    expect_near [dict get $figures one_errors] 2 0
    expect_near [dict get $figures zero_errors] 1 0
    expect_near [dict get $figures margin_one] -0.05 1e-12
    expect_near [dict get $figures zero_slack] -1.5 1e-12
    expect_near [dict get $figures access] 11.0 1e-12

    set unswitched [records_read 4 0 0 1 1 10.0 -1 -1 40.0 0.7]
    set figures [records::read_figures [list $right $unswitched]]
    if {[dict exists $figures zero_slack] || [dict get $figures unswitched] != 1} {
        error "a '0' read that never switched RBX gave $figures"
    }
    expect_error {records::read_figures [list [records_read 0 0 1 1 0 10.0 -1 -1 40.0 0.8]]}
}

test "records CPU time from the process status" {
    set stat "4242 (tcl sh) S 1 2 3 0 -1 4194304 10 0 0 0 150 25 300 40 20 0 1 0 99 0"
    expect_near [records::cpu_seconds $stat] 5.15 1e-12
    expect_error {records::cpu_seconds "4242 tclsh S 1 2"}
    expect_error {records::cpu_seconds "4242 (tclsh) S 1 2 3 0 -1 4194304 10 0 0 0 x 25 300 40"}
    if {[records::cpu_used] < 0} {
        error "negative CPU time"
    }
}

test "records mean, sigma, median and normal quantiles" {
    expect_near [records::mean {2 4 4 4 5 5 7 9}] 5 1e-12
    expect_near [records::sigma {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7)}] 1e-12
    expect_near [records::median {5 1 3}] 3 1e-12
    expect_near [records::median {4 1 3 2}] 2.5 1e-12
    expect_near [records::normal_quantile 0.975] 1.959964 1e-6
    expect_near [records::normal_quantile 0.025] -1.959964 1e-6
    expect_near [records::normal_quantile 1e-5] -4.264891 1e-5
    expect_near [records::normal_quantile 0.5] 0 1e-12
    expect_near [records::normal_cdf 1.959963985] 0.975 1e-9
    expect_near [records::normal_cdf -3.0] 0.001349898 1e-9
    expect_near [records::normal_cdf 3.0] 0.998650102 1e-9
    expect_error {records::normal_quantile 0}
    expect_error {records::median {}}
    expect_error {records::sigma {1}}
    expect_error {records::mean {}}
}

# ranks at Blom's positions give a probability plot that is exactly straight
proc records_quantiles {count} {
    set values {}
    for {set rank 1} {$rank <= $count} {incr rank} {
        lappend values [records::normal_quantile [expr {($rank - 0.375) / ($count + 0.25)}]]
    }
    return $values
}

test "records spread picks normal or log-normal" {
    set quantiles [records_quantiles 100]
    set width [records::sigma $quantiles]
    set linear [records::spread [lmap q $quantiles {expr {7.0 + 0.7 * $q}}]]
    if {[dict get $linear fit] ne "normal"} {
        error "a normal set fitted as [dict get $linear fit]"
    }
    expect_near [dict get $linear centre] 7.0 1e-9
    expect_near [dict get $linear spread] [expr {0.7 * $width}] 1e-9
    expect_near [dict get $linear fit_normal] 1.0 1e-9

    set logarithmic [records::spread [lmap q [lreverse $quantiles] {expr {exp(1.0 + 0.4 * $q)}}]]
    if {[dict get $logarithmic fit] ne "lognormal"} {
        error "a log-normal set fitted as [dict get $logarithmic fit]"
    }
    expect_near [dict get $logarithmic centre] 1.0 1e-9
    expect_near [dict get $logarithmic spread] [expr {0.4 * $width}] 1e-9

    expect_error {records::spread {1.0 2.0 -3.0 4.0}}
    expect_error {records::spread {1.0 2.0 nan 4.0}}
    expect_error {records::spread {1.0 1.0 1.0}}
}

test "records factors from a spread" {
    expect_near [records::factor {fit normal centre 10.0 spread 1.0} 10.0 2.0] 1.2 1e-12
    expect_near [records::factor {fit normal centre 10.0 spread 1.0} 10.0 -2.0] 0.8 1e-12
    expect_near [records::factor [list fit lognormal centre [expr {log(10.0)}] spread 0.1] 10.0 -1.0] [expr {exp(-0.1)}] 1e-12
    expect_near [records::factor [list fit lognormal centre [expr {log(20.0)}] spread 0.1] 10.0 0.0] 2.0 1e-12
    expect_error {records::factor {fit uniform centre 1 spread 1} 1.0 0.0}
}

test "records normal draws are standard and repeat with the seed" {
    expr {srand(7)}
    set draws [records::normal_draws 20001]
    if {[llength $draws] != 20001} {
        error "[llength $draws] draws"
    }
    expect_near [records::mean $draws] 0 0.03
    expect_near [records::sigma $draws] 1 0.02
    expr {srand(7)}
    if {[records::normal_draws 5] ne [lrange $draws 0 4]} {
        error "the same seed gave other draws"
    }
}

test "records weakest row and worst '1' row in both orders" {
    expect_near [records::least_row {1.0 0.7 0.9}] 1 0
    expect_near [records::least_row {0.7 1.0 0.9}] 0 0
    expect_near [records::least_row {0.9 1.0 0.7}] 2 0
    expect_near [records::worst_one_row {1 1 1} {2.0 1.0 0.5} 0.0 1.0 -1] 2 0
    expect_near [records::worst_one_row {1 1 1} {0.5 1.0 2.0} 0.0 1.0 -1] 0 0
    expect_near [records::worst_one_row {1 1 1} {0.5 1.0 2.0} 0.0 1.0 0] 1 0
    expect_near [records::worst_one_row {1.0 3.0 1.0} {1 1 1} 1.0 1.0 -1] 1 0
}

test "records exact binomial interval" {
    lassign [records::binomial_interval 5 100 0.95] low high
    expect_near $low 0.0164319 1e-6
    expect_near $high 0.1128349 1e-6
    lassign [records::binomial_interval 0 10000 0.95] low high
    expect_near $low 0 0
    expect_near $high [expr {1 - 0.025 ** (1.0 / 10000)}] 1e-9
    lassign [records::binomial_interval 10 10 0.95] low high
    expect_near $high 1 0
    expect_near $low [expr {0.025 ** 0.1}] 1e-9
    expect_error {records::binomial_interval 11 10 0.95}
    expect_error {records::binomial_interval 0 0 0.95}
}

test "records tables round trip, ragged or headless fail" {
    set path [file join $records_scratch table.dat]
    file mkdir $records_scratch
    records::write_table $path {corner value} {{tt 1.5} {} {ss_cold 2.5}}
    set rows [records::read_table $path]
    expect_near [dict get [records::table_row $rows corner ss_cold] value] 2.5 1e-12
    expect_error {records::table_row $rows corner ff_hot}
    expect_error {records::table_row [concat $rows $rows] corner tt}
    expect_error {records::write_table $path {corner value} {{tt 1.5 9}}}
    records::write_lines $path {"# corner value" "tt 1.5" "ss_cold"}
    expect_error {records::read_table $path}
    records::write_lines $path {"corner value" "tt 1.5"}
    expect_error {records::read_table $path}
    expect_error {records::read_table [file join $records_scratch no_such.dat]}
}

# a command bench's run folder as signoff sim leaves it
proc records_run {out bench name text} {
    set folder [file join $out spec $bench $name]
    file mkdir $folder
    set log [expr {[string match cell_* $bench] ? "run.log" : "command.log"}]
    records::write_lines [file join $folder $log] [split $text \n]
    return $folder
}

proc records_supply_log {vdd errors {access 25.1}} {
    set lines [list "vdd_v = $vdd" "tstb_ns = 25" "trip_v = 0.53440" "t_wordline_ns = 1.4199" \
        "model_bit_errors = $errors" "zero_errors = $errors" "one_errors = 0" "zero_reads_unswitched = 0" \
        "margin_one_v = 0.28505" "zero_slack_ns = 23.0690" "cpu_s = 61.0"]
    if {$access ne ""} {
        lappend lines "access_ns = $access"
    }
    return [join $lines \n]
}

test "records supply table, failed runs kept" {
    set out [file join $records_scratch supply]
    records_run $out model_supply tt_vdd_0.8 [records_supply_log 0.8 0]
    records_run $out model_supply ss_cold_vdd_0.7 "ngspice failed\nmodel_supply: characterisation failed: no rise crossing"
    records_run $out model_supply tt_vdd_0.75 [records_supply_log 0.75 2 ""]
    set table [file join $records_scratch supply.dat]
    set failed_runs [records::collect::supply $table $out]
    if {[llength $failed_runs] != 1 || ![string match "ss_cold at 0.7 V: model_supply: characterisation failed*" [lindex $failed_runs 0]]} {
        error "failed runs $failed_runs"
    }
    set rows [records::read_table $table]
    if {[lmap row $rows {list [dict get $row corner] [dict get $row vdd] [dict get $row status]}]
        ne {{tt 0.75 wrong_reads} {tt 0.8 ok} {ss_cold 0.7 run_failed}}} {
        error "rows $rows"
    }
    expect_near [dict get [lindex $rows 1] access_ns] 25.1 1e-12
    if {[dict get [lindex $rows 0] access_ns] ne "NaN" || [dict get [lindex $rows 2] margin_one_v] ne "NaN"} {
        error "a missing figure was not left out: $rows"
    }
}

test "records supply runs that contradict themselves fail" {
    set out [file join $records_scratch supply_bad]
    records_run $out model_supply tt_vdd_0.8 [records_supply_log 0.9 0]
    expect_error {records::collect::supply [file join $records_scratch bad.dat] $out}
    file delete -force $out
    records_run $out model_supply tt_vdd_0.8 [records_supply_log 0.8 0 ""]
    expect_error {records::collect::supply [file join $records_scratch bad.dat] $out}
    file delete -force $out
    records_run $out model_supply tt_vdd_0.8 "[records_supply_log 0.8 0]\nmargin_one_v = 0.2x"
    expect_error {records::collect::supply [file join $records_scratch bad.dat] $out}
    file delete -force $out
    records_run $out model_supply slow_vdd_0.8 [records_supply_log 0.8 0]
    expect_error {records::collect::supply [file join $records_scratch bad.dat] $out}
    file delete -force $out
    expect_error {records::collect::supply [file join $records_scratch bad.dat] $out}
}

proc records_strobe_run {out corner points} {
    set errors 0
    set lines [list "# strobe_ns model_bit_errors zero_errors one_errors zero_reads_unswitched access_ns margin_one_v zero_slack_ns"]
    foreach {delay zero one} $points {
        lappend lines "$delay [expr {$zero + $one}] $zero $one 0 [expr {$delay - 1}] 0.3 [expr {$delay - 8}]"
        incr errors [expr {$zero + $one}]
    }
    set folder [records_run $out model_strobe ${corner}_vdd_0.8 \
        "vdd_v = 0.8\ntrip_v = 0.5\nstrobe_delays = [expr {[llength $points] / 3}]\nmodel_bit_errors = $errors"]
    records::write_lines [file join $folder strobe.dat] $lines
    return $folder
}

test "records strobe sweep and the limits of each side" {
    set out [file join $records_scratch strobe]
    records_strobe_run $out ss_cold {10 4 0 12.5 0 0 15 2 0 17.5 0 0 20 0 0 22.5 0 3}
    records_strobe_run $out tt {10 0 0 12.5 0 0 15 0 0}
    records_run $out model_strobe ff_hot_vdd_0.8 "characterisation failed"
    set table [file join $records_scratch strobe.dat]
    set limits [file join $records_scratch strobe_limits.dat]
    set failed_runs [records::collect::strobe $table $out]
    if {[llength $failed_runs] != 1} {
        error "failed runs $failed_runs"
    }
    records::collect::strobe_limits $limits [lmap row [records::read_table $table] {dict values $row}]
    set rows [records::read_table $limits]
    set ss [records::table_row $rows corner ss_cold]
    expect_near [dict get $ss zero_from_ns] 17.5 1e-12
    expect_near [dict get $ss one_up_to_ns] 20 1e-12
    set typical [records::table_row $rows corner tt]
    expect_near [dict get $typical zero_from_ns] 10 1e-12
    expect_near [dict get $typical one_up_to_ns] 15 1e-12
    if {[dict get [records::table_row $rows corner ff_hot] status] ne "run_failed"} {
        error "the failed corner is not kept: $rows"
    }
}

test "records strobe sweep with the side failing throughout" {
    set out [file join $records_scratch strobe_edge]
    records_strobe_run $out tt {10 1 2 12.5 0 1 15 3 5}
    set table [file join $records_scratch strobe_edge.dat]
    set limits [file join $records_scratch strobe_edge_limits.dat]
    records::collect::strobe $table $out
    records::collect::strobe_limits $limits [lmap row [records::read_table $table] {dict values $row}]
    set row [records::table_row [records::read_table $limits] corner tt]
    if {[dict get $row zero_from_ns] ne "NaN" || [dict get $row one_up_to_ns] ne "NaN"} {
        error "limits $row"
    }
}

test "records strobe sweep short or miscounted fails" {
    set out [file join $records_scratch strobe_bad]
    set folder [records_strobe_run $out tt {10 0 0 12.5 0 0}]
    records::write_lines [file join $folder command.log] {"vdd_v = 0.8" "strobe_delays = 3" "model_bit_errors = 0"}
    expect_error {records::collect::strobe [file join $records_scratch bad.dat] $out}
    records::write_lines [file join $folder command.log] {"vdd_v = 0.8" "strobe_delays = 2" "model_bit_errors = 1"}
    expect_error {records::collect::strobe [file join $records_scratch bad.dat] $out}
    file delete [file join $folder strobe.dat]
    records::write_lines [file join $folder command.log] {"vdd_v = 0.8" "strobe_delays = 2" "model_bit_errors = 0"}
    expect_error {records::collect::strobe [file join $records_scratch bad.dat] $out}
}

test "records cell spread from the leaves' logs" {
    set out [file join $records_scratch spread]
    set log [records_case records_spread.txt]
    set index 0
    foreach current {6.93685 7.2 6.7 7.0} leak {0.821746 0.83 0.81 0.82} trip {0.482592 0.49 0.485 0.488} {
        incr index
        records_run $out cell_spread ss_cold_vdd_0.8_sample_$index \
            [string map [list 6.93685 $current 0.821746 $leak "trip_v = 0.482592" "trip_v = $trip"] $log]
    }
    records_run $out cell_spread ss_cold_vdd_0.8_sample_5 "flipped_cells = 1"
    records_run $out cell_spread ss_cold_vdd_0.8_sample_6 "Error: no such vector"
    set table [file join $records_scratch spread.dat]
    set samples [file join $records_scratch spread_samples.dat]
    set failed_runs [records::collect::spread $table $samples $out]
    if {[llength $failed_runs] != 1 || ![string match "ss_cold sample 6: Error*" [lindex $failed_runs 0]]} {
        error "failed samples $failed_runs"
    }
    set row [records::table_row [records::read_table $table] corner ss_cold]
    expect_near [dict get $row samples] 6 0
    expect_near [dict get $row failed] 2 0
    expect_near [dict get $row read_median_ua] [expr {(6.93685 + 7.0) / 2}] 1e-5
    expect_near [dict get $row trip_mean_v] [expr {(0.482592 + 0.49 + 0.485 + 0.488) / 4}] 1e-6
    expect_near [dict get $row trip_sigma_v] [records::sigma {0.482592 0.49 0.485 0.488}] 1e-6
    expect_near [dict get $row leak_sigma_rel] [expr {[records::sigma {0.821746 0.83 0.81 0.82}] / 0.8204365}] 1e-5
    set statuses [lmap sample [records::read_table $samples] {dict get $sample status}]
    if {$statuses ne {ok ok ok ok flipped run_failed}} {
        error "sample statuses $statuses"
    }
}

test "records cell spread garbled or too small fails" {
    set out [file join $records_scratch spread_bad]
    records_run $out cell_spread tt_vdd_0.8_sample_1 "flipped_cells = 0\ni_read_ua = 7.1\ni_leak_pa = 0.8\ntrip_v = 0.5q"
    expect_error {records::collect::spread [file join $records_scratch bad.dat] [file join $records_scratch bad_samples.dat] $out}
    file delete -force $out
    records_run $out cell_spread tt_vdd_0.8_sample_1 "flipped_cells = 0\ni_read_ua = 7.1\ntrip_v = 0.5"
    expect_error {records::collect::spread [file join $records_scratch bad.dat] [file join $records_scratch bad_samples.dat] $out}
    file delete -force $out
    records_run $out cell_spread tt_vdd_0.8_sample_1 [records_case records_spread.txt]
    records_run $out cell_spread tt_vdd_0.8_sample_2 [records_case records_spread.txt]
    expect_error {records::collect::spread [file join $records_scratch bad.dat] [file join $records_scratch bad_samples.dat] $out}
}

test "records yield table, failed runs kept" {
    set out [file join $records_scratch yield]
    records_run $out model_yield ss_cold_vdd_0.8 [join {"vdd_v = 0.8" "columns = 10000" "seed = 1" "failing_columns = 3"
        "yield_pct = 99.97" "yield_low_pct = 99.91" "yield_high_pct = 99.99" "worst_margin_one_v = 0.3"} \n]
    records_run $out model_yield ff_hot_vdd_0.8 "characterisation failed"
    set table [file join $records_scratch yield.dat]
    set failed_runs [records::collect::yield $table $out]
    if {[llength $failed_runs] != 1} {
        error "failed runs $failed_runs"
    }
    set rows [records::read_table $table]
    if {[dict get [records::table_row $rows corner ss_cold] status] ne "failing_columns"
        || [dict get [records::table_row $rows corner ff_hot] status] ne "run_failed"} {
        error "rows $rows"
    }
    expect_near [dict get [records::table_row $rows corner ss_cold] yield_low_pct] 99.91 1e-9
    records_run $out model_yield ff_hot_vdd_0.8 "vdd_v = 0.8\nfailing_columns = 0"
    expect_error {records::collect::yield $table $out}
}
