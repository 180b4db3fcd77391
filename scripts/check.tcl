#!/usr/bin/env tclsh
# Project test run: measurement tests, then signoff on every configuration

set passed 0
set failed 0
set failures {}

# Run a command, echo its output, and return {exit_code output}
proc run {command} {
    puts "check: running $command"
    flush stdout
    set channel [open "|$command 2>@1" r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        } else {
            set code 1
        }
    }
    return [list $code $output]
}

# Measurement tests
lassign [run "tclsh tests/all.tcl"] code output
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> test_passed test_failed]} {
    incr failed
    lappend failures "tests/all.tcl printed no count"
} else {
    incr passed $test_passed
    incr failed $test_failed
    if {$code != 0 && $test_failed == 0} {
        incr failed
        lappend failures "tests/all.tcl exited $code"
    }
    if {$test_failed > 0} {
        lappend failures "$test_failed measurement tests"
    }
}

# Every configuration, whole
set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
if {[llength $configurations] == 0} {
    incr failed
    lappend failures "no configuration in signoff/"
}
foreach configuration $configurations {
    lassign [run "signoff run $configuration"] code output
    set lines [split [string trimright $output] \n]
    set verdict [lindex $lines end]
    if {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)( |$)} $verdict]} {
        incr passed
        puts "check: $configuration: $verdict"
    } else {
        incr failed
        lappend failures "$configuration: exit $code, last line '$verdict'"
    }
}

# Pending list
puts "check: signoff/pending"
if {[file readable signoff/pending]} {
    set handle [open signoff/pending r]
    puts [string trimright [read $handle]]
    close $handle
} else {
    puts "(no pending list)"
}

foreach failure $failures {
    puts "check: failed: $failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
