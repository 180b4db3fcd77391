# Non-monotonic edge tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts eye.tcl]
set scratch [harness::scratch edges_tests]

set ui 0.8e-9
set pattern [eye::prbs7]
set idle 20e-9
set start [expr {$idle + 127 * $ui}]
set all_bits [concat $pattern $pattern $pattern]

# Build light from three pattern periods with a shape for each edge
#   A shape is a list of {time fraction} pairs around the bit boundary, where the fraction
#   runs from 0 at the old level to 1 at the new one, so one shape serves rises and falls.
#   shapes: bit index -> shape, for the edge into that bit
proc shaped_light {shapes {delay 1.3e-9}} {
    global ui idle all_bits
    set one 2.1
    set zero 0.15
    set clean {-125e-12 0 125e-12 1}
    set level [expr {[lindex $all_bits 0] ? $one : $zero}]
    set time [expr {$idle - 127 * $ui + $delay}]
    set points [list $time $level]
    for {set i 1} {$i < [llength $all_bits]} {incr i} {
        set time [expr {$time + $ui}]
        set target [expr {[lindex $all_bits $i] ? $one : $zero}]
        if {$target == $level} {
            continue
        }
        set shape [expr {[dict exists $shapes $i] ? [dict get $shapes $i] : $clean}]
        foreach {offset fraction} $shape {
            lappend points [expr {$time + $offset}] [expr {$level + $fraction * ($target - $level)}]
        }
        set level $target
    }
    lappend points [expr {$time + 10 * $ui}] $level
    return $points
}

# Measure shaped light over the second period
proc measure_shaped {name shapes {delay 1.3e-9}} {
    global scratch pattern start ui
    set path [file join $scratch $name.txt]
    harness::write_wave $path [shaped_light $shapes $delay]
    return [eye::measure [eye::read_wave $path] $pattern $start $ui]
}

# Bit indices of the rises or falls whose edge lies in the measured period at 1.3 ns latency
proc edges_into {bit {from 253} {to 379}} {
    global all_bits
    set found {}
    for {set i $from} {$i <= $to} {incr i} {
        if {[lindex $all_bits $i] == $bit && [lindex $all_bits [expr {$i - 1}]] != $bit} {
            lappend found $i
        }
    }
    return $found
}

# Give every listed edge one shape
proc shapes_for {indices shape} {
    set shapes [dict create]
    foreach i $indices {
        dict set shapes $i $shape
    }
    return $shapes
}

# Stall at 54% of the swing and rebound 6.8%, as the falls did in the review
set stall {-150e-12 0 -50e-12 0.46 0 0.392 150e-12 1}
# Rebound of 1.9% at 57%, below the 2% that counts
set small {-150e-12 0 -50e-12 0.43 0 0.411 150e-12 1}
# Cross the mean three times with a rebound of 1% only
set wiggle {-150e-12 0 -40e-12 0.505 0 0.495 150e-12 1}
# Half step held flat at the mean, and at 45%
set step_mean {-150e-12 0 -75e-12 0.5 40e-12 0.5 150e-12 1}
set step_low {-150e-12 0 -75e-12 0.45 40e-12 0.45 150e-12 1}
# Rebound of 3%
set three {-150e-12 0 -50e-12 0.4 0 0.37 150e-12 1}
# Cross the mean twice in the window and finish late, with a rebound of 1%
set late {-150e-12 0 -40e-12 0.505 0 0.495 450e-12 0.499 650e-12 1}
# Ring between 8% and -2% before the edge
set wobble {-300e-12 0.08 -200e-12 -0.02 -125e-12 0 125e-12 1}
# Overshoot to 140% and ring back to 85% after the edge
set ring {-125e-12 0 125e-12 1 175e-12 1.4 250e-12 0.85 320e-12 1}

set rises [edges_into 1]
set falls [edges_into 0]

puts "edge tests: clean light"

harness::case period_has_32_rises_and_32_falls {
    expr {[llength $rises] == 32 && [llength $falls] == 32}
}

harness::case clean_edges_are_monotonic {
    set result [measure_shaped clean {}]
    expr {[dict get $result nonmonotonic] == 0 && [harness::near [dict get $result rebound_pct] 0.0 1e-9] == 1}
}

puts "edge tests: stalled and rebounding edges"

harness::case three_stalled_falls_count_three {
    set picked [list [lindex $falls 2] [lindex $falls 15] [lindex $falls 30]]
    set result [measure_shaped stall3 [shapes_for $picked $stall]]
    expr {[dict get $result nonmonotonic] == 3 && [harness::near [dict get $result rebound_pct] 6.8 1e-6] == 1}
}

harness::case every_stalled_fall_counts {
    set result [measure_shaped stall_all [shapes_for [edges_into 0 0 380] $stall]]
    expr {[dict get $result nonmonotonic] == 32 && [dict get $result bit_errors] == 0}
}

harness::case stalled_rises_count_too {
    set picked [list [lindex $rises 0] [lindex $rises 9] [lindex $rises 20] [lindex $rises end]]
    set result [measure_shaped stall_rise [shapes_for $picked $stall]]
    expr {[dict get $result nonmonotonic] == 4 && [harness::near [dict get $result rebound_pct] 6.8 1e-6] == 1}
}

