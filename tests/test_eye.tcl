# Optical eye measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts eye.tcl]
set cases [file join $here cases]
set scratch [harness::scratch eye_tests]

set ui 0.8e-9
set pattern [eye::prbs7]
set idle 20e-9
set start [expr {$idle + 127 * $ui}]

# Build a light waveform: linear ramps centred on each bit boundary
#   Bit i of three pattern periods starts at idle + (i - 127) UI + delay, so the measured
#   period holds bits 254 - delay/UI onwards.
#   options: -rise and -fall are 0-100% ramp times, -delay the latency,
#   -jitter a list of {edge_index shift} pairs, -slow {edge_index ramp}, -flip bit indices
proc synth {args} {
    global ui pattern idle
    set options [dict create -rise 250e-12 -fall 375e-12 -delay 1.3e-9 -jitter {} -slow {} \
                     -flip {} -one 2.1 -zero 0.15]
    set options [dict merge $options $args]
    set bits [concat $pattern $pattern $pattern]
    foreach index [dict get $options -flip] {
        lset bits $index [expr {1 - [lindex $bits $index]}]
    }
    set shifts [dict create {*}[dict get $options -jitter]]
    set slows [dict create {*}[dict get $options -slow]]
    set one [dict get $options -one]
    set zero [dict get $options -zero]
    set level [expr {[lindex $bits 0] ? $one : $zero}]
    set time [expr {$idle - 127 * $ui + [dict get $options -delay]}]
    set points [list $time $level]
    set edge 0
    for {set i 1} {$i < [llength $bits]} {incr i} {
        set time [expr {$time + $ui}]
        set bit [lindex $bits $i]
        set target [expr {$bit ? $one : $zero}]
        if {$target == $level} {
            continue
        }
        set ramp [dict get $options [expr {$bit ? "-rise" : "-fall"}]]
        if {[dict exists $slows $edge]} {
            set ramp [dict get $slows $edge]
        }
        set centre $time
        if {[dict exists $shifts $edge]} {
            set centre [expr {$time + [dict get $shifts $edge] * $ui}]
        }
        lappend points [expr {$centre - $ramp / 2}] $level [expr {$centre + $ramp / 2}] $target
        set level $target
        incr edge
    }
    lappend points [expr {$time + 10 * $ui}] $level
    return $points
}

# Write points as a wrdata file and read them back
proc wave_of {name points} {
    global scratch
    set path [file join $scratch $name.txt]
    harness::write_wave $path $points
    return [eye::read_wave $path]
}

proc measure_points {name points} {
    global pattern start ui
    return [eye::measure [wave_of $name $points] $pattern $start $ui]
}

# Index of the first rising and falling edges inside the measured period
proc edges_in_period {} {
    global pattern
    set bits [concat $pattern $pattern $pattern]
    set edge 0
    set found {}
    for {set i 1} {$i < [llength $bits]} {incr i} {
        if {[lindex $bits $i] != [lindex $bits [expr {$i - 1}]]} {
            lappend found [list $edge $i [lindex $bits $i]]
            incr edge
        }
    }
    return $found
}

puts "eye tests: known waveforms"

harness::case prbs7_has_64_ones {
    expr {[llength $pattern] == 127 && [tcl::mathop::+ {*}$pattern] == 64}
}

harness::case prbs7_repeats_with_period_127 {
    set bits [eye::prbs7 0x55]
    expr {[llength $bits] == 127 && [lsort -unique $bits] eq {0 1}}
}

set clean [measure_points clean [synth]]

# A 250 ps ramp is 200 ps from 10 to 90%, a 375 ps ramp 300 ps
harness::case rise_time_known {
    harness::near [expr {1e12 * [dict get $clean tr]}] 200.0 1.0
}

harness::case fall_time_known {
    harness::near [expr {1e12 * [dict get $clean tf]}] 300.0 1.0
}

harness::case asymmetry_known {
    harness::near [dict get $clean asym_pct] 40.0 0.5
}

harness::case levels_known {
    expr {[harness::near [dict get $clean one] 2.1 1e-6] == 1 && [harness::near [dict get $clean zero] 0.15 1e-6] == 1}
}

