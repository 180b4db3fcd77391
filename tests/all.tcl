#!/usr/bin/env tclsh
# Measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

# Run every test file in this interpreter
foreach path [lsort [glob -directory $here test_*.tcl]] {
    puts "tests: [file tail $path]"
    if {[catch {source $path} message]} {
        incr harness::failed
        puts "FAIL [file tail $path]: $message"
    }
}

# Report
if {[llength $harness::missed]} {
    puts "listed misses: [join $harness::missed {, }]"
}
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
