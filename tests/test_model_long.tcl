# Long-run measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts model_long.tcl]

# Build light that follows bits with linear ramps, late by a latency
#   late: {index shift} pairs that move single edges by a share of a UI.
proc ramp_light {bits ui latency ramp {late {}}} {
    set level [expr {[lindex $bits 0] ? 2.1 : 0.15}]
    set time 0.0
    set points [list 0.0 $level]
    for {set i 1} {$i < [llength $bits]} {incr i} {
        set target [expr {[lindex $bits $i] ? 2.1 : 0.15}]
        if {$target != $level} {
            set edge [expr {$i * $ui + $latency}]
            foreach {index shift} $late {
                if {$index == $i} {
                    set edge [expr {$edge + $shift * $ui}]
                }
            }
            lappend points [expr {$edge - $ramp / 2}] $level [expr {$edge + $ramp / 2}] $target
            set level $target
        }
    }
    lappend points [expr {([llength $bits] + 4) * $ui}] $level
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# The PRBS7 matches the prbs bench's, and PRBS15 has its length and run of 15 ones
harness::case long_prbs7_matches_bench {
    expr {[long::prbs 7] eq [eye::prbs7]}
}
harness::case long_prbs15_length {
    set bits [long::prbs 15]
    expr {[llength $bits] == 32767 && [string first [string repeat 1 15] [join $bits ""]] >= 0
          && [string first [string repeat 1 16] [join $bits ""]] < 0}
}
harness::case long_prbs_refuses_order {
    harness::raises "*order must be*" {long::prbs 9}
}

# Errors at a known latency, with the flipped bits counted
harness::case long_errors_known {
    set sent [long::prbs 7]
    set received [concat {1 0 1} [lrange $sent 0 end-3]]
    lset received 40 [expr {1 - [lindex $received 40]}]
    lset received 90 [expr {1 - [lindex $received 90]}]
    expr {[long::errors $received $sent] eq {3 2}}
}
harness::case long_errors_empty {
    harness::raises "*0 bits received*" {long::errors {} {1 0 1}}
}

# Eye width of clean light 1.625 UI late (sampled one bit later), and with one edge 0.1 UI late
# or early
set ui 0.8e-9
set bits [long::prbs 7]
harness::case long_measure_clean {
    set result [long::measure [ramp_light $bits $ui 1.3e-9 0.2e-9] $bits 0.0 [expr {127 * $ui}] $ui]
    expr {[harness::near [dict get $result eye_ui] 1.0 1e-6] == 1 && [dict get $result bit_errors] == 0
          && [dict get $result latency] == 1 && [harness::near [dict get $result one] 2.1 1e-9] == 1}
}
harness::case long_measure_late_edge {
    set result [long::measure [ramp_light $bits $ui 1.3e-9 0.2e-9 {20 0.1}] $bits 0.0 [expr {127 * $ui}] $ui]
    harness::near [dict get $result eye_ui] 0.9 1e-3
}
harness::case long_measure_early_edge {
    set result [long::measure [ramp_light $bits $ui 1.3e-9 0.2e-9 {20 -0.1}] $bits 0.0 [expr {127 * $ui}] $ui]
    harness::near [dict get $result eye_ui] 0.9 1e-3
}
harness::case long_measure_flat {
    harness::raises "*flat*" {long::measure {{0 1e-6} {1.0 1.0}} $bits 0.0 [expr {127 * $ui}] $ui}
}
