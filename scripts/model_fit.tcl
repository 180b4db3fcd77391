# Model parameter fits

namespace eval model {}

# Fit a first-order edge with a delay to its 10% and 90% crossings
#   A first-order step reaches 10% at 0.105 tau and 90% at 2.303 tau after it starts. The delay
#   is from the reference time to that start, and is negative where the edge starts before the
#   reference. Returns a dict of delay and tau.
proc model::edge_fit {reference t10 t90} {
    foreach value [list $reference $t10 $t90] {
        if {![string is double -strict $value]} {
            error "edge_fit: $value is not a time"
        }
    }
    if {$t90 <= $t10} {
        error "edge_fit: the 90% crossing ($t90 s) is not after the 10% crossing ($t10 s)"
    }
    set tau [expr {($t90 - $t10) / log(9.0)}]
    set start [expr {$t10 - $tau * log(10.0 / 9.0)}]
    return [dict create delay [expr {$start - $reference}] tau $tau]
}

# Fit a straight line through the levels at two codes
#   Returns a dict of step (a code) and offset (at code 0).
proc model::code_fit {low_code low_level high_code high_level} {
    foreach value [list $low_code $low_level $high_code $high_level] {
        if {![string is double -strict $value]} {
            error "code_fit: $value is not a number"
        }
    }
    if {$high_code == $low_code} {
        error "code_fit: the two codes are the same"
    }
    set step [expr {double($high_level - $low_level) / ($high_code - $low_code)}]
    return [dict create step $step offset [expr {$low_level - $step * $low_code}]]
}

# Read the figures that a deck printed as name = number
proc model::read_figures {path} {
    if {![file readable $path]} {
        error "read_figures: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}
