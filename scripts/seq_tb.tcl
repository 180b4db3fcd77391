#!/usr/bin/env tclsh
# Sequencer testbench

proc stop {message} {
    puts stderr "seq_tb: $message"
    exit 1
}

# Build into the run folder when signoff gives one
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set build $::env(SIGNOFF_DIR)
} else {
    set build build/seq
}
file mkdir $build
set image [file join $build sublume_seq_tb.vvp]
file delete -force $image

# Compile the sequencer with its bench
puts "seq_tb: compiling into $build"
if {[catch {exec iverilog -g2012 -o $image rtl/sublume_seq.sv tb/sublume_seq_tb.sv 2>@1} output]} {
    puts $output
    stop "compile failed"
}
if {$output ne ""} {
    puts $output
}

# Run it and keep the figure lines apart
puts "seq_tb: running"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    stop "simulation failed"
}
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(failures|checks) = (\d+)$} $line -> name value]} {
        dict set figures $name $value
    } else {
        puts $line
    }
}

# Print the figures, or fail if one is missing
foreach name {failures checks} {
    if {![dict exists $figures $name]} {
        stop "the bench printed no $name"
    }
    puts "$name = [dict get $figures $name]"
}
