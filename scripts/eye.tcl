# Optical eye measurements

namespace eval eye {}

# PRBS7, x^7 + x^6 + 1, from a nonzero seed
proc eye::prbs7 {{seed 0x7f}} {
    set state [expr {$seed & 0x7f}]
    if {$state == 0} {
        error "prbs7: the seed must be nonzero"
    }
    set bits {}
    for {set i 0} {$i < 127} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Read two columns (time, value) written by ngspice's wrdata
proc eye::read_wave {path} {
    if {![file readable $path]} {
        error "read_wave: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    set previous -inf
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            error "read_wave: $path line $number is not two numbers: $line"
        }
        lassign $fields time value
        if {$time < $previous} {
            error "read_wave: $path line $number goes back in time"
        }
        # drop repeated time points, which ngspice writes at breakpoints
        if {$time == $previous} {
            lset values end $value
            continue
        }
        lappend times $time
        lappend values $value
        set previous $time
    }
    if {[llength $times] < 2} {
        error "read_wave: $path holds no waveform"
    }
    return [list $times $values]
}

# Find the run folder: the -dir given, else SIGNOFF_DIR from the environment
proc eye::run_folder {folder} {
    global env
    if {$folder ne ""} {
        return $folder
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "give -dir or set SIGNOFF_DIR"
    }
    return $env(SIGNOFF_DIR)
}

# Index of the last sample at or before a time (binary search)
proc eye::index_before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "index_before: time $time is outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of the waveform at a time
proc eye::value_at {wave time} {
    lassign $wave times values
    set i [index_before $times $time]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t1 [lindex $times $i]
    set t2 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values $i]
    set v2 [lindex $values [expr {$i + 1}]]
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# Crossings of a level between two times, as {time direction} with direction 1 rising, -1 falling
proc eye::crossings {wave level start stop} {
    lassign $wave times values
    set first [index_before $times $start]
    set last [index_before $times $stop]
    set found {}
    for {set i $first} {$i < $last + 1 && $i < [llength $times] - 1} {incr i} {
        set v1 [expr {[lindex $values $i] - $level}]
        set v2 [expr {[lindex $values [expr {$i + 1}]] - $level}]
        if {($v1 < 0 && $v2 >= 0) || ($v1 >= 0 && $v2 < 0)} {
            set t1 [lindex $times $i]
            set t2 [lindex $times [expr {$i + 1}]]
            set time [expr {$t1 + ($t2 - $t1) * $v1 / ($v1 - $v2)}]
            if {$time >= $start && $time < $stop} {
                lappend found [list $time [expr {$v2 >= 0 ? 1 : -1}]]
            }
        }
    }
    return $found
}

# Circular mean of phases given in UI, in [0, 1)
proc eye::circular_mean {phases} {
    if {[llength $phases] == 0} {
        error "circular_mean: no phases"
    }
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach phase $phases {
        set x [expr {$x + cos(2 * $pi * $phase)}]
        set y [expr {$y + sin(2 * $pi * $phase)}]
    }
    if {hypot($x, $y) < 1e-9 * [llength $phases]} {
        error "circular_mean: the phases have no mean direction"
    }
    set mean [expr {atan2($y, $x) / (2 * $pi)}]
    return [expr {$mean - floor($mean)}]
}

# Fold a phase into [-1/2, 1/2) around a centre
proc eye::fold {phase centre} {
    set offset [expr {$phase - $centre}]
    return [expr {$offset - floor($offset + 0.5)}]
}

# Eye width in UI from crossing times: one UI less the spread of the folded phases
proc eye::eye_width {times origin ui} {
    if {[llength $times] < 2} {
        error "eye_width: at least two crossings are needed, got [llength $times]"
    }
    set phases {}
    foreach time $times {
        set phase [expr {($time - $origin) / $ui}]
        lappend phases [expr {$phase - floor($phase)}]
    }
    set centre [circular_mean $phases]
    set folded {}
    foreach phase $phases {
        lappend folded [fold $phase $centre]
    }
    set folded [lsort -real $folded]
    set spread [expr {[lindex $folded end] - [lindex $folded 0]}]
    return [dict create eye_ui [expr {1.0 - $spread}] centre $centre spread $spread]
}