harness::case clean_eye_is_open {
    harness::near [dict get $clean eye_ui] 1.0 0.002
}

harness::case clean_has_no_bit_errors {
    expr {[dict get $clean bit_errors] == 0}
}

# Swap the ramps: rise and fall must swap too
harness::case swapped_edges_swap_figures {
    set swapped [measure_points swapped [synth -rise 375e-12 -fall 250e-12]]
    expr {[harness::near [expr {1e12 * [dict get $swapped tr]}] 300.0 1.0] == 1
          && [harness::near [expr {1e12 * [dict get $swapped tf]}] 200.0 1.0] == 1}
}

# A latency of several UI is found and costs no bits
harness::case latency_found {
    set late [measure_points late [synth -delay 3.7e-9]]
    expr {[dict get $late bit_errors] == 0
          && [harness::near [expr {1e12 * [dict get $late tr]}] 200.0 1.0] == 1}
}

puts "eye tests: worst edge in both orders"

set edge_list [edges_in_period]
set rising {}
foreach item $edge_list {
    lassign $item edge index bit
    if {$bit && $index > 254 + 5 && $index < 381 - 8 && [lindex [concat $pattern $pattern $pattern] [expr {$index + 1}]] == 1} {
        lappend rising $edge
    }
}
set first_rise [lindex $rising 0]
set last_rise [lindex $rising end]

harness::case worst_rise_early {
    set result [measure_points slow_early [synth -slow [list $first_rise 500e-12]]]
    harness::near [expr {1e12 * [dict get $result tr]}] 400.0 1.0
}

harness::case worst_rise_late {
    set result [measure_points slow_late [synth -slow [list $last_rise 500e-12]]]
    harness::near [expr {1e12 * [dict get $result tr]}] 400.0 1.0
}

puts "eye tests: crossings folded around their circular mean"

# One cluster centred on the UI boundary and one in the middle must give one width
set boundary [list 0.96 0.02 0.99 0.04 0.98 0.01]
set middle [list 0.46 0.52 0.49 0.54 0.48 0.51]
proc width_of {phases} {
    set times {}
    foreach phase $phases {
        lappend times [expr {100e-9 + (7 + $phase) * 0.8e-9}]
    }
    return [dict get [eye::eye_width $times 100e-9 0.8e-9] eye_ui]
}

harness::case eye_cluster_on_boundary {
    harness::near [width_of $boundary] 0.92 1e-9
}

harness::case eye_cluster_in_middle {
    harness::near [width_of $middle] 0.92 1e-9
}

harness::case eye_cluster_on_boundary_reversed {
    harness::near [width_of [lreverse $boundary]] 0.92 1e-9
}

harness::case eye_cluster_in_middle_reversed {
    harness::near [width_of [lreverse $middle]] 0.92 1e-9
}

harness::case eye_cases_from_file {
    set handle [open [file join $cases crossings_boundary.txt] r]
    set phases {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
            lappend phases [string trim $line]
        }
    }
    close $handle
    harness::near [width_of $phases] 0.90 1e-9
}

# Jitter of +-0.1 UI on alternate edges closes the eye to 0.8 UI, wherever the origin lies
harness::case eye_jitter_known {
    set jitter {}
    set edge 0
    foreach item $edge_list {
        lappend jitter [lindex $item 0] [expr {$edge % 2 ? 0.1 : -0.1}]
        incr edge
    }
    set result [measure_points jitter [synth -rise 250e-12 -fall 250e-12 -jitter $jitter]]
    harness::near [dict get $result eye_ui] 0.8 0.002
}

harness::case eye_jitter_across_origin {
    set jitter {}
    set edge 0
    foreach item $edge_list {
        lappend jitter [lindex $item 0] [expr {$edge % 2 ? 0.1 : -0.1}]
        incr edge
    }
    set result [measure_points jitter_origin [synth -rise 250e-12 -fall 250e-12 -jitter $jitter -delay 1.6e-9]]
    harness::near [dict get $result eye_ui] 0.8 0.002
}

puts "eye tests: bit errors"

harness::case one_flipped_bit_counts_one {
    set result [measure_points flipped [synth -flip {300}]]
    expr {[dict get $result bit_errors] == 1}
}

