#!/usr/bin/env tclsh
# runs every tests/test_*.tcl; a test passes when its body returns without error

set root [file dirname [file dirname [file normalize [info script]]]]
# the counts live in their own namespace, because test bodies run at global level
namespace eval count {
    variable passed 0
    variable failed 0
}

proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        incr count::failed
        puts "FAIL $name: $message"
    } else {
        incr count::passed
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

puts "tests: $count::passed passed, $count::failed failed"
exit [expr {$count::failed > 0}]
