# Model fit tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts model_fit.tcl]

# Give the crossings of a first-order edge that starts at a time
proc first_order_crossings {start tau} {
    return [list [expr {$start + $tau * log(10.0 / 9.0)}] [expr {$start + $tau * log(10.0)}]]
}

# Recover a known tau and delay, late and early against the reference
harness::case edge_fit_known_late {
    lassign [first_order_crossings 1.04e-9 60e-12] t10 t90
    set fit [model::edge_fit 1.0e-9 $t10 $t90]
    expr {[harness::near [dict get $fit tau] 60e-12 1e-15] == 1
          && [harness::near [dict get $fit delay] 40e-12 1e-15] == 1}
}
harness::case edge_fit_known_early {
    lassign [first_order_crossings 0.97e-9 120e-12] t10 t90
    set fit [model::edge_fit 1.0e-9 $t10 $t90]
    expr {[harness::near [dict get $fit tau] 120e-12 1e-15] == 1
          && [harness::near [dict get $fit delay] -30e-12 1e-15] == 1}
}

# A 10-90% time of 2.197 tau, so a factor of 2 in the span doubles tau
harness::case edge_fit_scales {
    set one [dict get [model::edge_fit 0 10e-12 120e-12] tau]
    set two [dict get [model::edge_fit 0 20e-12 240e-12] tau]
    harness::near [expr {$two / $one}] 2.0 1e-9
}

# Crossings in the wrong order or garbled must fail
harness::case edge_fit_swapped {
    harness::raises "*is not after*" {model::edge_fit 0 120e-12 10e-12}
}
harness::case edge_fit_garbled {
    harness::raises "*is not a time*" {model::edge_fit 0 abc 10e-12}
}

# Recover a step and an offset, with the codes given in both orders
harness::case code_fit_known {
    set fit [model::code_fit 5 0.9183e-3 10 1.8370e-3]
    expr {[harness::near [dict get $fit step] 183.74e-6 1e-10] == 1
          && [harness::near [dict get $fit offset] -0.4e-6 1e-10] == 1}
}
harness::case code_fit_either_order {
    set forward [model::code_fit 5 1.0 10 3.0]
    set backward [model::code_fit 10 3.0 5 1.0]
    expr {[harness::near [dict get $forward step] 0.4 1e-12] == 1
          && [harness::near [dict get $backward step] 0.4 1e-12] == 1
          && [harness::near [dict get $backward offset] -1.0 1e-12] == 1}
}
harness::case code_fit_same_code {
    harness::raises "*the same*" {model::code_fit 10 1.0 10 2.0}
}

# Figures from a log, with the garbled lines left out and a missing file failing
harness::case read_figures_known {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_[pid].log]
    set handle [open $path w]
    puts $handle "Circuit: test\nrise_t10 = 3.0e-08\nPush_Line = 2.9e-08\nnoise = abc\n"
    close $handle
    set figures [model::read_figures $path]
    file delete $path
    expr {[dict get $figures rise_t10] == 3.0e-08 && [dict get $figures push_line] == 2.9e-08
          && ![dict exists $figures noise]}
}
harness::case read_figures_missing {
    harness::raises "*cannot read*" {model::read_figures /nonexistent/model.log}
}
