# Test harness

# Keep the counts when several test files source this one
if {[namespace exists harness]} {
    return
}

namespace eval harness {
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
