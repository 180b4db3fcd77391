# Model mode tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

# Run the model through the modes with its typical defaults
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_modes_[pid]]
file mkdir $folder
set image [file join $folder model_modes.vvp]
set code [catch {
    exec iverilog -g2012 -o $image [file join $here .. rtl sublume_model.sv] \
        [file join $here cases model_modes_tb.sv] 2>@1
    exec vvp -n $image 2>@1
} output]
file delete -force $folder
foreach line [split $output \n] {
    if {[regexp {^(PASS|FAIL) (.*)$} $line]} {
        puts "model: $line"
    }
}
harness::case model_modes {
    if {$code} {
        return "the run failed: $output"
    }
    expr {[regexp -line {^failures = 0$} $output] ? 1 : "failures in the run"}
}
