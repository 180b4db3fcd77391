#!/usr/bin/env tclsh
# Sequencer reset test

proc stop {message} {
    puts stderr "seq_reset: $message"
    exit 1
}

# Build into the run folder when signoff gives one
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set build $::env(SIGNOFF_DIR)
} else {
    set build build/seq
}
file mkdir $build
set image [file join $build sublume_seq_reset_tb.vvp]
file delete -force $image

# Compile the sequencer with the reset test
puts "seq_reset: compiling into $build"
if {[catch {exec iverilog -g2012 -o $image rtl/sublume_seq.sv tb/sublume_seq_reset_tb.sv 2>@1} output]} {
    puts $output
    stop "compile failed"
}
if {$output ne ""} {
    puts $output
}

# Run it in Icarus and keep the figure line apart
puts "seq_reset: running"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    stop "simulation failed"
}
set unknown ""
foreach line [split $output \n] {
    if {[regexp {^unknown_outputs = (\d+)$} $line -> value]} {
        set unknown $value
    } else {
        puts $line
    }
}

# Print the figure, or fail if it is missing
if {$unknown eq ""} {
    stop "the test printed no unknown_outputs"
}
puts "unknown_outputs = $unknown"
