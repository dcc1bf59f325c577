# Flow report reading (scripts/flow_report.tcl) on hand-made reports of the final checks.
source [file join $root scripts flow_report.tcl]

proc flow_case {name} {
    global root
    return [flow_report::summary [file join $root tests cases $name]]
}

proc flow_fails {name} {
    expr {[catch {flow_case $name}] == 1}
}

test "flow report of known counts and slacks" {
    set result [flow_case flow_known]
    expr {[dict get $result violations] == 3
          && [dict get $result setup_slack_ns] == 5.0
          && [dict get $result hold_slack_ns] == 0.1146}
}

test "flow report picks the worst corner in the other order, with a negative slack" {
    set result [flow_case flow_reversed]
    expr {[dict get $result violations] == 2
          && [dict get $result setup_slack_ns] == 4.25
          && [dict get $result hold_slack_ns] == -0.0123}
}

test "flow report counts a real router report" {
    expr {[flow_report::drc_count [file join $root tests cases flow_known final_drc.rpt]] == 2}
}

test "flow report fails without the DRC report" {flow_fails flow_no_drc}
test "flow report fails on a missing corner" {flow_fails flow_missing_section}
test "flow report fails on a garbled slack" {flow_fails flow_garbled_slack}
test "flow report fails on a garbled DRC entry" {flow_fails flow_garbled_drc}
test "flow report fails without the antenna count" {flow_fails flow_no_counts}
test "flow report fails on a missing folder" {flow_fails no_such_flow}
