# DAC linearity

namespace eval dac {}

# Read "name = number" lines of a bench's output into a dict
proc dac::read_figures {path} {
    if {![file readable $path]} {
        error "read_figures: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "read_figures: $name in $path is '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Take codes 0 to 15 of one figure, named PREFIX_CODE
proc dac::transfer {figures prefix {codes 16}} {
    set values {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $figures ${prefix}_$code]} {
            error "transfer: ${prefix}_$code is missing"
        }
        lappend values [dict get $figures ${prefix}_$code]
    }
    return $values
}

# Endpoint fit: step, DNL and INL in LSB, and the worst of each by magnitude
proc dac::linearity {values} {
    set count [llength $values]
    if {$count < 3} {
        error "linearity: needs at least 3 codes, got $count"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    set step [expr {double($last - $first) / ($count - 1)}]
    if {$step == 0} {
        error "linearity: the first and last codes give the same value"
    }
    set dnl {}
    set inl {}
    for {set code 0} {$code < $count} {incr code} {
        set value [lindex $values $code]
        lappend inl [expr {($value - $first - $code * $step) / $step}]
        if {$code > 0} {
            lappend dnl [expr {($value - [lindex $values $code-1]) / $step - 1}]
        }
    }
    return [dict create step $step dnl $dnl inl $inl \
                worst_dnl [dac::worst $dnl] worst_inl [dac::worst $inl]]
}

# Largest magnitude of a list, with its sign
proc dac::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
