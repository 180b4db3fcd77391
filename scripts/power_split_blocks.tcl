# Power split instances

# Supply group of each instance of the channel
set groups {
    xvccd_ok control xpor control xls_* control xbias bias xrx rx xdetect detect
    xdecision decision xoutput output xsense sense xdummy_loop loop
}

lassign $argv top target
if {$target eq ""} {
    puts stderr "usage: tclsh power_split_blocks.tcl TOP.spice OUTPUT.spice"
    exit 2
}

# Join continuation lines
set handle [open $top]
set lines {}
foreach line [split [read $handle] \n] {
    if {[string match "+*" $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
    } else {
        lappend lines $line
    }
}
close $handle

# Give every instance its group's supplies
set instances {}
set inside 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt { set inside 1; continue }
        .ends { set inside 0; continue }
        x* {}
        default { continue }
    }
    if {!$inside} continue
    set name [lindex $words 0]
    set group ""
    foreach {pattern candidate} $groups {
        if {[string match $pattern $name]} {
            set group $candidate
            break
        }
    }
    if {$group eq ""} {
        puts stderr "power_split_blocks: $name has no supply group"
        exit 1
    }
    set renamed {}
    foreach word $words {
        switch -- $word {
            vdda { lappend renamed vdda_$group }
            vccd { lappend renamed vccd_$group }
            default { lappend renamed $word }
        }
    }
    lappend instances [join $renamed]
}
if {![llength $instances]} {
    puts stderr "power_split_blocks: no instance found in $top"
    exit 1
}

# Write the instances
file mkdir [file dirname $target]
set handle [open $target w]
puts $handle "* Channel instances on their own supplies, written by scripts/power_split_blocks.tcl from $top"
puts $handle [join $instances \n]
close $handle
puts "power_split_blocks: [llength $instances] instances written to $target"
