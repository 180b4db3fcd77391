#!/usr/bin/env tclsh
# DAC records from dac_sweep runs

source [file join [file dirname [info script]] dac.tcl]

set bias_step_ma 0.183
set mod_step_ma 0.434

# Read the arguments: an output folder, then corner and run output pairs
if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh scripts/dac_records.tcl FOLDER CORNER RUN_OUTPUT ?CORNER RUN_OUTPUT ...?"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

set summary {}
foreach {corner path} [lrange $argv 1 end] {
    if {[catch {
        puts "dac_records: reading $path for $corner"
        set figures [dac::read_figures $path]
        set bias [dac::transfer $figures bias_only_ma]
        set one [dac::transfer $figures forced_one_ma]
        set sense_bias [dac::transfer $figures sense_bias_ua]
        set sense_one [dac::transfer $figures sense_one_ua]
        if {![dict exists $figures settle_ua]} {
            error "settle_ua is missing"
        }
        set settle [dict get $figures settle_ua]
    } message]} {
        puts stderr "dac_records: $corner: $message"
        exit 1
    }

    # Derive the modulation current and the sense readings in mA of laser current
    set modulation {}
    set sensed_bias {}
    set sensed_modulation {}
    set ratio_error 0.0
    for {set code 0} {$code < 16} {incr code} {
        set laser_bias [lindex $bias $code]
        set laser_one [lindex $one $code]
        set twenty_bias [expr {20e-3 * [lindex $sense_bias $code]}]
        set twenty_one [expr {20e-3 * [lindex $sense_one $code]}]
        lappend modulation [expr {$laser_one - $laser_bias}]
        lappend sensed_bias $twenty_bias
        lappend sensed_modulation [expr {$twenty_one - $twenty_bias}]
        if {$code > 0} {
            foreach laser [list $laser_bias $laser_one] sensed [list $twenty_bias $twenty_one] {
                set error [expr {100 * ($sensed / $laser - 1)}]
                if {abs($error) > abs($ratio_error)} {
                    set ratio_error $error
                }
            }
        }
    }

    # Fit each transfer
    if {[catch {
        set fits [dict create]
        dict set fits bias [dac::linearity $bias]
        dict set fits modulation [dac::linearity $modulation]
        dict set fits sensed_bias [dac::linearity $sensed_bias]
        dict set fits sensed_modulation [dac::linearity $sensed_modulation]
    } message]} {
        puts stderr "dac_records: $corner: $message"
        exit 1
    }

    # Write the curve for plotting
    set table [file join $folder dac_$corner.dat]
    set handle [open $table w]
    puts $handle "# code ibias_ma one_ma imod_ma sense_bias_ua sense_one_ua bias_dnl bias_inl mod_dnl mod_inl"
    for {set code 0} {$code < 16} {incr code} {
        set row [list $code [lindex $bias $code] [lindex $one $code] [lindex $modulation $code] \
                     [lindex $sense_bias $code] [lindex $sense_one $code]]
        foreach name {bias modulation} {
            set dnl [expr {$code > 0 ? [lindex [dict get $fits $name dnl] $code-1] : 0.0}]
            lappend row $dnl [lindex [dict get $fits $name inl] $code]
        }
        puts $handle [join [lmap value $row {format %.6g $value}] " "]
    }
    close $handle
    puts "dac_records: wrote $table"

    # Print the transfer of this corner
    puts ""
    puts "DAC transfer at $corner (both codes stepped together)"
    puts [format "%4s %10s %10s %10s %14s %14s" code "IBIAS mA" "one mA" "IMOD mA" "SENSE bias uA" "SENSE one uA"]
    for {set code 0} {$code < 16} {incr code} {
        puts [format "%4d %10.4f %10.4f %10.4f %14.2f %14.2f" $code [lindex $bias $code] \
                  [lindex $one $code] [lindex $modulation $code] [lindex $sense_bias $code] \
                  [lindex $sense_one $code]]
    }

    foreach {name nominal} [list bias $bias_step_ma modulation $mod_step_ma \
                                sensed_bias $bias_step_ma sensed_modulation $mod_step_ma] {
        set fit [dict get $fits $name]
        set step [dict get $fit step]
        lappend summary [list $corner $name $step [expr {100 * ($step / $nominal - 1)}] \
                             [dict get $fit worst_dnl] [dict get $fit worst_inl]]
    }
    lappend summary [list $corner ratio $ratio_error $settle]
}

# Print the summary
puts ""
puts "DAC summary (endpoint fit, DNL and INL in LSB, worst by magnitude)"
puts [format "%-8s %-18s %10s %9s %8s %8s" corner transfer "step mA" "step err" DNL INL]
foreach row $summary {
    if {[lindex $row 1] eq "ratio"} {
        continue
    }
    lassign $row corner name step error dnl inl
    puts [format "%-8s %-18s %10.5f %8.2f%% %8.3f %8.3f" $corner $name $step $error $dnl $inl]
}
puts ""
puts [format "%-8s %28s %18s" corner "worst 20 x SENSE error" "settle uA"]
foreach row $summary {
    if {[lindex $row 1] eq "ratio"} {
        lassign $row corner - error settle
        puts [format "%-8s %27.2f%% %18.3f" $corner $error $settle]
    }
}
