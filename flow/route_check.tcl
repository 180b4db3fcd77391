# Routed design rule and antenna check

# Take the inputs from the environment
if {![info exists ::env(SEQ_ODB)] || ![info exists ::env(SEQ_DRC)]} {
    puts stderr "route_check: SEQ_ODB and SEQ_DRC must be set"
    exit 1
}

# Check the layout as the flow left it. Run this before any extraction, because
# check_drc reports false shorts once extract_parasitics has run with Liberty loaded.
read_db $::env(SEQ_ODB)
if {![design_is_routed]} {
    puts stderr "route_check: the design has unrouted nets"
    exit 1
}

# Count antenna violations
set antenna [check_antennas -report_file $::env(SEQ_DRC).antenna]

# Count detailed-route violations
file delete $::env(SEQ_DRC)
drt::check_drc -output_file $::env(SEQ_DRC)
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || ![file exists $::env(SEQ_DRC)]} {
    puts stderr "route_check: check_drc left no result"
    exit 1
}
set drc [$category getMarkerCount]

puts "antenna_violations = $antenna"
puts "drc_violations = $drc"