# Best circular alignment of sampled bits with the sent pattern: returns {shift errors}
proc eye::align {received pattern} {
    set count [llength $pattern]
    if {[llength $received] != $count} {
        error "align: [llength $received] bits received against $count sent"
    }
    set best_shift -1
    set best_errors [expr {$count + 1}]
    for {set shift 0} {$shift < $count} {incr shift} {
        set errors 0
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $received $i] != [lindex $pattern [expr {($i - $shift) % $count}]]} {
                incr errors
            }
        }
        if {$errors < $best_errors} {
            set best_errors $errors
            set best_shift $shift
        }
    }
    return [list $best_shift $best_errors]
}

# Time average of a waveform between two times (trapezoids)
proc eye::average {wave from to} {
    lassign $wave times values
    if {$to <= $from} {
        error "average: empty window"
    }
    set first [index_before $times $from]
    set last [index_before $times $to]
    set area 0.0
    set previous_time $from
    set previous_value [value_at $wave $from]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set time [lindex $times $i]
        set value [lindex $values $i]
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $wave $to]
    set area [expr {$area + ($to - $previous_time) * ($value + $previous_value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# Least and greatest value of a waveform between two times, both ends included
proc eye::extremes {wave from to} {
    lassign $wave times values
    if {$to <= $from} {
        error "extremes: empty window"
    }
    set low [value_at $wave $from]
    set high $low
    set last [index_before $times $to]
    for {set i [expr {[index_before $times $from] + 1}]} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    set value [value_at $wave $to]
    return [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
}

# Peak above the settled one, in percent of the settled swing
proc eye::overshoot_pct {peak one zero} {
    if {$one <= $zero} {
        error "overshoot_pct: the one level ($one) is not above the zero level ($zero)"
    }
    return [expr {100.0 * ($peak - $one) / ($one - $zero)}]
}

# Median of a list of numbers
proc eye::median {numbers} {
    set count [llength $numbers]
    if {$count == 0} {
        error "median: empty list"
    }
    set sorted [lsort -real $numbers]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Measure one pattern period of an optical waveform that repeats the pattern
#   start: start of the measured period, ui: bit time, pattern: bits sent
#   The waveform must reach at least 2 UI beyond start + period. Where the light is too
#   broken for levels, eye or edges, the result keeps bit_errors and says why under error.
proc eye::measure {wave pattern start ui {need_edges 1}} {
    set count [llength $pattern]
    set period [expr {$count * $ui}]
    set stop [expr {$start + $period}]
    lassign $wave times values
    if {[lindex $times 0] > $start - 2 * $ui || [lindex $times end] < $stop + 2 * $ui} {
        error "measure: the waveform does not cover the period with 2 UI on each side"
    }

    # take a first mean level from the extremes
    set low inf
    set high -inf
    set first [index_before $times $start]
    set last [index_before $times $stop]
    for {set i $first} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    if {$high - $low <= 0} {
        error "measure: the waveform is flat"
    }
    set mean [expr {($low + $high) / 2.0}]

    # find the bit phase from the crossings of that level
    set cross [crossings $wave $mean $start $stop]
    set cross_times {}
    foreach item $cross {
        lappend cross_times [lindex $item 0]
    }
    set problem ""
    if {[catch {eye_width $cross_times $start $ui} eye]} {
        set problem $eye
        set centre 0.0
    } else {
        set centre [dict get $eye centre]
    }

    # sample at bit centres and align with the pattern
    set received {}
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$start + ($i + $centre + 0.5) * $ui}]
        set value [value_at $wave $time]
        lappend samples $value
        lappend received [expr {$value > $mean ? 1 : 0}]
    }
    lassign [align $received $pattern] shift errors
    set result [dict create bit_errors $errors shift $shift]
    if {$problem ne ""} {
        dict set result error $problem
        return $result
    }
    if {[catch {measure_levels_and_edges result $wave $pattern $start $ui $need_edges \
                    $received $samples $shift $centre} message]} {
        dict set result error $message
    }
    return $result
}

# Levels, eye and edges once the bits are aligned, added to the result as each is found
proc eye::measure_levels_and_edges {result_name wave pattern start ui need_edges received samples shift centre} {
    upvar 1 $result_name result
    set count [llength $pattern]
    set stop [expr {$start + $count * $ui}]
    set aligned {}
    for {set i 0} {$i < $count} {incr i} {
        lappend aligned [lindex $pattern [expr {($i - $shift) % $count}]]
    }

    # levels: medians at the centres of the inner bits of runs of three or more
    set ones {}
    set zeros {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [lindex $aligned $i]
        set before [lindex $aligned [expr {($i - 1) % $count}]]
        set after [lindex $aligned [expr {($i + 1) % $count}]]
        if {$before == $bit && $after == $bit} {
            if {$bit} {
                lappend ones [lindex $samples $i]
            } else {
                lappend zeros [lindex $samples $i]
            }
        }
    }
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "measure: the pattern has no run of three equal bits"
    }
    set one [median $ones]
    set zero [median $zeros]
    if {$one <= $zero} {
        error "measure: the one level ([format %.4g $one]) is not above the zero level ([format %.4g $zero])"
    }
    set mean [expr {($one + $zero) / 2.0}]
    dict set result one $one
    dict set result zero $zero
    dict set result mean $mean
    dict set result latency_ui [expr {$shift + $centre}]

    # eye at the measured mean level
    set cross_times {}
    foreach item [crossings $wave $mean $start $stop] {
        lappend cross_times [lindex $item 0]
    }
    set eye [eye_width $cross_times $start $ui]
    dict set result eye_ui [dict get $eye eye_ui]

    # keep the crossing phase within half a UI of the sampling phase
    #   Both phases are folded into [0, 1). Near the UI boundary one can wrap to the far end,
    #   which would put every edge window one bit away from its edge.
    set centre [expr {$centre + [fold [dict get $eye centre] $centre]}]

    # count the non-monotonic edges
    set shape [nonmonotonic_edges $wave $aligned $start $ui $centre $one $zero]
    dict set result nonmonotonic [dict get $shape count]
    dict set result rebound_pct [dict get $shape rebound_pct]
    if {!$need_edges} {
        return
    }

    # 10-90% times of each edge followed by at least two equal bits
    set swing [expr {$one - $zero}]
    set level10 [expr {$zero + 0.1 * $swing}]
    set level90 [expr {$zero + 0.9 * $swing}]
    set rises {}
    set falls {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [lindex $aligned $i]
        set before [lindex $aligned [expr {($i - 1) % $count}]]
        set after [lindex $aligned [expr {($i + 1) % $count}]]
        if {$bit == $before || $after != $bit} {
            continue
        }

        # skip an edge where a bit was received wrong
        set wrong 0
        foreach j [list [expr {($i - 1) % $count}] $i [expr {($i + 1) % $count}]] {
            if {[lindex $received $j] != [lindex $aligned $j]} {
                set wrong 1
            }
        }
        if {$wrong} {
            continue
        }
        set edge [expr {$start + ($i + $centre) * $ui}]
        set from [expr {$edge - 0.5 * $ui}]
        set to [expr {$edge + 1.5 * $ui}]
        if {$bit} {
            set early $level10
            set late $level90
        } else {
            set early $level90
            set late $level10
        }
        set direction [expr {$bit ? 1 : -1}]
        set mid [edge_crossing $wave $mean $direction $from $to first]
        if {$mid eq ""} {
            error "measure: no [expr {$bit ? "rising" : "falling"}] crossing near [format %.4g $edge] s"
        }
        set t_early [edge_crossing $wave $early $direction [expr {$edge - 1.5 * $ui}] $mid last]
        set t_late [edge_crossing $wave $late $direction $mid $to first]
        if {$t_early eq "" || $t_late eq ""} {
            error "measure: the edge near [format %.4g $edge] s does not span 10 to 90%"
        }
        if {$bit} {
            lappend rises [expr {$t_late - $t_early}]
        } else {
            lappend falls [expr {$t_late - $t_early}]
        }
    }
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "measure: no measurable rising or falling edge"
    }
    set rise [lindex [lsort -real $rises] end]
    set fall [lindex [lsort -real $falls] end]
    dict set result tr $rise
    dict set result tf $fall
    dict set result asym_pct [expr {100.0 * abs($rise - $fall) / (($rise + $fall) / 2.0)}]
    dict set result edges [expr {[llength $rises] + [llength $falls]}]
    return
}

