#!/usr/bin/env tclsh
# Sequencer build for ngspice d_cosim

proc stop {message} {
    puts stderr "build_cosim: $message"
    exit 1
}

set build build/seq
set image [file join $build sublume_seq.vvp]
set shim /usr/local/lib/ngspice/ivlng.so

# Check that ngspice has its Icarus shim
foreach library [list $shim [file join [file dirname $shim] ivlng.vpi]] {
    if {![file exists $library]} {
        stop "$library is missing, so d_cosim cannot run Icarus"
    }
}

# Compile the sequencer alone, so that its ports are the top-level ports
file mkdir $build
file delete -force $image
puts "build_cosim: compiling rtl/sublume_seq.sv into $image"
if {[catch {exec iverilog -g2012 -s sublume_seq -o $image rtl/sublume_seq.sv 2>@1} output]} {
    puts $output
    stop "compile failed"
}
if {$output ne ""} {
    puts $output
}
if {![file exists $image]} {
    stop "iverilog wrote no $image"
}
puts "build_cosim: done"
