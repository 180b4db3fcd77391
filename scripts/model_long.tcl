#!/usr/bin/env tclsh
# Long PRBS runs of the model

source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval long {}

# PRBS of order 7 or 15 (x^7 + x^6 + 1, x^15 + x^14 + 1), from the all-ones seed
proc long::prbs {order} {
    if {$order ni {7 15}} {
        error "prbs: the order must be 7 or 15, not $order"
    }
    set mask [expr {(1 << $order) - 1}]
    set state $mask
    set bits {}
    for {set i 0} {$i < $mask} {incr i} {
        set bit [expr {(($state >> ($order - 1)) ^ ($state >> ($order - 2))) & 1}]
        set state [expr {(($state << 1) | $bit) & $mask}]
        lappend bits $bit
    }
    return $bits
}

# Bit errors of sampled bits against the sent ones, at the best latency up to a limit
#   Returns {latency errors}, the latency in bits.
proc long::errors {received sent {most 32}} {
    set count [llength $received]
    if {$count == 0 || $count > [llength $sent]} {
        error "errors: [llength $received] bits received against [llength $sent] sent"
    }
    set best_latency -1
    set best_errors [expr {$count + 1}]
    for {set latency 0} {$latency <= $most} {incr latency} {
        set errors 0
        for {set i $latency} {$i < $count} {incr i} {
            if {[lindex $received $i] != [lindex $sent [expr {$i - $latency}]]} {
                incr errors
            }
        }
        if {$errors < $best_errors} {
            set best_errors $errors
            set best_latency $latency
        }
    }
    return [list $best_latency $best_errors]
}

# Eye width and bit errors of a long light waveform
#   The light is sampled at the centre of every bit between start and stop, the bits are aligned
#   with the sent ones, and the mean level is the average of the one and zero medians over runs
#   of three or more. The eye is one UI less the spread of the crossings of that level, folded
#   around their circular mean as the prbs bench does.
proc long::measure {wave sent start stop ui} {
    lassign [eye::extremes $wave $start $stop] low high
    if {$high - $low <= 0} {
        error "measure: the light is flat"
    }
    set first_mean [expr {($low + $high) / 2.0}]
    set centre [dict get [eye_at $wave $first_mean $start $stop $ui] centre]

    # sample the bits
    set count [expr {int(floor(($stop - $start) / $ui)) - 1}]
    set samples {}
    set received {}
    for {set i 0} {$i < $count} {incr i} {
        set value [eye::value_at $wave [expr {$start + ($i + $centre + 0.5) * $ui}]]
        lappend samples $value
        lappend received [expr {$value > $first_mean ? 1 : 0}]
    }
    lassign [errors $received $sent] latency bit_errors

    # take the levels from the inner bits of runs of three or more
    set ones {}
    set zeros {}
    for {set i [expr {$latency + 1}]} {$i < $count - 1} {incr i} {
        set bit [lindex $sent [expr {$i - $latency}]]
        if {[lindex $sent [expr {$i - $latency - 1}]] == $bit && [lindex $sent [expr {$i - $latency + 1}]] == $bit} {
            lappend [expr {$bit ? "ones" : "zeros"}] [lindex $samples $i]
        }
    }
    if {![llength $ones] || ![llength $zeros]} {
        error "measure: no run of three equal bits"
    }
    set one [eye::median $ones]
    set zero [eye::median $zeros]
    set eye [eye_at $wave [expr {($one + $zero) / 2.0}] $start $stop $ui]
    return [dict create eye_ui [dict get $eye eye_ui] bit_errors $bit_errors latency $latency \
                one $one zero $zero bits $count]
}

proc long::eye_at {wave level start stop ui} {
    set times {}
    foreach item [eye::crossings $wave $level $start $stop] {
        lappend times [lindex $item 0]
    }
    return [eye::eye_width $times $start $ui]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -params "" -dir build/model_long -order 15 -sample 10e-12]
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "model_long: unknown option $name"
            exit 2
        }
        dict set options $name $value
    }
    set params [dict get $options -params]
    if {$params eq "" || ![file readable $params]} {
        puts stderr "model_long: give -params, the model_params.svh of a model bench run"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set order [dict get $options -order]
    set sent [long::prbs $order]
    set idle 20e-9
    set failed 0

    # compile the model with the given parameters
    set build [file normalize [dict get $options -dir]]
    file mkdir $build
    # A 1 ps step moved the rise time of the PRBS7 run by 0.1% against 0.5 ps, in half the time.
    set handle [open $params r]
    set text [string trimright [read $handle]]
    close $handle
    set handle [open [file join $build model_params.svh] w]
    puts $handle "$text,\n    .TIME_STEP(1e-12)"
    close $handle
    set image [file join $build model_prbs.vvp]
    puts "model_long: compiling the model with $params"
    if {[catch {exec iverilog -g2012 -I $build -o $image [file join $root rtl sublume_model.sv] \
                    [file join $root benches model_prbs.sv] 2>@1} message]} {
        puts stderr "model_long: compile failed: $message"
        exit 1
    }

    # run and measure each rate
    foreach {rate ui} {1.25 0.8e-9 2.5 0.4e-9} {
        set folder [file join $build $rate]
        file mkdir $folder
        puts "model_long: PRBS$order at $rate Gb/s in $folder"
        if {[catch {exec vvp -n $image +dir=$folder +ui=$ui +idle=$idle +order=$order +periods=1 \
                        +sample=[dict get $options -sample] 2>@1} message]} {
            puts stderr "model_long: the model's run failed: $message"
            exit 1
        }
        if {[catch {
            set wave [eye::read_wave [file join $folder light.txt]]
            set result [long::measure $wave $sent $idle [expr {$idle + [llength $sent] * $ui}] $ui]
        } message]} {
            puts stderr "model_long: $rate Gb/s: $message"
            incr failed
            continue
        }
        puts [format "model_long: %s Gb/s, %d bits, eye %.4f UI, %d bit errors, one %.4f mW, zero %.4f mW, latency %d UI" \
                  $rate [dict get $result bits] [dict get $result eye_ui] [dict get $result bit_errors] \
                  [dict get $result one] [dict get $result zero] [dict get $result latency]]
    }
    exit [expr {$failed > 0}]
}
