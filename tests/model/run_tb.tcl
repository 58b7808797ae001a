#!/usr/bin/env tclsh
# compiles the column model and its testbench into the folder given and runs them, from the project root

if {$argc != 1} {
    puts stderr "usage: tclsh tests/model/run_tb.tcl OUTPUT_FOLDER"
    exit 2
}
set out [lindex $argv 0]
set params tests/cases/model_tt.params
file mkdir $out
set binary [file join $out column_tb.vvp]

if {[catch {exec iverilog -g2012 -o $binary model/rocky_column.sv tests/model/column_tb.sv 2>@1} message]} {
    puts "FAIL compile: $message"
    exit 1
}

# exit code and output of one run
proc simulate {binary args} {
    if {[catch {exec vvp -n $binary {*}$args 2>@1} output options]} {
        regsub {\n?child process exited abnormally$} $output "" output
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

set failed 0

lassign [simulate $binary +params=$params] code output
puts $output
if {$code != 0 || ![regexp {column_tb: \d+ checks, 0 failures} $output]} {
    puts "FAIL testbench, exit code $code"
    incr failed
}

# broken parameter files must stop the model at time 0
set in [open $params]
set good [read $in]
close $in

proc edited {text pattern replacement} {
    set result [regsub -line -- $pattern $text $replacement]
    if {$result eq $text} {
        error "no line matches $pattern"
    }
    return $result
}

if {![regexp -line {^points\s+(\d+)\s*$} $good -> points]} {
    puts "FAIL no points line in $params"
    exit 1
}
set cases [list \
    unknown_key  [edited $good {^v_lift } "v_shift "]                             "unknown key v_shift" \
    missing_key  [edited $good {^q_select1 .*$} ""]                               "no q_select1" \
    twice        [edited $good {^(v_trip .*)$} "\\1\n\\1"]                        "v_trip given twice" \
    short_table  [edited $good {^(i_read .*) \S+$} "\\1"]                         "i_read has [expr {$points - 1}] values" \
    long_table   [edited $good {^(c_rbl .*)$} "\\1 1e-13"]                        "c_rbl has [expr {$points + 1}] values" \
    garbled      [edited $good {^t_write .*$} "t_write 2.5e-08s"]                 "2.5e-08s is not a number" \
    late_points  [edited [edited $good {^points .*$} ""] {^(c_rbl .*)$} "\\1\npoints $points"] "comes before points" \
    descending   [edited $good {^v_grid (\S+) (\S+) (\S+)} "v_grid \\1 \\3 \\2"]    "v_grid is not ascending" \
    two_values   [edited $good {^vdd .*$} "vdd 0.8 0.9"]                          "vdd takes one value" \
]

foreach {name text expected} $cases {
    set path [file join $out broken_$name.params]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    lassign [simulate $binary +params=$path] code output
    if {$code == 0 || [string first $expected $output] < 0} {
        puts "FAIL $name: exit code $code, expected a stop with \"$expected\", got: $output"
        incr failed
    }
}

lassign [simulate $binary +params=[file join $out no_such.params]] code output
if {$code == 0 || [string first "cannot open parameter file" $output] < 0} {
    puts "FAIL missing file: exit code $code, got: $output"
    incr failed
}
lassign [simulate $binary] code output
if {$code == 0 || [string first "no parameter file" $output] < 0} {
    puts "FAIL no plusarg: exit code $code, got: $output"
    incr failed
}

puts "model tests: [expr {[llength $cases] / 3 + 3}] run, $failed failed"
exit [expr {$failed > 0}]
