#!/usr/bin/env tclsh
# PRBS bench figures

source [file join [file dirname [info script]] eye.tcl]

# Read the options
set options [dict create -ui 0.8e-9 -idle 20e-9 -edges 1 -worst_edge 0 -dir ""]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "prbs_post: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
foreach name {-edges -worst_edge} {
    if {![string is boolean -strict [dict get $options $name]]} {
        puts stderr "prbs_post: $name takes 0 or 1"
        exit 2
    }
}
if {[dict get $options -worst_edge] && ![dict get $options -edges]} {
    puts stderr "prbs_post: -worst_edge needs the edges"
    exit 2
}
if {[catch {eye::run_folder [dict get $options -dir]} folder]} {
    puts stderr "prbs_post: $folder"
    exit 2
}
set ui [dict get $options -ui]
set pattern [eye::prbs7]
set start [expr {[dict get $options -idle] + [llength $pattern] * $ui}]
set stop [expr {$start + [llength $pattern] * $ui}]

# Measure the second pattern period of the light
if {[catch {
    puts "prbs_post: reading [file join $folder light.txt]"
    set light [eye::read_wave [file join $folder light.txt]]
    set result [eye::measure $light $pattern $start $ui [dict get $options -edges]]
} message]} {
    puts stderr "prbs_post: $message"
    exit 1
}

# Take the overshoot of the light and the least junction current
if {[catch {
    if {[dict exists $result one]} {
        set peak [lindex [eye::extremes $light $start $stop] 1]
        dict set result overshoot_pct \
            [eye::overshoot_pct $peak [dict get $result one] [dict get $result zero]]
    }
    set junction [eye::read_wave [file join $folder junction.txt]]
    dict set result min_junction_ma [expr {1e3 * [lindex [eye::extremes $junction $start $stop] 0]}]
} message]} {
    puts stderr "prbs_post: $message"
    exit 1
}

# Take the worse edge
if {[dict get $options -worst_edge] && [dict exists $result tr] && [dict exists $result tf]} {
    dict set result edge [expr {max([dict get $result tr], [dict get $result tf])}]
}

# Print every figure that was measured
#   A light too broken for levels or edges still gives its bit errors and whatever was measured
#   before the measurement stopped. The figures that it cannot give are left out, so that their
#   rows fail for want of a value.
if {[dict exists $result error]} {
    puts stderr "prbs_post: the measurement stopped early: [dict get $result error]"
}
if {[dict exists $result latency_ui]} {
    puts [format "prbs_post: one %.4f mW, zero %.4f mW, latency %.3f UI" \
              [dict get $result one] [dict get $result zero] [dict get $result latency_ui]]
}
if {[dict exists $result rebound_pct]} {
    puts [format "prbs_post: largest rebound inside an edge %.2f%% of the swing" \
              [dict get $result rebound_pct]]
}
foreach {name key scale form} {
    bit_errors bit_errors 1 %d
    one_mw one 1 %.5f
    zero_mw zero 1 %.5f
    eye_ui eye_ui 1 %.4f
    tr_ps tr 1e12 %.2f
    tf_ps tf 1e12 %.2f
    edge_ps edge 1e12 %.2f
    asym_pct asym_pct 1 %.3f
    nonmonotonic_edges nonmonotonic 1 %d
    overshoot_pct overshoot_pct 1 %.3f
    min_junction_ma min_junction_ma 1 %.4f
} {
    if {[dict exists $result $key]} {
        puts [format "%s = $form" $name [expr {$scale * [dict get $result $key]}]]
    }
}