harness::case inverted_light_counts_errors {
    set result [measure_points inverted [synth -one 0.15 -zero 2.1]]
    expr {[dict get $result bit_errors] > 50 && [string match "*one level*" [dict get $result error]]
          && ![dict exists $result tr]}
}

# Light that no longer follows the data keeps its bit count and gives no edges
harness::case constant_light_counts_errors {
    set points [list 0 4.0 150e-9 4.0 150.2e-9 4.1 150.4e-9 4.0 300e-9 4.0]
    set result [measure_points constant $points]
    expr {[dict get $result bit_errors] > 50 && [dict exists $result error] && ![dict exists $result eye_ui]}
}

# An edge too slow to measure keeps the levels and eye found before it
#   The fall from the run of seven ones into the run of six zeros leaves room for a 4 ns ramp.
set long_fall ""
set all_bits [concat $pattern $pattern $pattern]
foreach item $edge_list {
    lassign $item edge index bit
    if {!$bit && $index >= 254 && $index < 381 - 8
            && [lrange $all_bits [expr {$index - 7}] [expr {$index + 5}]] eq {1 1 1 1 1 1 1 0 0 0 0 0 0}} {
        set long_fall $edge
    }
}

harness::case unmeasurable_edge_keeps_levels {
    set result [measure_points stalled [synth -slow [list $long_fall 4e-9]]]
    expr {[string match "*does not span*" [dict get $result error]] && [dict exists $result eye_ui]
          && [harness::near [dict get $result one] 2.1 1e-6] == 1 && ![dict exists $result tf]}
}

puts "eye tests: slicer offset average"

harness::case average_known {
    set wave [wave_of ramp {0 0 1e-9 1.0 2e-9 1.0}]
    harness::near [eye::average $wave 0 2e-9] 0.75 1e-12
}

harness::case average_keeps_sign {
    set wave [wave_of negative {0 -0.02 1e-9 -0.02}]
    harness::near [eye::average $wave 0.2e-9 0.8e-9] -0.02 1e-12
}

puts "eye tests: bad input must fail"

harness::case missing_file_fails {
    harness::raises "*cannot read*" {eye::read_wave [file join $cases no_such_file.txt]}
}

harness::case empty_file_fails {
    harness::raises "*no waveform*" {eye::read_wave [file join $cases empty.txt]}
}

harness::case garbled_file_fails {
    harness::raises "*not two numbers*" {eye::read_wave [file join $cases garbled.txt]}
}

harness::case time_going_back_fails {
    harness::raises "*back in time*" {eye::read_wave [file join $cases backwards.txt]}
}

harness::case single_crossing_fails {
    harness::raises "*at least two crossings*" {eye::eye_width {101e-9} 100e-9 0.8e-9}
}

harness::case no_crossing_fails {
    harness::raises "*at least two crossings*" {eye::eye_width {} 100e-9 0.8e-9}
}

harness::case flat_light_fails {
    harness::raises "*flat*" {measure_points flat [list 0 1.0 300e-9 1.0]}
}

harness::case short_waveform_fails {
    harness::raises "*does not cover*" {measure_points short [list 0 0.15 150e-9 2.1]}
}

puts "eye tests: extremes and overshoot"

harness::case extremes_inside_window {
    set wave [list {0 1 2 3} {1.0 3.0 -2.0 0.0}]
    expr {[eye::extremes $wave 0.5 2.5] eq {-2.0 3.0}}
}

harness::case extremes_interpolate_window_ends {
    set wave [list {0 1 2 3} {1.0 3.0 -2.0 0.0}]
    expr {[eye::extremes $wave 2.5 3] eq {-1.0 0.0}}
}

harness::case overshoot_known_answer {
    harness::near [eye::overshoot_pct 2.52 2.1 0.15] 21.538 0.001
}

harness::case overshoot_below_one_is_negative {
    harness::near [eye::overshoot_pct 1.9 2.1 0.15] -10.256 0.001
}

harness::case overshoot_swapped_levels_fail {
    harness::raises "*not above*" {eye::overshoot_pct 2.52 0.15 2.1}
}

file delete -force $scratch
