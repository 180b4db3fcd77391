#!/usr/bin/env tclsh
# Sequencer place and route

proc stop {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc say {message} {
    puts "seq_flow: $message"
    flush stdout
}

# Run a command into a log, and show the log's end if it fails
proc run {log args} {
    set start [clock milliseconds]
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            set channel [open $log r]
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts [join [lrange $lines end-30 end] \n]
        }
        stop "failed, see $log ($message)"
    }
    return [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Read name = number lines from a log, and fail on any that is missing
proc figures {log names} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]
            || ![regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $value]} {
            stop "no number for $name in $log"
        }
        dict set found $name $value
    }
    return $found
}

# Find the project, the flow and the kit
set root [pwd]
set config [file join $root flow config.mk]
foreach path [list rtl/sublume_seq.sv $config flow/constraint.sdc] {
    if {![file exists $path]} {
        stop "$path not found; run this from the project root"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        stop "$name does not name a folder"
    }
}
set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]

# Work in the run folder when signoff gives one
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $::env(SIGNOFF_DIR)]
} else {
    set build [file normalize build/seq_flow]
}
file mkdir $build
foreach folder {logs objects reports results} {
    file delete -force [file join $build $folder]
}
set results [file join $build results sky130hd sublume_seq base]

# Use up to four cores
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    set cores 1
}
set cores [expr {min($cores, 4)}]

# Keep abc's temporary files on a short path, because it hangs on a long one
set ::env(TMPDIR) /tmp
set make [list make -C $build -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$build NUM_CORES=$cores]

# Run the stock flow step by step
say "flow in $build on $cores cores"
set total [clock milliseconds]
foreach stage {synth floorplan place cts route finish} {
    say "$stage"
    set seconds [run [file join $build make_$stage.log] {*}$make $stage]
    say "$stage done in $seconds s"
}
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    stop "the flow left no $odb"
}

# Check the routed layout
say "design rule and antenna check"
set log [file join $build route_check.log]
set ::env(SEQ_ODB) $odb
set ::env(SEQ_DRC) [file join $build route_check.drc]
run $log openroad -exit -no_init -no_splash [file join $root flow route_check.tcl]
set route [figures $log {drc_violations antenna_violations}]
say "[dict get $route drc_violations] design rule and [dict get $route antenna_violations] antenna violations"

# Time each corner in a session of its own
set ::env(SEQ_SDC) [file join $root flow constraint.sdc]
set corners {
    slow ss_100C_1v60 max
    fast ff_n40C_1v95 min
}
set setup {}
set hold {}
foreach {corner liberty extraction} $corners {
    say "timing at the $corner corner ($liberty, $extraction RC)"
    set log [file join $build sta_$corner.log]
    set ::env(SEQ_LIB) [file join $library sky130_fd_sc_hd__$liberty.lib]
    set ::env(SEQ_RCX) [file join $rules rules.openrcx.sky130A.$extraction.calibre]
    set ::env(SEQ_SPEF) [file join $build 6_final_$corner.spef]
    run $log openroad -exit -no_init -no_splash [file join $root flow sta_corner.tcl]
    set slacks [figures $log {setup_slack_ns hold_slack_ns}]
    say "$corner corner: setup slack [dict get $slacks setup_slack_ns] ns, hold slack [dict get $slacks hold_slack_ns] ns"
    lappend setup [dict get $slacks setup_slack_ns]
    lappend hold [dict get $slacks hold_slack_ns]
}
say "finished in [format %.0f [expr {([clock milliseconds] - $total) / 1000.0}]] s"

# Print the worst of both corners
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "route_violations = [expr {[dict get $route drc_violations] + [dict get $route antenna_violations]}]"
