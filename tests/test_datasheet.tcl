# Datasheet table tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts datasheet_table.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_tests_[pid]]

# Write a run folder with one made-up figure per place
#   Each value is 100 plus the corner's index times 10, plus 1 at vcm 1.4, so the worse of the
#   two common modes and the extremes are known.
proc write_run {folder {drop ""}} {
    file delete -force $folder
    file mkdir [file join $folder spec]
    set corners $sheet::corners
    set rows {rise_time fall_time edge_asymmetry eye_width function_corners overshoot
        junction_floor monotonic_edges power sense_one sense_zero sense_loop_margin startup
        vccd_first_settle vccd_first_overshoot eye_width_2g5}
    set prbs_rows {rise_time fall_time edge_asymmetry eye_width function_corners overshoot
        junction_floor monotonic_edges}
    set csv "row,where,value,unit,netlist\n"
    set items {}
    foreach row $rows {
        if {$row eq $drop} {
            continue
        }
        foreach corner $corners {
            set base [expr {100 + 10 * [lsearch $corners $corner]}]
            if {$row eq "power"} {
                if {$corner eq "tt"} {
                    append csv "power,tt vcm=1.0,$base,mW,schematic\n"
                    append csv "power,tt vcm=1.4,[expr {$base + 1}],mW,schematic\n"
                }
            } elseif {$row in $prbs_rows} {
                append csv "$row,$corner vcm=1.0,$base,x,schematic\n"
                append csv "$row,$corner vcm=1.4,[expr {$base + 1}],x,schematic\n"
            } else {
                append csv "$row,$corner,$base,x,schematic\n"
            }
        }
        if {$row eq "edge_asymmetry"} {
            lappend items "{\"name\": \"$row\", \"status\": \"fail\", \"text\": \"141 % (at most 120) at ff_hot vcm=1.4; 10 values from 100 to 141, 4 outside\"}"
        } elseif {$row eq "sense_one"} {
            lappend items "{\"name\": \"$row\", \"status\": \"pass\", \"text\": \"100 uA (at least 90, at most 150) at tt; 5 values from 100 to 140\"}"
        } elseif {$row ne "eye_width_2g5"} {
            lappend items "{\"name\": \"$row\", \"status\": \"pass\", \"text\": \"141 x (at most 200) at ff_hot; 10 values from 100 to 141\"}"
        }
    }
    set note "stretch row eye_width_2g5, missed on the schematic: 100 UI (at least 125) at tt; 5 values from 100 to 140, 3 outside"
    set channel [open [file join $folder spec values.csv] w]
    puts -nonewline $channel $csv
    close $channel
    set channel [open [file join $folder report.json] w]
    puts $channel "{\"checks\": {\"spec\": {\"items\": \[[join $items {, }]\], \"notes\": \[\"$note\"\]}}}"
    close $channel

    # Write the logs of the figures that no row holds
    foreach corner $corners {
        set base [expr {100 + 10 * [lsearch $corners $corner]}]
        foreach vcm {1.0 1.4} offset {0 1} {
            set prbs [file join $folder spec prbs ${corner}_vcm_$vcm]
            file mkdir $prbs
            set value [expr {$base + $offset}]
            set channel [open [file join $prbs post.log] w]
            puts $channel "prbs_post: one $value mW"
            puts $channel "one_mw = $value\nzero_mw = $value"
            close $channel
            set channel [open [file join $prbs run.log] w]
            puts $channel "power_w = 1\npower_mw = $value"
            close $channel
        }
        set dctest [file join $folder spec dctest $corner]
        file mkdir $dctest
        set channel [open [file join $dctest run.log] w]
        puts $channel "sense_bias_ua = $base"
        close $channel
    }
}

proc table_line {table label} {
    foreach line [split $table \n] {
        if {[string match "| $label |*" $line]} {
            return $line
        }
    }
    return ""
}

puts "datasheet tests: a made-up run"

harness::case datasheet_takes_worse_common_mode_and_extremes {
    write_run $scratch
    set table [sheet::table [sheet::read_run $scratch]]
    set line [table_line $table "optical rise, 10 to 90%"]
    expr {$line eq "| optical rise, 10 to 90% | ps | 101.0 | 111.0 | 121.0 | 131.0 | 141.0 | 100.0 | 141.0 | at most 200 |"}
}

