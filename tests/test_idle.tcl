# Idle post script tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts eye.tcl]
set idle_folder [harness::scratch idle_tests]

# Build the idle bench's light and junction current
#   One period of data from 20 ns, 1 us of idle, then two periods again, all 1.3 ns late with
#   250 ps ramps. Idle holds the junction at 2.5 mA, then from 201 ns before the data resumes
#   at the level given. The first -squelch resumed bits stay at zero, -flip lists resumed bits
#   that the light alone gets wrong, -first_one sets the junction's one over the first resumed
#   period, and -glitch adds {time current} spikes to the junction where it is flat.
proc idle_waves {args} {
    set options [dict merge {-squelch 14 -flip {} -glitch {} -held 1.8734e-3 -first_one 6.17e-3} $args]
    set ui 0.8e-9
    set delay 1.3e-9
    set pattern [eye::prbs7]
    set resume [expr {20e-9 + 127 * $ui + 1e-6}]

    # list the bits and their start times, with idle as a held zero
    set bits {}
    set times {}
    for {set i 0} {$i < 127} {incr i} {
        lappend bits [lindex $pattern $i]
        lappend times [expr {20e-9 + $i * $ui}]
    }
    lappend bits idle
    lappend times [expr {20e-9 + 127 * $ui}]
    for {set i 0} {$i < 264} {incr i} {
        set bit [lindex $pattern [expr {$i % 127}]]
        if {$i < [dict get $options -squelch]} {
            set bit 0
        }
        lappend bits $bit
        lappend times [expr {$resume + $i * $ui}]
    }
    set flips [lmap i [dict get $options -flip] {expr {$i + 128}}]

    # draw each wave as ramps between levels
    foreach {name one zero} {light 2.1 0.15 junction 6.17e-3 1.83e-3} {
        set level $zero
        set points [list 0.0 $zero]
        for {set i 0} {$i < [llength $bits]} {incr i} {
            set bit [lindex $bits $i]
            set time [expr {[lindex $times $i] + $delay}]
            if {$bit eq "idle"} {
                set target [expr {$name eq "junction" ? 2.5e-3 : $zero}]
            } else {
                if {$name eq "light" && $i in $flips} {
                    set bit [expr {1 - $bit}]
                }
                set target [expr {$bit ? $one : $zero}]
                if {$bit && $name eq "junction" && $i > 127 && $i < 255} {
                    set target [dict get $options -first_one]
                }
            }
            if {$target != $level} {
                lappend points [expr {$time - 125e-12}] $level [expr {$time + 125e-12}] $target
                set level $target
            }
            if {$bit eq "idle" && $name eq "junction"} {
                set change [expr {$resume - 201e-9}]
                lappend points $change $level [expr {$change + 1e-9}] [dict get $options -held]
                set level [dict get $options -held]
            }
        }
        lappend points [expr {$resume + 264 * $ui}] $level
        set $name $points
    }

    # add the spikes
    set pairs {}
    set wave {{} {}}
    foreach {time value} $junction {
        lappend pairs [list $time $value]
        lset wave 0 end+1 $time
        lset wave 1 end+1 $value
    }
    foreach item [dict get $options -glitch] {
        lassign $item time value
        set base [eye::value_at $wave $time]
        lappend pairs [list [expr {$time - 20e-12}] $base] [list $time $value] [list [expr {$time + 20e-12}] $base]
    }
    set junction [concat {*}[lsort -real -index 0 $pairs]]
    return [list $light $junction]
}

# Write both waves as wrdata files
proc write_idle {folder args} {
    foreach name {light junction} points [idle_waves {*}$args] {
        harness::write_wave [file join $folder $name.txt] $points 12
    }
}

# Value of a printed figure, or "" when it is absent
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

set resume [expr {20e-9 + 127 * 0.8e-9 + 1e-6}]

puts "idle tests: known waves"

# The pattern starts 0000001000001100, so a squelch of 14 bits loses bits 6, 12 and 13
write_idle $idle_folder
lassign [harness::run_post idle_post $idle_folder] code output

harness::case idle_known_figures {
    expr {$code == 0 && [figure $output idle_min_junction_ma] eq "1.8300"
          && [figure $output idle_peak_pct] eq "0.000" && [figure $output resume_bit_errors] eq "0"
          && [figure $output resume_first_good_bit] eq "14"}
}

harness::case idle_level_is_share_of_swing {
    expr {[figure $output idle_level_pct] eq "1.000"}
}

harness::case idle_level_below_zero_keeps_sign {
    write_idle $idle_folder -held [expr {1.83e-3 - 0.005 * 4.34e-3}]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code == 0 && [figure $output idle_level_pct] eq "-0.500"}
}

harness::case idle_timeline_given_in_full {
    write_idle $idle_folder
    lassign [harness::run_post idle_post $idle_folder -ui 0.8e-9 -data 20e-9 \
                 -idle_start [expr {20e-9 + 127 * 0.8e-9}] -idle_stop $resume] code output
    expr {$code == 0 && [figure $output resume_first_good_bit] eq "14" && [figure $output idle_level_pct] eq "1.000"}
}

# A resumption placed one period early compares idle light with data
harness::case idle_stop_is_used {
    lassign [harness::run_post idle_post $idle_folder -idle_stop [expr {$resume - 127 * 0.8e-9}]] code output
    expr {[figure $output resume_bit_errors] > 50}
}

puts "idle tests: resumed bits"