harness::case edges_at_both_ends_of_period_count {
    set sorted [lsort -integer [concat $rises $falls]]
    set picked [list [lindex $sorted 0] [lindex $sorted end]]
    set result [measure_shaped stall_ends [shapes_for $picked $stall]]
    expr {[dict get $result nonmonotonic] == [llength $picked]}
}

harness::case stalls_outside_period_are_left_out {
    set result [measure_shaped stall_outside [shapes_for [concat [edges_into 0 1 240] [edges_into 1 1 240]] $stall]]
    expr {[dict get $result nonmonotonic] == 0}
}

harness::case rebound_below_two_percent_is_not_counted {
    set result [measure_shaped small [shapes_for [concat $falls $rises] $small]]
    expr {[dict get $result nonmonotonic] == 0 && [harness::near [dict get $result rebound_pct] 1.9 1e-6] == 1}
}

puts "edge tests: mean-level crossings"

harness::case triple_crossing_counts_once_per_rise {
    set picked [lrange $rises 3 7]
    set result [measure_shaped wiggle_rise [shapes_for $picked $wiggle]]
    expr {[dict get $result nonmonotonic] == 5 && [harness::near [dict get $result rebound_pct] 1.0 1e-6] == 1}
}

harness::case triple_crossing_counts_once_per_fall {
    set picked [lrange $falls 10 11]
    set result [measure_shaped wiggle_fall [shapes_for $picked $wiggle]]
    expr {[dict get $result nonmonotonic] == 2}
}

# The late finish needs a second equal bit after the rise
harness::case double_crossing_counts_once {
    set picked {}
    foreach i $rises {
        if {[lindex $all_bits [expr {$i + 1}]] == 1 && [llength $picked] < 3} {
            lappend picked $i
        }
    }
    set result [measure_shaped late [shapes_for $picked $late]]
    expr {[llength $picked] == 3 && [dict get $result nonmonotonic] == 3}
}

harness::case flat_step_at_mean_is_not_counted {
    set result [measure_shaped step_mean [shapes_for [concat $rises $falls] $step_mean]]
    expr {[dict get $result nonmonotonic] == 0 && [dict get $result bit_errors] == 0}
}

harness::case flat_step_below_mean_is_not_counted {
    set result [measure_shaped step_low [shapes_for [concat $rises $falls] $step_low]]
    expr {[dict get $result nonmonotonic] == 0}
}

harness::case ringing_after_edge_is_not_counted {
    set result [measure_shaped ring [shapes_for [concat $rises $falls] $ring]]
    expr {[dict get $result nonmonotonic] == 0 && [harness::near [dict get $result rebound_pct] 0.0 1e-9] == 1}
}

# The wobble needs a second equal bit before the edge
harness::case ringing_before_edge_is_not_counted {
    set picked {}
    foreach i [concat $rises $falls] {
        if {[lindex $all_bits [expr {$i - 2}]] == [lindex $all_bits [expr {$i - 1}]]} {
            lappend picked $i
        }
    }
    set result [measure_shaped wobble [shapes_for $picked $wobble]]
    expr {[llength $picked] > 20 && [dict get $result nonmonotonic] == 0}
}

puts "edge tests: largest rebound in both orders"

harness::case largest_rebound_late {
    set shapes [dict create [lindex $falls 4] $three [lindex $falls 25] $stall]
    set result [measure_shaped order_late $shapes]
    expr {[dict get $result nonmonotonic] == 2 && [harness::near [dict get $result rebound_pct] 6.8 1e-6] == 1}
}

harness::case largest_rebound_early {
    set shapes [dict create [lindex $falls 4] $stall [lindex $falls 25] $three]
    set result [measure_shaped order_early $shapes]
    expr {[dict get $result nonmonotonic] == 2 && [harness::near [dict get $result rebound_pct] 6.8 1e-6] == 1}
}

puts "edge tests: crossing phase on the UI boundary"

# At 1.6 ns of latency the edges sit on the bit boundaries of the period
#   The overshoot moves the first estimate of the crossing phase to 0.98 UI and the phase at
#   the measured mean to 0.02 UI.
harness::case stalled_falls_on_ui_boundary {
    set shapes [shapes_for [edges_into 1 0 380] $ring]
    set shapes [dict merge $shapes [shapes_for [edges_into 0 0 380] $stall]]
    set result [measure_shaped boundary $shapes 1.6e-9]
    expr {[dict get $result nonmonotonic] == 32 && [dict get $result latency_ui] > 1.97
          && [dict get $result latency_ui] < 1.99}
}

harness::case clean_edges_on_ui_boundary {
    set result [measure_shaped boundary_clean {} 1.6e-9]
    expr {[dict get $result nonmonotonic] == 0}
}

puts "edge tests: bad levels must fail"

harness::case swapped_levels_fail {
    harness::raises "*not above*" {eye::nonmonotonic_edges [list {0 1} {0 1}] {0 1} 0 0.8e-9 0.5 0.15 2.1}
}

file delete -force $scratch