harness::case datasheet_takes_lower_where_lower_is_worse {
    write_run $scratch
    set table [sheet::table [sheet::read_run $scratch]]
    set line [table_line $table "optical one level"]
    expr {$line eq "| optical one level | mW | 100.000 | 110.000 | 120.000 | 130.000 | 140.000 | 100.000 | 141.000 |  |"}
}

harness::case datasheet_marks_unmet_rows_from_the_report {
    write_run $scratch
    set table [sheet::table [sheet::read_run $scratch]]
    string match "*| at most 120, unmet in 4 of 10 runs |" [table_line $table "edge asymmetry, *"]
}

harness::case datasheet_marks_project_rows {
    write_run $scratch
    set table [sheet::table [sheet::read_run $scratch]]
    string match "*| at most 200 (project) |" [table_line $table "non-monotonic optical edges"]
}

harness::case datasheet_gives_windows_and_stretch_rows {
    write_run $scratch
    set table [sheet::table [sheet::read_run $scratch]]
    expr {[string match "*| 90 to 150 |" [table_line $table "SENSE, forced one"]]
          && [string match "*| at least 125 (stretch), unmet in 3 of 5 runs |" [table_line $table "eye width at 2.5 Gb/s"]]}
}

harness::case datasheet_limits_power_to_tt {
    write_run $scratch
    set table [sheet::table [sheet::read_run $scratch]]
    string match "*| at most 200 at tt |" [table_line $table "power from every supply, laser included"]
}

harness::case datasheet_lists_rows_with_their_verdicts {
    write_run $scratch
    set table [sheet::rows_table [sheet::read_run $scratch]]
    expr {[string match "*| edge_asymmetry | at most 120 | 141 % | ff_hot vcm=1.4 | not met |*" $table]
          && [string match "*| monotonic_edges (project) | at most 200 | 141 x | ff_hot | met |*" $table]
          && [string match "*| eye_width_2g5 | at least 125 | 100 UI | tt | not met (stretch) |*" $table]}
}

puts "datasheet tests: runs that cannot give a table"

harness::case datasheet_missing_log_fails {
    write_run $scratch
    file delete [file join $scratch spec prbs ss_hot_vcm_1.4 post.log]
    harness::raises "*post.log*" {sheet::table [sheet::read_run $scratch]}
}

harness::case datasheet_missing_figure_fails {
    write_run $scratch
    set channel [open [file join $scratch spec dctest ff_cold run.log] w]
    puts $channel "sense_bias_ua = not a number"
    close $channel
    harness::raises "*no figure sense_bias_ua*" {sheet::table [sheet::read_run $scratch]}
}

harness::case datasheet_missing_row_fails {
    write_run $scratch startup
    harness::raises "*no row startup*" {sheet::table [sheet::read_run $scratch]}
}

harness::case datasheet_unparsed_csv_line_fails {
    write_run $scratch
    set channel [open [file join $scratch spec values.csv] a]
    puts $channel "rise_time,tt"
    close $channel
    harness::raises "*unparsed line*" {sheet::read_run $scratch}
}

harness::case datasheet_row_without_figure_fails {
    write_run $scratch
    set run [sheet::read_run $scratch]
    dict set run report checks spec items [list [dict create name model_rise status fail \
        text "there is no bench named model yet"]]
    harness::raises "*row model_rise: unparsed text*" {sheet::rows_table $run}
}

harness::case datasheet_without_markers_fails {
    set path [file join $scratch sheet.md]
    set channel [open $path w]
    puts $channel "# Datasheet"
    close $channel
    harness::raises "*no markers*" {sheet::update $path "| table |" "note"}
}

harness::case datasheet_replaces_only_the_table {
    set path [file join $scratch sheet.md]
    set channel [open $path w]
    puts $channel "before\n$sheet::begin_marker\nold table\n$sheet::end_marker\nafter"
    close $channel
    sheet::update $path "| new |\n" "made by the test"
    set channel [open $path]
    set text [read $channel]
    close $channel
    expr {$text eq "before\n$sheet::begin_marker\n<!-- made by the test -->\n\n| new |\n\n$sheet::end_marker\nafter\n"}
}

file delete -force $scratch