# First or last crossing of a level in one direction within a window, or ""
proc eye::edge_crossing {wave level direction from to which} {
    set hits {}
    foreach item [crossings $wave $level $from $to] {
        if {[lindex $item 1] == $direction} {
            lappend hits [lindex $item 0]
        }
    }
    if {[llength $hits] == 0} {
        return ""
    }
    return [expr {$which eq "first" ? [lindex $hits 0] : [lindex $hits end]}]
}

# Count the edges of a period that cross the mean more than once or rebound over 2% of the swing
#   Each window runs from the bit centre before the change to the one after it.
proc eye::nonmonotonic_edges {wave aligned start ui centre one zero} {
    set count [llength $aligned]
    set swing [expr {$one - $zero}]
    if {$swing <= 0} {
        error "nonmonotonic_edges: the one level ($one) is not above the zero level ($zero)"
    }
    set mean [expr {($one + $zero) / 2.0}]
    set low [expr {$zero + 0.1 * $swing}]
    set high [expr {$zero + 0.9 * $swing}]
    set found 0
    set largest 0.0
    for {set i 0} {$i < $count} {incr i} {
        set bit [lindex $aligned $i]
        if {$bit == [lindex $aligned [expr {($i - 1) % $count}]]} {
            continue
        }
        set edge [expr {$start + ($i + $centre) * $ui}]
        set from [expr {$edge - 0.5 * $ui}]
        set to [expr {$edge + 0.5 * $ui}]
        set crossed [llength [crossings $wave $mean $from $to]]
        set rebound [expr {[edge_rebound $wave [expr {$bit ? 1 : -1}] $from $to $low $high] / $swing}]
        set largest [expr {max($largest, $rebound)}]
        if {$crossed > 1 || $rebound > 0.02} {
            incr found
        }
    }
    return [dict create count $found rebound_pct [expr {100.0 * $largest}]]
}

# Largest drop of a rising edge below its running maximum between the low and high levels
#   The walk stops where the edge first reaches the high level, so that ringing after the edge
#   is left to the overshoot figure. A falling edge is measured as its mirror image.
proc eye::edge_rebound {wave direction from to low high} {
    lassign $wave times values
    # take the samples inside the window and both ends
    set first [index_before $times $from]
    set last [index_before $times $to]
    set points [list [value_at $wave $from]]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        if {[lindex $times $i] > $from && [lindex $times $i] < $to} {
            lappend points [lindex $values $i]
        }
    }
    lappend points [value_at $wave $to]

    # turn a falling edge into a rising one
    if {$direction < 0} {
        lassign [list [expr {-$high}] [expr {-$low}]] low high
        set points [lmap value $points {expr {-$value}}]
    }

    # walk the edge up to the high level
    set peak -inf
    set rebound 0.0
    foreach value $points {
        if {$value >= $high} {
            break
        }
        set peak [expr {max($peak, $value)}]
        if {$value > $low} {
            set rebound [expr {max($rebound, $peak - $value)}]
        }
    }
    return $rebound
}
