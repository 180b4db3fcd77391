# Routed timing at one corner

# Take the inputs from the environment
foreach name {SEQ_ODB SEQ_SDC SEQ_LIB SEQ_RCX SEQ_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta_corner: $name is not set"
        exit 1
    }
}

# Load the routed block
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Extract with the corner's own RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

# Derate cells and nets by 5 percent
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind 0.95
    set_timing_derate -late $kind 1.05
}

# Refuse a partly constrained design
if {![check_setup -verbose]} {
    puts stderr "sta_corner: check_setup found unconstrained or unclocked paths"
    exit 1
}

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "sta_corner: no timed path ($value)"
        exit 1
    }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
