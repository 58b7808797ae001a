#!/usr/bin/env tclsh
# runs every tests/test_*.tcl; a test passes when its body returns without error

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect_near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc expect_error {script} {
    if {![catch {uplevel 1 $script}]} {
        error "no error from: $script"
    }
}

foreach file [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    source $file
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
