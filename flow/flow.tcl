# Usage: tclsh flow/flow.tcl ?FOLDER?
# Places and routes the sequencer through the kit's stock OpenROAD flow in FOLDER, else
# $SIGNOFF_DIR/flow, else build/flow, and prints violations, setup_slack_ns and hold_slack_ns.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set folder [lindex $argv 0]
if {$folder eq ""} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? "$env(SIGNOFF_DIR)/flow" : "$root/build/flow"}]
}
set folder [file normalize $folder]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {fail "$name is not a folder"}
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

# FLOW
foreach part {logs objects reports results} {file delete -force $folder/$part}
file mkdir $folder
cd $folder
set env(DIDTIA_ROOT) $root
set started [clock seconds]
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        NUM_CORES=$cores >& $folder/flow.log}]} {
    fail "the flow stopped, see $folder/flow.log"
}

# FINAL CHECKS AT BOTH CORNERS
set stage ihp-sg13g2/sequencer/base
set env(FLOW_RESULTS) $folder/results/$stage
set env(FLOW_REPORTS) $folder/reports/$stage
foreach name {SLOW_LIB_FILES FAST_LIB_FILES} {
    if {[catch {exec make -s -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk print-$name} line]
            || ![regexp -line "^$name: (\\S+)\$" [string trim $line] -> env($name)]} {
        fail "the flow gives no $name"
    }
}
if {[catch {exec openroad -no_init -no_splash -threads $cores -exit $root/flow/timing.tcl >& $folder/checks.log}]} {
    fail "the final checks stopped, see $folder/checks.log"
}
puts "run_minutes = [format %.1f [expr {([clock seconds] - $started) / 60.0}]]"

# FIGURES
if {[catch {flow_report::summary $folder/reports/$stage} result]} {fail $result}
dict for {name value} $result {
    puts "$name = $value"
}
