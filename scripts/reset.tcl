# Usage: tclsh scripts/reset.tcl ?FOLDER?
# Runs tb/reset_tb.sv on the gate netlist with the kit's cell models in Icarus, in FOLDER, else
# $SIGNOFF_DIR, else build/reset, and prints unknown_bits and bits_checked.
namespace eval reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc reset::fail {message} {
    puts stderr "reset: $message"
    exit 1
}

# unknown_bits and bits_checked of the testbench's one summary line
proc reset::parse {text} {
    set lines [regexp -all -inline -line {^RESET .*$} $text]
    if {[llength $lines] != 1} {
        error "expected one RESET line in the log, found [llength $lines]"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp {^RESET unknown_bits=(\d+) bits_checked=(\d+) samples=(\d+)$} $line -> unknown checked samples]} {
        error "unreadable summary line '$line'"
    }
    if {$checked == 0 || $samples == 0} {
        error "the testbench checked nothing ('$line')"
    }
    if {$unknown > $checked} {
        error "more unknown bits than bits checked ('$line')"
    }
    return [dict create unknown_bits $unknown bits_checked $checked samples $samples]
}

proc reset::run {folder} {
    variable root
    set netlist $root/build/logic/sequencer.v
    set testbench $root/tb/reset_tb.sv
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    foreach path [list $netlist $testbench $models/sg13g2_stdcell.v $models/sg13g2_udp.v] {
        if {![file readable $path]} {fail "no file $path"}
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
    }

    # COMPILE
    file mkdir $folder
    set image $folder/reset_tb.vvp
    file delete -force $image $folder/reset.log
    # The kit's models carry specify blocks that Icarus reports as unsupported, so its messages
    # go to a log and only the exit status counts.
    if {[catch {exec iverilog -g2012 -o $image $testbench $netlist \
            $models/sg13g2_stdcell.v $models/sg13g2_udp.v >& $folder/compile.log}]} {
        fail "iverilog failed, see $folder/compile.log"
    }

    # SIMULATE
    if {[catch {exec vvp -n $image >& $folder/reset.log}]} {
        fail "vvp failed, see $folder/reset.log"
    }
    if {![file readable $folder/reset.log]} {fail "no log $folder/reset.log"}
    set channel [open $folder/reset.log r]
    set text [read $channel]
    close $channel
    if {[catch {parse $text} result]} {fail "$result in $folder/reset.log"}
    return $result
}

if {[info script] eq $::argv0} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$reset::root/build/reset"}]
    }
    set result [reset::run $folder]
    puts "unknown_bits = [dict get $result unknown_bits]"
    puts "bits_checked = [dict get $result bits_checked]"
}
