# DAC linearity tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts dac.tcl]
set records [file join $here .. scripts dac_records.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dac_tests_[pid]]
file mkdir $scratch

# Ideal transfer of 16 codes from an offset, with chosen codes moved by a share of a step
proc ramp {offset step {moves {}}} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [expr {$offset + $code * $step}]
    }
    foreach {code share} $moves {
        lset values $code [expr {[lindex $values $code] + $share * $step}]
    }
    return $values
}

# Write a bench output holding the four transfers and the settling figure
proc write_run {path bias modulation {skip ""}} {
    set handle [open $path w]
    puts $handle "dac_sweep tt: a summary line that must be ignored"
    for {set code 0} {$code < 16} {incr code} {
        set laser_bias [lindex $bias $code]
        set laser_one [expr {$laser_bias + [lindex $modulation $code]}]
        set figures [list bias_only_ma $laser_bias forced_one_ma $laser_one \
                         sense_bias_ua [expr {50 * $laser_bias}] sense_one_ua [expr {50 * $laser_one}]]
        foreach {name value} $figures {
            if {"${name}_$code" ne $skip} {
                puts $handle "${name}_$code = $value"
            }
        }
    }
    puts $handle "settle_ua = 0.5"
    close $handle
}

proc run_records {args} {
    global records scratch
    set code [catch {exec tclsh $records $scratch {*}$args 2>@1} output]
    return [list $code $output]
}

puts "dac tests: known transfers"

harness::case dac_ideal_ramp_is_linear {
    set fit [dac::linearity [ramp 0.01 0.183]]
    expr {[harness::near [dict get $fit step] 0.183 1e-12] == 1
          && abs([dict get $fit worst_dnl]) < 1e-9 && abs([dict get $fit worst_inl]) < 1e-9}
}

# Code 7 half a step high: DNL +0.5 at code 7 and -0.5 at code 8, INL +0.5 at code 7
harness::case dac_bump_gives_dnl_and_inl {
    set fit [dac::linearity [ramp 0 0.434 {7 0.5}]]
    set dnl [dict get $fit dnl]
    expr {[harness::near [lindex $dnl 6] 0.5 1e-9] == 1 && [harness::near [lindex $dnl 7] -0.5 1e-9] == 1
          && [harness::near [lindex [dict get $fit inl] 7] 0.5 1e-9] == 1
          && [harness::near [dict get $fit step] 0.434 1e-12] == 1}
}

# Endpoints set the step: the last code 1.5 steps high gives a step 10% larger
harness::case dac_step_is_endpoint_fit {
    set fit [dac::linearity [ramp 0 0.2 {15 1.5}]]
    harness::near [dict get $fit step] 0.22 1e-12
}

harness::case dac_falling_transfer_keeps_sign {
    set fit [dac::linearity [lreverse [ramp 0 0.183 {4 -0.25}]]]
    expr {[dict get $fit step] < 0 && [harness::near [dict get $fit worst_inl] 0.25 1e-9] == 1}
}

puts "dac tests: worst by magnitude, in both orders"

harness::case dac_worst_negative_then_positive {
    harness::near [dac::worst {-0.3 0.2}] -0.3 1e-12
}

harness::case dac_worst_positive_then_negative {
    harness::near [dac::worst {0.2 -0.3}] -0.3 1e-12
}

harness::case dac_worst_small_then_large {
    harness::near [dac::worst {0.1 0.4}] 0.4 1e-12
}

puts "dac tests: records from a bench output"

write_run [file join $scratch good.txt] [ramp 0 0.183] [ramp 0 0.434 {3 0.2}]

harness::case dac_records_reads_run {
    lassign [run_records tt [file join $scratch good.txt]] code output
    expr {$code == 0 && [regexp -line {^tt\s+bias\s+0\.18300\s+0\.00%\s+0\.000\s+0\.000$} $output]
          && [regexp -line {^tt\s+modulation\s+0\.43400\s+-?0\.00%\s+0\.200\s+0\.200$} $output]
          && [regexp -line {^tt\s+-?0\.00%\s+0\.500$} $output]}
}

harness::case dac_records_writes_curve {
    set handle [open [file join $scratch dac_tt.dat] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set row [lindex $lines 4]
    expr {[llength $lines] == 17 && [lindex $row 0] == 3
          && [harness::near [lindex $row 3] [expr {3.2 * 0.434}] 1e-5] == 1}
}

puts "dac tests: missing or garbled input must fail"

harness::case dac_records_fails_on_missing_code {
    write_run [file join $scratch short.txt] [ramp 0 0.183] [ramp 0 0.434] sense_one_ua_9
    lassign [run_records tt [file join $scratch short.txt]] code output
    expr {$code != 0 && [string match "*sense_one_ua_9 is missing*" $output]}
}

harness::case dac_records_fails_on_garbled_value {
    set handle [open [file join $scratch garbled.txt] w]
    puts $handle "bias_only_ma_0 = 1.2.3"
    close $handle
    lassign [run_records tt [file join $scratch garbled.txt]] code output
    expr {$code != 0 && [string match "*not a number*" $output]}
}

harness::case dac_records_fails_on_missing_file {
    lassign [run_records tt [file join $scratch absent.txt]] code output
    expr {$code != 0 && [string match "*cannot read*" $output]}
}

harness::case dac_records_fails_on_flat_transfer {
    write_run [file join $scratch flat.txt] [ramp 1 0] [ramp 0 0.434]
    lassign [run_records tt [file join $scratch flat.txt]] code output
    expr {$code != 0 && [string match "*same value*" $output]}
}

harness::case dac_records_refuses_odd_arguments {
    lassign [run_records tt] code output
    expr {$code != 0 && [string match "usage:*" $output]}
}

file delete -force $scratch
