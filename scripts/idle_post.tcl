#!/usr/bin/env tclsh
# Idle bench figures

source [file join [file dirname [info script]] eye.tcl]

# Read the options
set options [dict create -ui 0.8e-9 -data 20e-9 -idle_start "" -idle_stop "" -skip_bits 40 -dir ""]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "idle_post: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
set pattern [eye::prbs7]
set count [llength $pattern]
set ui [dict get $options -ui]
set data [dict get $options -data]
if {![string is double -strict $ui] || $ui <= 0 || ![string is double -strict $data]} {
    puts stderr "idle_post: -ui must be a positive time and -data a time"
    exit 2
}
if {[dict get $options -idle_start] eq ""} {
    dict set options -idle_start [expr {$data + $count * $ui}]
}
set idle_start [dict get $options -idle_start]
if {[dict get $options -idle_stop] eq "" && [string is double -strict $idle_start]} {
    dict set options -idle_stop [expr {$idle_start + 1e-6}]
}
set idle_stop [dict get $options -idle_stop]
if {![string is double -strict $idle_start] || ![string is double -strict $idle_stop]
        || $idle_start < $data || $idle_stop - $idle_start < 200e-9} {
    puts stderr "idle_post: the idle must start after -data and last at least 200 ns"
    exit 2
}
set skip [dict get $options -skip_bits]
if {![string is integer -strict $skip] || $skip < 0 || $skip >= 2 * $count} {
    puts stderr "idle_post: -skip_bits must be a whole number of bits from 0 to [expr {2 * $count - 1}]"
    exit 2
}
if {[catch {eye::run_folder [dict get $options -dir]} folder]} {
    puts stderr "idle_post: $folder"
    exit 2
}

# Measure the levels of a wave over one pattern period, or stop with why there are none
#   The levels, the mean and the latency are found together, so one of them stands for all.
proc settled_levels {wave name pattern start ui} {
    set result [eye::measure $wave $pattern $start $ui 0]
    if {![dict exists $result one]} {
        error "no $name levels: [dict get $result error]"
    }
    return $result
}

# Read the light and the junction current
if {[catch {
    foreach name {light junction} {
        puts "idle_post: reading [file join $folder $name.txt]"
        set $name [eye::read_wave [file join $folder $name.txt]]
    }
} message]} {
    puts stderr "idle_post: $message"
    exit 1
}
set end [lindex $junction 0 end]
set settled [expr {$idle_stop + $count * $ui}]
set figures [dict create]
set missing {}

# Measure the settled junction levels on the second resumed period
if {[catch {
    set levels [settled_levels $junction junction $pattern $settled $ui]
    set one [dict get $levels one]
    set zero [dict get $levels zero]
    set swing [expr {$one - $zero}]
    puts [format "idle_post: settled junction one %.4f mA, zero %.4f mA" [expr {1e3 * $one}] [expr {1e3 * $zero}]]
} message]} {
    lappend missing "junction levels: $message"
}

# Take the least and peak junction current from the first data onwards
if {[catch {
    lassign [eye::extremes $junction $data $end] least peak
    puts [format "idle_post: junction from %.4f to %.4f mA" [expr {1e3 * $least}] [expr {1e3 * $peak}]]
    dict set figures idle_min_junction_ma [expr {1e3 * $least}]
    if {![info exists swing]} {
        error "the peak needs the settled junction levels"
    }
    dict set figures idle_peak_pct [eye::overshoot_pct $peak $one $zero]
} message]} {
    lappend missing "junction extremes: $message"
}

# Take the level held over the last 200 ns of idle
if {[catch {
    set held [eye::average $junction [expr {$idle_stop - 200e-9}] $idle_stop]
    puts [format "idle_post: junction held at %.4f mA at the end of idle" [expr {1e3 * $held}]]
    if {![info exists swing]} {
        error "the level needs the settled junction levels"
    }
    dict set figures idle_level_pct [expr {100.0 * ($held - $zero) / $swing}]
} message]} {
    lappend missing "idle level: $message"
}

# Measure the latency and threshold of the light on the second resumed period
if {[catch {
    set result [settled_levels $light light $pattern $settled $ui]
    set latency [dict get $result latency_ui]
    set threshold [dict get $result mean]
    puts [format "idle_post: light one %.4f mW, zero %.4f mW, latency %.3f UI" \
              [dict get $result one] [dict get $result zero] $latency]
} message]} {
    lappend missing "light: $message"
}

# Compare every resumed bit with the pattern sent
#   The resumed data restarts the pattern at its first bit, so resumed bit k is pattern bit
#   k mod 127 and reaches the light one latency later.
if {[info exists latency] && [catch {
    set wrong {}
    for {set bit 0} {$bit < 2 * $count} {incr bit} {
        set time [expr {$idle_stop + ($bit + $latency + 0.5) * $ui}]
        set received [expr {[eye::value_at $light $time] > $threshold ? 1 : 0}]
        if {$received != [lindex $pattern [expr {$bit % $count}]]} {
            lappend wrong $bit
        }
    }
    set errors 0
    foreach bit $wrong {
        if {$bit >= $skip} {
            incr errors
        }
    }
    puts "idle_post: resumed bits received wrong: [expr {[llength $wrong] ? [lrange $wrong 0 19] : "none"}]"
    dict set figures resume_bit_errors $errors

    # a last resumed bit received wrong gives 254, one past the bits compared
    dict set figures resume_first_good_bit [expr {[llength $wrong] ? [lindex $wrong end] + 1 : 0}]
} message]} {
    lappend missing "resumed bits: $message"
}

# Print every figure that was measured
#   A figure that could not be measured is left out and named on stderr, and the script then
#   ends with a failure, so that no row reads a missing figure as met.
foreach {name form} {
    idle_min_junction_ma %.4f
    idle_peak_pct %.3f
    idle_level_pct %.3f
    resume_bit_errors %d
    resume_first_good_bit %d
} {
    if {[dict exists $figures $name]} {
        puts [format "%s = $form" $name [dict get $figures $name]]
    }
}
foreach problem $missing {
    puts stderr "idle_post: $problem"
}
exit [expr {[llength $missing] > 0}]
