# Icarus bench runner

# Compile the sequencer and any other sources with one testbench, run it, and print the named figures
#   A failed compile or run, or a missing figure, exits non-zero.
proc run_icarus_bench {name testbench figures {sources {}}} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set build $::env(SIGNOFF_DIR)
    } else {
        set build build/seq
    }
    file mkdir $build
    set image [file join $build [file rootname [file tail $testbench]].vvp]
    file delete -force $image

    # compile
    set files [list rtl/sublume_seq.sv {*}$sources $testbench]
    puts "$name: compiling [join $files {, }] into $build"
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} output]} {
        puts $output
        bench_stop $name "compile failed"
    }
    if {$output ne ""} {
        puts $output
    }

    # run and keep the figure lines apart
    puts "$name: running"
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        bench_stop $name "simulation failed"
    }
    set found [dict create]
    set pattern "^([join $figures |]) = (\\d+)\$"
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> figure value]} {
            dict set found $figure $value
        } else {
            puts $line
        }
    }

    # print the figures, or fail if one is missing
    foreach figure $figures {
        if {![dict exists $found $figure]} {
            bench_stop $name "the bench printed no $figure"
        }
        puts "$figure = [dict get $found $figure]"
    }
}

proc bench_stop {name message} {
    puts stderr "$name: $message"
    exit 1
}
