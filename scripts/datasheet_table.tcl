#!/usr/bin/env tclsh
# Datasheet characteristics table

package require json
package require csv

namespace eval sheet {
    variable config [file join [file dirname [file dirname [file normalize [info script]]]] signoff sublume.toml]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable common_modes {1.0 1.4}
    variable begin_marker "<!-- characteristics: begin -->"
    variable end_marker "<!-- characteristics: end -->"

    # Label, unit, format, source and the worse direction of each line
    #   A source is {row NAME} for a row's values in spec/values.csv, or {log BENCH FILE FIGURE}
    #   for a figure that a run log prints. Direction high or low picks the worse of the two
    #   common modes; a row takes it from its limit.
    variable lines {
        {"optical one level" mW %.3f {log prbs post.log one_mw} low}
        {"optical zero level" mW %.3f {log prbs post.log zero_mw} high}
        {"optical rise, 10 to 90%" ps %.1f {row rise_time} high}
        {"optical fall, 90 to 10%" ps %.1f {row fall_time} high}
        {"edge asymmetry, \\|tr − tf\\| / mean" % %.1f {row edge_asymmetry} high}
        {"eye width at the mean level" UI %.3f {row eye_width} low}
        {"bit errors over one PRBS7 period" bits %.0f {row function_corners} high}
        {"overshoot of the light above the one" "% of swing" %.1f {row overshoot} high}
        {"least junction current" mA %.3f {row junction_floor} low}
        {"non-monotonic optical edges" edges %.0f {row monotonic_edges} high}
        {"power from every supply, laser included" mW %.1f {log prbs run.log power_mw} high power}
        {"SENSE, bias only" uA %.2f {log dctest run.log sense_bias_ua} low}
        {"SENSE, forced one" uA %.2f {row sense_one} low}
        {"SENSE, forced zero" uA %.2f {row sense_zero} low}
        {"sense loop phase margin, worst state" deg %.1f {row sense_loop_margin} low}
        {"start-up, later supply at 90% to settled" ns %.1f {row startup} high}
        {"start-up with VCCD first, VDDA at 90% to settled" ns %.1f {row vccd_first_settle} high}
        {"junction current above the one at power-up with VCCD first" "% of swing" %.2f {row vccd_first_overshoot} high}
        {"eye width at 2.5 Gb/s" UI %.3f {row eye_width_2g5} low}
    }
}

# Read a signoff run: report.json and spec/values.csv
proc sheet::read_run {folder} {
    set path [file join $folder report.json]
    set channel [open $path]
    set report [json::json2dict [read $channel]]
    close $channel

    set values {}
    set path [file join $folder spec values.csv]
    set channel [open $path]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        error "$path: unexpected header '$header'"
    }
    while {[gets $channel line] >= 0} {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            close $channel
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value
        dict set values $row $where $value
    }
    close $channel

    # Take the project's own rows from its configuration
    set channel [open $sheet::config]
    set project_rows [regexp -all -inline {\[\[spec\]\]\s*name = "([^"]+)"} [read $channel]]
    close $channel
    set project_rows [lmap {- name} $project_rows {set name}]
    return [dict create report $report values $values folder $folder project_rows $project_rows]
}

# Find a row's verdict: status and text, from the spec items or the stretch notes
proc sheet::verdict {run row} {
    set spec [dict get $run report checks spec]
    foreach item [dict get $spec items] {
        if {[dict get $item name] eq $row} {
            return [list [dict get $item status] [dict get $item text]]
        }
    }
    foreach note [dict get $spec notes] {
        if {[regexp "^stretch row $row, (met|missed)\[^:\]*: (.*)\$" $note -> met text]} {
            return [list [expr {$met eq "met" ? "stretch met" : "stretch missed"}] $text]
        }
    }
    error "report.json has no row $row"
}

# Read the last NAME = VALUE line of a log
proc sheet::log_figure {path name} {
    set channel [open $path]
    set found ""
    while {[gets $channel line] >= 0} {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            set found $value
        }
    }
    close $channel
    if {$found eq "" || ![string is double -strict $found]} {
        error "$path: no figure $name"
    }
    return $found
}

# Collect one line's values, a list of corner, common mode and value
proc sheet::collect {run source} {
    variable corners
    variable common_modes
    set found {}
    switch [lindex $source 0] {
        row {
            set row [lindex $source 1]
            if {![dict exists $run values $row]} {
                error "spec/values.csv has no row $row"
            }
            dict for {where value} [dict get $run values $row] {
                if {![regexp {^(\S+)(?: vcm=(\S+))?$} $where -> corner vcm]} {
                    error "spec/values.csv: unparsed place '$where' of $row"
                }
                lappend found [list $corner $vcm $value]
            }
        }
        log {
            lassign $source - bench file figure
            foreach corner $corners {
                set folder [file join [dict get $run folder] spec $bench]
                if {$bench eq "prbs"} {
                    foreach vcm $common_modes {
                        set path [file join $folder ${corner}_vcm_$vcm $file]
                        lappend found [list $corner $vcm [log_figure $path $figure]]
                    }
                } else {
                    lappend found [list $corner "" [log_figure [file join $folder $corner $file] $figure]]
                }
            }
        }
        default {
            error "unknown source '$source'"
        }
    }
    return $found
}

