# cal_sar slack at one corner

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load the routed block with this corner's Liberty alone
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Check that every net with a load has parasitics
# CTS leaves dummy clock loads whose outputs drive nothing, and those are allowed.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set missing 0
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> pin_name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        puts "error: $pin_name drives a loaded net without parasitics"
        incr missing
    }
}
if {$missing > 0} {
    exit 1
}

# Report the worst paths and any unconstrained endpoint
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# Print the figures
# An endpoint-free design gives an infinite slack, which must not pass as a figure.
foreach {figure min_max} {setup max hold min} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) > 1e-3} {
        puts "error: no constrained $figure path at $corner"
        exit 1
    }
    puts "${figure}_slack_${corner}_ns = [sta::format_time $slack 4]"
}
