# PRBS post script tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts eye.tcl]
set folder [harness::scratch post_tests]

# Square light with linear ramps centred on the bit edges, 1.3 ns late
#   A ramp of 250 ps gives a 10-90% time of 200 ps. A stalled fall stops at 54% of the swing
#   and rebounds 6.8% before it goes on.
proc square_light {rise_ramp fall_ramp {stall 0}} {
    set ui 0.8e-9
    set bits [eye::prbs7]
    set bits [concat $bits $bits $bits]
    set level [expr {[lindex $bits 0] ? 2.1 : 0.15}]
    set time [expr {20e-9 - 127 * $ui + 1.3e-9}]
    set points [list $time $level]
    for {set i 1} {$i < [llength $bits]} {incr i} {
        set time [expr {$time + $ui}]
        set target [expr {[lindex $bits $i] ? 2.1 : 0.15}]
        if {$target != $level} {
            set ramp [expr {$target > $level ? $rise_ramp : $fall_ramp}]
            lappend points [expr {$time - $ramp / 2}] $level
            if {$stall && $target < $level} {
                lappend points $time [expr {0.15 + 0.54 * 1.95}] [expr {$time + 50e-12}] [expr {0.15 + 0.608 * 1.95}]
            }
            lappend points [expr {$time + $ramp / 2}] $target
            set level $target
        }
    }
    lappend points [expr {$time + 10 * $ui}] $level
    return $points
}

set ui 0.8e-9
set points [square_light 250e-12 250e-12]
harness::write_wave [file join $folder light.txt] $points

# Junction current at 1.83 mA with a dip to 0.9 mA in the second period and a deeper one
# to 0.2 mA in the first, which must be left out
harness::write_wave [file join $folder junction.txt] {
    0 1.83e-3 60e-9 1.83e-3 60.1e-9 0.2e-3 60.2e-9 1.83e-3
    150e-9 1.83e-3 150.1e-9 0.9e-3 150.2e-9 1.83e-3 300e-9 1.83e-3
}

puts "post tests: known light"

lassign [harness::run_post prbs_post $folder] code output

harness::case post_prints_rise_time {
    expr {$code == 0 && [regexp -line {^tr_ps = 200\.\d+$} $output]}
}

harness::case post_prints_no_bit_errors {
    expr {[regexp -line {^bit_errors = 0$} $output] && [regexp -line {^eye_ui = 1\.0000$} $output]}
}

harness::case post_prints_no_overshoot_on_square_light {
    expr {[regexp -line {^overshoot_pct = 0\.000$} $output]}
}

harness::case post_prints_least_junction_current_in_second_period {
    expr {[regexp -line {^min_junction_ma = 0\.9000$} $output]}
}

harness::case post_prints_no_nonmonotonic_edge_on_square_light {
    expr {[regexp -line {^nonmonotonic_edges = 0$} $output]}
}

puts "post tests: light with one overshoot spike"

# Insert a spike to 2.49 mW, 50 ps after the first rising ramp of the second period ends
set start [expr {20e-9 + 127 * $ui}]
set spiked {}
set done 0
set previous ""
foreach {time value} $points {
    lappend spiked $time $value
    if {!$done && $time > $start && $previous == 0.15 && $value == 2.1} {
        lappend spiked [expr {$time + 50e-12}] 2.49
        set done 1
    }
    set previous $value
}
harness::write_wave [file join $folder light.txt] $spiked
lassign [harness::run_post prbs_post $folder] code output

harness::case post_overshoot_is_share_of_swing {
    expr {$done && $code == 0 && [regexp -line {^overshoot_pct = 20\.000$} $output]}
}

harness::case post_spike_leaves_levels {
    expr {[regexp -line {^one_mw = 2\.10000$} $output] && [regexp -line {^zero_mw = 0\.15000$} $output]}
}

puts "post tests: worse edge"

harness::case post_prints_no_worse_edge_unless_asked {
    expr {$code == 0 && ![regexp -line {^edge_ps = } $output]}
}

