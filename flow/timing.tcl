# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# ROUTED DESIGN
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
read_db $results/6_final.odb
read_sdc $::env(DIDTIA_ROOT)/flow/sequencer.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# ROUTING CHECKS
# The router's own report is from before the fill, so the final database is checked again.
drt::check_drc -output_file $reports/final_drc.rpt
set antenna_nets [check_antennas -report_file $reports/final_antennas.rpt]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms > 1 && [$net getWire] eq "NULL"} {incr unrouted}
}

# REPORT
set report $reports/final_checks.rpt
set channel [open $report w]
puts $channel "antenna nets: $antenna_nets"
puts $channel "unrouted nets: $unrouted"
close $channel
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "corner: $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format full -digits 4 >> $report
    }
}
