# cal_sar slack at one corner

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Check recovery and removal, which the flops released by the reset synchroniser need
set sta_recovery_removal_checks_enabled 1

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

# List the flops that the reset synchroniser releases
# rst_n is a false path into the synchroniser's two flops, so every other flop with an
# asynchronous pin must carry both a recovery and a removal check.
set released {}
set synchroniser 0
foreach pin [all_registers -async_pins] {
    set name [get_full_name $pin]
    if {[string match {release_sync*} $name]} {
        incr synchroniser
    } else {
        lappend released $name
    }
}
if {$synchroniser != 2 || [llength $released] == 0} {
    puts "error: found $synchroniser synchroniser flops and [llength $released] released flops at $corner"
    exit 1
}
report_checks -path_delay max -path_group asynchronous -format full_clock_expanded -digits 3
report_checks -path_delay min -path_group asynchronous -format full_clock_expanded -digits 3

# Print the recovery and removal figures
foreach {figure min_max} {recovery max removal min} {
    set checked {}
    set worst ""
    foreach path_end [find_timing_paths -path_delay $min_max -path_group asynchronous \
                          -group_path_count 1000 -endpoint_path_count 1] {
        if {[$path_end check_role] ne $figure} {
            continue
        }
        lappend checked [get_full_name [$path_end pin]]
        set slack [$path_end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    set missing 0
    foreach name $released {
        if {[lsearch -exact $checked $name] < 0} {
            puts "error: no $figure check at $name at $corner"
            incr missing
        }
    }
    if {$missing > 0 || $worst eq ""} {
        exit 1
    }
    puts "flow: $figure checked at [llength $checked] pins at $corner"
    puts "${figure}_slack_${corner}_ns = [sta::format_time $worst 4]"
}