# Pick the worse value of a corner
proc sheet::worse {values corner direction} {
    set picked {}
    foreach entry $values {
        lassign $entry place - value
        if {$place ne $corner} {
            continue
        }
        if {$picked eq "" || ($direction eq "high" && $value > $picked)
                || ($direction eq "low" && $value < $picked)} {
            set picked $value
        }
    }
    return $picked
}

# Say what the row asks for and whether this run met it
proc sheet::specification {run row} {
    if {$row eq ""} {
        return ""
    }
    lassign [verdict $run $row] status text
    if {![regexp {\((at [^)]*)\)} $text -> limit]} {
        error "row $row: no limit in '$text'"
    }
    set limit [string map {"at least " "" "at most " ""} [string map {", at most " " to "} $limit]]
    if {[string match "*to*" $limit]} {
        set wording $limit
    } elseif {[string match "*at least*" $text]} {
        set wording "at least $limit"
    } else {
        set wording "at most $limit"
    }
    if {[lsearch -exact [dict get $run project_rows] $row] >= 0} {
        append wording " (project)"
    }
    set places [dict keys [dict get $run values $row]]
    if {[llength [lsearch -all -inline -not -glob $places "tt*"]] == 0} {
        append wording " at tt"
    }
    set outside ""
    regexp {(\d+) values .*, (\d+) outside} $text -> count outside
    switch -- $status {
        pass {}
        fail {
            append wording ", unmet in $outside of $count runs"
        }
        "stretch met" {
            append wording " (stretch)"
        }
        "stretch missed" {
            append wording " (stretch), unmet in $outside of $count runs"
        }
        default {
            error "row $row: status $status"
        }
    }
    return $wording
}

# Write the table in Markdown
proc sheet::table {run} {
    variable corners
    variable lines
    set text "| Parameter | Unit | tt (typ) | ss_cold | ss_hot | ff_cold | ff_hot | Min | Max | Specification |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach line $lines {
        lassign $line label unit format source direction limit_row
        if {[lindex $source 0] eq "row" && $limit_row eq ""} {
            set limit_row [lindex $source 1]
        }
        puts "datasheet_table: $label"
        set values [collect $run $source]
        set cells {}
        foreach corner $corners {
            set value [worse $values $corner $direction]
            if {$value eq ""} {
                error "$label: no value at $corner"
            }
            lappend cells [format $format $value]
        }
        set all [lmap entry $values {lindex $entry 2}]
        lappend cells [format $format [tcl::mathfunc::min {*}$all]] [format $format [tcl::mathfunc::max {*}$all]]
        append text "| $label | $unit | [join $cells { | }] | [specification $run $limit_row] |\n"
    }
    return $text
}

# Write every row of the run with its limit, worst figure and place
proc sheet::rows_table {run} {
    set spec [dict get $run report checks spec]
    set table "| Row | Limit | Worst figure | Where | Verdict |\n|---|---|---|---|---|\n"
    set entries {}
    foreach item [dict get $spec items] {
        # Leave out the items that judge the pending list itself
        if {[string match "pending/*" [dict get $item name]]} {
            continue
        }
        lappend entries [list [dict get $item name] [dict get $item status] [dict get $item text]]
    }
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row (\S+), (met|missed)[^:]*: (.*)$} $note -> row met text]} {
            lappend entries [list $row "stretch [expr {$met eq "met" ? "met" : "missed"}]" $text]
        }
    }
    foreach entry $entries {
        lassign $entry row status text
        if {![regexp {^(\S+ [^(]*?) \((at [^)]*)\) at ([^;]*)} $text -> worst limit where]} {
            error "row $row: unparsed text '$text'"
        }
        if {[lsearch -exact [dict get $run project_rows] $row] >= 0} {
            append row " (project)"
        }
        set verdict [dict get {pass met fail "not met" "stretch met" "met (stretch)"
            "stretch missed" "not met (stretch)"} $status]
        append table "| $row | $limit | $worst | $where | $verdict |\n"
    }
    return $table
}

# Replace the table between two markers of a document
proc sheet::update {path table note {begin_marker ""} {end_marker ""}} {
    if {$begin_marker eq ""} {
        set begin_marker $sheet::begin_marker
        set end_marker $sheet::end_marker
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set begin [string first $begin_marker $text]
    set end [string first $end_marker $text]
    if {$begin < 0 || $end < $begin} {
        error "$path: no markers $begin_marker and $end_marker"
    }
    set head [string range $text 0 [expr {$begin + [string length $begin_marker] - 1}]]
    set tail [string range $text $end end]
    set channel [open $path w]
    puts -nonewline $channel "$head\n<!-- $note -->\n\n$table\n$tail"
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet_table.tcl RUN_FOLDER DATASHEET README RUN_NAME"
        exit 2
    }
    lassign $argv folder datasheet readme name
    set note "written by scripts/datasheet_table.tcl from $name; edit the script, not the table"
    if {[catch {
        puts "datasheet_table: reading $folder"
        set run [sheet::read_run $folder]
        sheet::update $datasheet [sheet::table $run] $note
        sheet::update $readme [sheet::rows_table $run] $note "<!-- rows: begin -->" "<!-- rows: end -->"
    } message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
    puts "datasheet_table: wrote $datasheet and $readme"
}