# Slow fall: 10-90% rise 200 ps, fall 300 ps
harness::write_wave [file join $folder light.txt] [square_light 250e-12 375e-12]
lassign [harness::run_post prbs_post $folder -worst_edge 1] code output

harness::case post_worse_edge_is_slow_fall {
    expr {$code == 0 && [regexp -line {^edge_ps = 300\.\d+$} $output]
          && [regexp -line {^tr_ps = 200\.\d+$} $output] && [regexp -line {^tf_ps = 300\.\d+$} $output]}
}

# Slow rise: 10-90% rise 300 ps, fall 150 ps
harness::write_wave [file join $folder light.txt] [square_light 375e-12 187.5e-12]
lassign [harness::run_post prbs_post $folder -worst_edge 1] code output

harness::case post_worse_edge_is_slow_rise {
    expr {$code == 0 && [regexp -line {^edge_ps = 300\.\d+$} $output]
          && [regexp -line {^tr_ps = 300\.\d+$} $output] && [regexp -line {^tf_ps = 150\.\d+$} $output]}
}

harness::case post_worse_edge_needs_edges {
    lassign [harness::run_post prbs_post $folder -worst_edge 1 -edges 0] code output
    expr {$code != 0 && [string match "*-worst_edge needs the edges*" $output]
          && ![regexp -line {^edge_ps = } $output]}
}

harness::case post_refuses_garbled_worse_edge_option {
    lassign [harness::run_post prbs_post $folder -worst_edge 2] code output
    expr {$code != 0 && [string match "*-worst_edge takes 0 or 1*" $output]}
}

puts "post tests: non-monotonic edges"

# Every fall stalls, 32 in a period
harness::write_wave [file join $folder light.txt] [square_light 250e-12 375e-12 1]

harness::case post_counts_stalled_falls {
    lassign [harness::run_post prbs_post $folder] code output
    expr {$code == 0 && [regexp -line {^nonmonotonic_edges = 32$} $output]
          && [string match "*largest rebound inside an edge 6.80% of the swing*" $output]}
}

harness::case post_counts_stalled_falls_without_edges {
    lassign [harness::run_post prbs_post $folder -edges 0] code output
    expr {$code == 0 && [regexp -line {^nonmonotonic_edges = 32$} $output] && ![regexp -line {^tf_ps = } $output]}
}

harness::case post_fails_on_garbled_light {
    file copy -force [file join $here cases garbled.txt] [file join $folder light.txt]
    lassign [harness::run_post prbs_post $folder] code output
    expr {$code != 0 && [string match "*not two numbers*" $output] && ![regexp -line {^nonmonotonic_edges = } $output]}
}

# Flat light has no edge to report
harness::write_wave [file join $folder light.txt] {0 0.15 300e-9 0.15}
lassign [harness::run_post prbs_post $folder -worst_edge 1] code output

harness::case post_fails_on_flat_light {
    expr {$code != 0 && ![regexp -line {^edge_ps = } $output]}
}

harness::write_wave [file join $folder light.txt] $spiked

puts "post tests: missing input must fail"

harness::case post_fails_without_junction_current {
    file rename [file join $folder junction.txt] [file join $folder junction.saved]
    lassign [harness::run_post prbs_post $folder] code output
    file rename [file join $folder junction.saved] [file join $folder junction.txt]
    expr {$code != 0 && ![regexp -line {^min_junction_ma = } $output]}
}

harness::case post_fails_on_garbled_junction_current {
    file copy -force [file join $here cases garbled.txt] [file join $folder junction.txt]
    lassign [harness::run_post prbs_post $folder] code output
    expr {$code != 0 && [string match "*not two numbers*" $output]}
}

harness::case post_fails_without_light {
    file delete [file join $folder light.txt]
    lassign [harness::run_post prbs_post $folder -worst_edge 1] code output
    expr {$code != 0 && [string match "*cannot read*" $output] && ![regexp -line {^edge_ps = } $output]}
}

file delete -force $folder