harness::case squelched_bits_before_skip_are_left_out {
    set counts {}
    foreach skip {0 6 7 13 14} {
        lassign [harness::run_post idle_post $idle_folder -skip_bits $skip] code output
        lappend counts [figure $output resume_bit_errors]
    }
    expr {$counts eq {3 3 2 1 0}}
}

harness::case wrong_bit_after_skip_counts {
    write_idle $idle_folder -flip {100}
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code == 0 && [figure $output resume_bit_errors] eq "1" && [figure $output resume_first_good_bit] eq "101"}
}

harness::case wrong_bit_before_skip_moves_first_good_bit {
    write_idle $idle_folder -flip {30}
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code == 0 && [figure $output resume_bit_errors] eq "0" && [figure $output resume_first_good_bit] eq "31"}
}

harness::case wrong_bits_in_both_periods_count {
    write_idle $idle_folder -flip {30 90 200}
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {[figure $output resume_bit_errors] eq "2" && [figure $output resume_first_good_bit] eq "201"}
}

harness::case last_bit_wrong_gives_no_good_bit {
    write_idle $idle_folder -flip {253}
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {[figure $output resume_bit_errors] eq "1" && [figure $output resume_first_good_bit] eq "254"}
}

harness::case clean_resumption_is_good_from_first_bit {
    write_idle $idle_folder -squelch 0
    lassign [harness::run_post idle_post $idle_folder -skip_bits 0] code output
    expr {[figure $output resume_bit_errors] eq "0" && [figure $output resume_first_good_bit] eq "0"}
}

puts "idle tests: junction extremes in both orders"

set early [expr {20e-9 + 127 * 0.8e-9 + 50e-9}]
set late [expr {$resume - 250e-9}]

harness::case higher_spike_early {
    write_idle $idle_folder -glitch [list [list $early 7.038e-3] [list $late 6.604e-3]]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {[figure $output idle_peak_pct] eq "20.000" && [figure $output idle_level_pct] eq "1.000"}
}

harness::case higher_spike_late {
    write_idle $idle_folder -glitch [list [list $early 6.604e-3] [list $late 7.038e-3]]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {[figure $output idle_peak_pct] eq "20.000"}
}

harness::case deeper_dip_early {
    write_idle $idle_folder -glitch [list [list $early 1.2e-3] [list $late 1.4e-3]]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {[figure $output idle_min_junction_ma] eq "1.2000"}
}

harness::case deeper_dip_late {
    write_idle $idle_folder -glitch [list [list $early 1.4e-3] [list $late 1.2e-3]]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {[figure $output idle_min_junction_ma] eq "1.2000"}
}

harness::case junction_before_data_is_left_out {
    write_idle $idle_folder -glitch {{8e-9 0.5e-3} {12e-9 9e-3}}
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code == 0 && [figure $output idle_min_junction_ma] eq "1.8300" && [figure $output idle_peak_pct] eq "0.000"}
}

# The settled levels come from the second period, so a high one in the first is a peak
harness::case peak_in_first_resumed_period {
    write_idle $idle_folder -first_one 6.604e-3
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code == 0 && [figure $output idle_peak_pct] eq "10.000" && [figure $output idle_level_pct] eq "1.000"}
}

puts "idle tests: bad input must fail"

harness::case idle_fails_without_junction {
    write_idle $idle_folder
    file delete [file join $idle_folder junction.txt]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code != 0 && [string match "*cannot read*" $output] && ![regexp -line { = } $output]}
}

harness::case idle_fails_on_garbled_light {
    write_idle $idle_folder
    file copy -force [file join $here cases garbled.txt] [file join $idle_folder light.txt]
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code != 0 && [string match "*not two numbers*" $output] && ![regexp -line { = } $output]}
}

harness::case idle_fails_when_data_never_resumes {
    write_idle $idle_folder -squelch 300
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code != 0 && [figure $output resume_bit_errors] eq "" && [figure $output idle_peak_pct] eq ""
          && [figure $output idle_min_junction_ma] eq "1.8300"}
}

harness::case idle_fails_on_short_waves {
    write_idle $idle_folder
    foreach name {light junction} {
        set wave [eye::read_wave [file join $idle_folder $name.txt]]
        set points {}
        foreach time [lindex $wave 0] value [lindex $wave 1] {
            if {$time < $resume + 200 * 0.8e-9} {
                lappend points $time $value
            }
        }
        harness::write_wave [file join $idle_folder $name.txt] $points 12
    }
    lassign [harness::run_post idle_post $idle_folder] code output
    expr {$code != 0 && [figure $output resume_bit_errors] eq "" && [figure $output idle_level_pct] eq ""}
}

harness::case idle_refuses_unknown_option {
    lassign [harness::run_post idle_post $idle_folder -skip 3] code output
    expr {$code != 0 && [string match "*unknown option -skip*" $output]}
}

harness::case idle_refuses_garbled_skip {
    set refused 1
    foreach skip {-1 abc 2.5 254} {
        lassign [harness::run_post idle_post $idle_folder -skip_bits $skip] code output
        if {$code == 0 || ![string match "*-skip_bits must be*" $output]} {
            set refused 0
        }
    }
    set refused
}

harness::case idle_refuses_short_idle {
    lassign [harness::run_post idle_post $idle_folder -idle_stop [expr {20e-9 + 127 * 0.8e-9 + 150e-9}]] code output
    expr {$code != 0 && [string match "*at least 200 ns*" $output]}
}

file delete -force $idle_folder
