# ---------------------------------------------------------------------------
# run_flow.tcl  unit tests of the flow report readers
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root flow flow_reports.tcl]

# A missing case file stops the run, so that no must_fail passes on it.
proc case {name} {
    global root
    set path [file join $root tests cases flow_$name.txt]
    if {![file isfile $path]} {
        puts "FAIL case flow_$name.txt is missing"
        exit 1
    }
    flow_reports::read_text $path
}

# ---------------------------------------------------------------------------
# Slacks
# ---------------------------------------------------------------------------
set slacks [flow_reports::worst_slacks [case slacks_ns]]
check slack_negative_hold [near [dict get $slacks hold] -0.0412 1e-9]
check slack_setup_group_first [near [dict get $slacks setup] 8.9198 1e-9]

set slacks [flow_reports::worst_slacks [case slacks_swapped]]
check slack_setup_group_last [near [dict get $slacks setup] 8.9198 1e-9]
check slack_hold_row_last [near [dict get $slacks hold] -0.0412 1e-9]

set slacks [flow_reports::worst_slacks [case slacks_ps]]
check slack_ps_setup [near [dict get $slacks setup] 8.9198 1e-9]
check slack_ps_hold [near [dict get $slacks hold] 0.1302 1e-9]

must_fail slack_no_hold {flow_reports::worst_slacks [case slacks_no_hold]}
must_fail slack_garbled {flow_reports::worst_slacks [case slacks_garbled]}
must_fail slack_no_unit {flow_reports::worst_slacks [case route_log]}

# ---------------------------------------------------------------------------
# Route violations and parasitics
# ---------------------------------------------------------------------------
check drc_last_pass [expr {[flow_reports::route_drc_count [case route_log] [case route_drc]] == 2}]
must_fail drc_report_disagrees {flow_reports::route_drc_count [case route_log] ""}
must_fail drc_no_count {flow_reports::route_drc_count [case route_no_count] ""}

check antenna_nets [expr {[flow_reports::antenna_count [case antennas]] == 1}]
must_fail antenna_missing {flow_reports::antenna_count [case route_log]}

check annotation_complete [expr {![catch {flow_reports::check_annotation [case slacks_ns]}]}]
must_fail annotation_missing {flow_reports::check_annotation [case unannotated]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
