# Sequencer bench checks (scripts/sequencer.tcl) on hand-made waveforms: HOLD at 40 ns, code 6
# from 50 ns, ready at 150 ns, a 20 uA input current from 300 to 400 ns, code 0 from 500 ns and
# test mode left at 600 ns, with a DC gain of 650 Ohm and 8 uA a code.
source [file join $root scripts sequencer.tcl]

proc wave {args} {
    array set option {gain 650 photo_gain 650 tau 10 hold_from 40 ready_from 150}
    array set option $args
    set rows {}
    for {set time 0} {$time <= 1000} {incr time} {
        set code [expr {$time >= 50 && $time < 500 ? 6 : 0}]
        set dac [expr {$time >= 50 && $time < 600}]
        set hold [expr {$time >= $option(hold_from) && $time < 600}]
        set ready [expr {$time >= $option(ready_from) && $time < 500}]
        set idac [expr {$code * 8e-6}]
        set vdiff 0.0
        if {$time >= 50 && $time < 500} {
            set vdiff [expr {$option(gain) * $idac * (1 - exp(-($time - 50) / double($option(tau))))}]
        }
        if {$time >= 300 && $time < 400} {set vdiff [expr {$vdiff + $option(photo_gain) * 20e-6}]}
        set row [list $time 1.2]
        foreach bit [list [expr {$code >> 2 & 1}] [expr {$code >> 1 & 1}] [expr {$code & 1}] $dac $hold $ready] {
            lappend row [expr {1.2 * $bit}]
        }
        lappend rows [concat $row $vdiff $idac]
    }
    return $rows
}

proc small_plan {} {
    dict create \
        states {
            {12 0 0 0 0 "reset"}
            {62 6 1 1 0 "held at code 6"}
            {202 6 1 1 1 "ready"}
            {612 0 0 0 0 "normal mode"}
        } \
        settles {{3 19 28 "output settled at ready"}} \
        steps {{48 55 "code 6 to 0"}} \
        photo {30 40 20.0} \
        exit {1 900}
}

proc failures_of {rows} {
    llength [dict get [sequencer::check $rows [small_plan]] failures]
}

test "sequencer checks pass on a known waveform, with its DC gain" {
    set result [sequencer::check [wave] [small_plan]]
    expr {[llength [dict get $result failures]] == 0 && [dict get $result checks] == 8
          && abs([dict get $result dc_gain_ohm] - 650) < 0.5}
}

test "sequencer checks catch an output step twice the DAC current times the gain" {
    expr {[failures_of [wave gain 1300]] == 1}
}

test "sequencer checks catch an input current of the wrong sign" {
    expr {[failures_of [wave photo_gain -650]] >= 1}
}

test "sequencer checks catch hold late" {
    expr {[failures_of [wave hold_from 70]] == 1}
}

test "sequencer checks catch ready before the output settles" {
    expr {[failures_of [wave tau 40]] == 1}
}

test "sequencer plan fits the bench's schedule" {
    set plan [sequencer::plan]
    expr {[llength [dict get $plan states]] == 28 && [llength [dict get $plan settles]] == 3
          && [string match "*PWL(0 0 22n 0 22.1n {vdd})*" [sequencer::stimulus]]}
}

proc table_fails {name} {
    global root
    expr {[catch {sequencer::read_table [file join $root tests cases $name]}] == 1}
}
test "sequencer waveform reading fails on a missing file" {table_fails no_such.txt}
test "sequencer waveform reading fails on a garbled number" {table_fails sequencer_garbled.txt}
test "sequencer waveform reading fails on a short line" {table_fails sequencer_short.txt}
test "sequencer sampling fails outside the waveform" {
    expr {[catch {sequencer::sample [wave] 2000}] == 1}
}
