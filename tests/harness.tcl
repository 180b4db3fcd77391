# Test harness

# Keep the counts when several test files source this one
if {[namespace exists harness]} {
    return
}

namespace eval harness {
    variable scripts [file join [file dirname [file normalize [info script]]] .. scripts]
    variable passed 0
    variable failed 0
    variable missed {}
    variable listed {}
    set path [file join [file dirname [info script]] misses.txt]
    if {[file readable $path]} {
        set handle [open $path r]
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {$line ne "" && [string index $line 0] ne "#"} {
                lappend listed [lindex $line 0]
            }
        }
        close $handle
    }
}

# Run one case: the script must return a true value
proc harness::case {name script} {
    variable passed
    variable failed
    variable missed
    variable listed
    set ok 0
    if {[catch {uplevel 1 $script} result]} {
        set detail "error: $result"
    } elseif {[string is true -strict $result]} {
        set ok 1
    } else {
        set detail "returned $result"
    }
    if {$ok} {
        incr passed
        puts "PASS $name"
    } elseif {$name in $listed} {
        lappend missed $name
        puts "MISS $name (listed): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Expect an error whose message matches a pattern
proc harness::raises {pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            return 1
        }
        return "wrong error: $message"
    }
    return "no error"
}

# Compare a number with a known answer
proc harness::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value is not within $tolerance of $expected"
}

# Make a scratch folder for one test file under TMPDIR, or /tmp without it
proc harness::scratch {name} {
    global env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ${name}_[pid]]
    file mkdir $folder
    return $folder
}

# Write a wrdata file from time-value pairs, with the digits given after the point
proc harness::write_wave {path points {digits 9}} {
    set handle [open $path w]
    foreach {t v} $points {
        puts $handle [format " %.${digits}e  %.${digits}e" $t $v]
    }
    close $handle
}

# Run a post script of scripts/ on a run folder: returns {exit_code output}
proc harness::run_post {script folder args} {
    variable scripts
    set code [catch {exec tclsh [file join $scripts $script.tcl] -dir $folder {*}$args 2>@1} output]
    return [list $code $output]
}
