#!/usr/bin/env tclsh
# PRBS bench figures

source [file join [file dirname [info script]] eye.tcl]

# Read the options
set options [dict create -ui 0.8e-9 -idle 20e-9 -edges 1 -dir ""]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "prbs_post: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
set folder [dict get $options -dir]
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "prbs_post: give -dir or set SIGNOFF_DIR"
        exit 2
    }
    set folder $env(SIGNOFF_DIR)
}
set ui [dict get $options -ui]
set pattern [eye::prbs7]
set start [expr {[dict get $options -idle] + [llength $pattern] * $ui}]
set stop [expr {$start + [llength $pattern] * $ui}]

if {[catch {
    # measure the second pattern period of the light
    puts "prbs_post: reading [file join $folder light.txt]"
    set light [eye::read_wave [file join $folder light.txt]]
    set result [eye::measure $light $pattern $start $ui [dict get $options -edges]]

    # take the slicer-input offset of each chain against the threshold
    set offset 0.0
    foreach chain {sp sn} {
        set wave [eye::read_wave [file join $folder $chain.txt]]
        set threshold [eye::read_wave [file join $folder vth.txt]]
        set difference [expr {[eye::average $wave $start $stop] - [eye::average $threshold $start $stop]}]
        puts [format "prbs_post: %s offset %.3f mV" $chain [expr {1e3 * $difference}]]
        set offset [expr {max($offset, abs($difference))}]
    }
} message]} {
    puts stderr "prbs_post: $message"
    exit 1
}

# Print the figures
puts [format "prbs_post: one %.4f mW, zero %.4f mW, latency %.3f UI" \
          [dict get $result one] [dict get $result zero] [dict get $result latency_ui]]
puts [format "one_mw = %.5f" [dict get $result one]]
puts [format "zero_mw = %.5f" [dict get $result zero]]
puts [format "eye_ui = %.4f" [dict get $result eye_ui]]
puts [format "bit_errors = %d" [dict get $result bit_errors]]
puts [format "offset_mv = %.3f" [expr {1e3 * $offset}]]
if {[dict get $options -edges]} {
    puts [format "tr_ps = %.2f" [expr {1e12 * [dict get $result tr]}]]
    puts [format "tf_ps = %.2f" [expr {1e12 * [dict get $result tf]}]]
    puts [format "asym_pct = %.3f" [dict get $result asym_pct]]
}
