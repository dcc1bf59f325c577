# Usage: tclsh scripts/sequencer.tcl ?CARD?
# Runs benches/sequencer.sp in $SIGNOFF_DIR, else build/sequencer, on the model card CARD or on
# one that scripts/model.tcl fits at the signoff corner.
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval sequencer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period_ns 10.0
    variable reset_ns 22            ;# rst_n rises
    variable test_on_ns 152         ;# test_en rises
    variable test_off_ns 10002      ;# test_en falls
    variable end_ns 20100
    variable edge_ns 0.1
    variable photo_ua 20.0          ;# known input current for the model's DC gain
    variable photo_edges {300 360}
    variable settle_share 0.005     ;# output still to move when ready rises, of its step
    variable gain_tolerance 0.02
    variable exit_mv 1.0            ;# output against dark, 10 us after test_en falls
    variable unit_ua {6.0 10.0}     ;# DAC current per code

    # COMMANDS
    # edge, command
    variable commands {
        5 HOLD  20 STEP  30 HOLD
        40 STEP  42 STEP  44 STEP  46 STEP  48 STEP  50 STEP
        400 CLEAR  500 STEP  600 RELEASE
        700 HOLD  710 STEP  712 STEP  714 STEP
    }
    variable codes {HOLD {0 0} STEP {0 1} RELEASE {1 0} CLEAR {1 1}}
}

proc sequencer::fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# Time of the sample taken 0.7 period after clock edge EDGE
proc sequencer::sample_time {edge} {
    variable period_ns
    return [expr {($edge + 0.5) * $period_ns + 0.7 * $period_ns}]
}

# time, code, dac_on, hold, ready ("-" is not checked), what
proc sequencer::states {} {
    variable test_off_ns
    variable end_ns
    return [list \
        [list [sample_time 5] 0 0 0 0 "HOLD ignored before test_en"] \
        [list [sample_time 20] 0 0 0 0 "STEP ignored unless held"] \
        [list [sample_time 30] 0 0 1 0 "HOLD asserts hold first"] \
        [list [sample_time 31] 0 1 1 0 "then dac_on with code 0"] \
        [list [sample_time 40] 1 1 1 0 "STEP to code 1"] \
        [list [sample_time 42] 2 1 1 0 "STEP to code 2"] \
        [list [sample_time 44] 3 1 1 0 "STEP to code 3"] \
        [list [sample_time 46] 4 1 1 0 "STEP to code 4"] \
        [list [sample_time 48] 5 1 1 0 "STEP to code 5"] \
        [list [sample_time 50] 6 1 1 0 "STEP to code 6"] \
        [list [sample_time 285] 6 1 1 0 "ready low 255 clocks after HOLD"] \
        [list [sample_time 286] 6 1 1 1 "ready 256 clocks after HOLD"] \
        [list [sample_time 400] 0 1 1 0 "CLEAR to code 0, still held"] \
        [list [sample_time 414] 0 1 1 0 "ready low 14 clocks after CLEAR"] \
        [list [sample_time 415] 0 1 1 1 "ready 15 clocks after CLEAR"] \
        [list [sample_time 500] 1 1 1 0 "STEP to code 1 again"] \
        [list [sample_time 514] 1 1 1 0 "ready low 14 clocks after STEP"] \
        [list [sample_time 515] 1 1 1 1 "ready 15 clocks after STEP"] \
        [list [sample_time 600] 0 0 1 0 "RELEASE drops dac_on and code at once"] \
        [list [sample_time 615] 0 0 1 0 "hold 15 clocks after RELEASE"] \
        [list [sample_time 616] 0 0 0 0 "hold released 16 clocks after RELEASE"] \
        [list [sample_time 700] 0 0 1 0 "HOLD again"] \
        [list [sample_time 701] 0 1 1 0 "dac_on again"] \
        [list [sample_time 714] 3 1 1 0 "STEP to code 3 inside the wait"] \
        [list [sample_time 955] 3 1 1 0 "ready low 255 clocks after the new HOLD"] \
        [list [sample_time 956] 3 1 1 1 "ready 256 clocks after the new HOLD"] \
        [list [expr {$test_off_ns + 2}] 0 0 0 0 "test_en low clears at once"] \
        [list $end_ns 0 0 0 0 "normal mode 10 us after test_en falls"]]
}

# Everything that the checks compare, in clock edges unless said
proc sequencer::plan {} {
    variable photo_edges
    variable photo_ua
    variable test_off_ns
    return [dict create \
        states [states] \
        settles {
            {30 286 298 "output settled when ready rises after HOLD"}
            {399 415 490 "output settled when ready rises after CLEAR"}
            {490 515 590 "output settled when ready rises after STEP"}
        } \
        steps {
            {399 490 "code 6 to 0"}
            {490 590 "code 0 to 1"}
        } \
        photo [list {*}$photo_edges $photo_ua] \
        exit [list 10 [expr {$test_off_ns + 10000}]]]
}

# STIMULUS
# A PWL source of levels 0 and vdd, from {time_ns high} changes
proc sequencer::pwl {name node changes} {
    variable edge_ns
    set points [list 0 0]
    foreach {time high} $changes {
        set value [expr {$high ? "{vdd}" : "0"}]
        lappend points ${time}n [lindex $points end] [expr {$time + $edge_ns}]n $value
    }
    return "V$name $node 0 PWL([join $points { }])"
}

proc sequencer::stimulus {} {
    variable period_ns
    variable commands
    variable codes
    variable reset_ns
    variable test_on_ns
    variable test_off_ns
    variable photo_ua
    variable photo_edges
    set valid {}
    set bit1 {}
    set bit0 {}
    set last -2
    foreach {edge command} $commands {
        if {$edge < $last + 2} {error "commands at edges $last and $edge are closer than two clocks"}
        set last $edge
        if {![dict exists $codes $command]} {error "unknown command $command"}
        lassign [dict get $codes $command] high low
        set start [expr {$edge * $period_ns}]
        set stop [expr {$start + $period_ns}]
        lappend valid $start 1 $stop 0
        lappend bit1 $start $high $stop 0
        lappend bit0 $start $low $stop 0
    }
    lassign $photo_edges photo_on photo_off
    set half [expr {$period_ns / 2}]
    return [join [list \
        "Vclk clk 0 PULSE(0 {vdd} ${half}n 100p 100p [expr {$half - 0.1}]n ${period_ns}n)" \
        [pwl rst rst_n [list $reset_ns 1]] \
        [pwl test test_en [list $test_on_ns 1 $test_off_ns 0]] \
        [pwl valid cmd_valid $valid] \
        [pwl cmd1 cmd1 $bit1] \
        [pwl cmd0 cmd0 $bit0] \
        "Ipd pd 0 PWL(0 0 [expr {$photo_on * $period_ns}]n 0 [expr {$photo_on * $period_ns + 0.1}]n ${photo_ua}u\
 [expr {$photo_off * $period_ns}]n ${photo_ua}u [expr {$photo_off * $period_ns + 0.1}]n 0)"] \n]
}

# WAVEFORMS
# Rows of {time_ns supply code2 code1 code0 dac_on hold ready vdiff idac} from wrdata's pairs
proc sequencer::read_table {path} {
    if {![file readable $path]} {error "no waveform file $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 18} {error "$path: expected 18 columns in '$line'"}
        set row {}
        foreach {time value} $words {
            foreach word [list $time $value] {
                if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                    error "$path: unreadable number '$word'"
                }
            }
            if {[llength $row] == 0} {lappend row [expr {$time * 1e9}]}
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {error "$path holds no waveform"}
    return $rows
}

# Columns of a row at TIME_NS, interpolated
proc sequencer::sample {rows time_ns} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time_ns < [lindex $rows 0 0] || $time_ns > [lindex $rows $high 0]} {
        error "no waveform at $time_ns ns"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time_ns} {set low $middle} else {set high $middle}
    }
    set first [lindex $rows $low]
    set second [lindex $rows $high]
    set span [expr {[lindex $second 0] - [lindex $first 0]}]
    set share [expr {$span > 0 ? ($time_ns - [lindex $first 0]) / $span : 0.0}]
    set values {}
    foreach a [lrange $first 1 end] b [lrange $second 1 end] {
        lappend values [expr {$a + $share * ($b - $a)}]
    }
    return $values
}

# 1 above 0.9 of the supply, 0 below 0.1, else x
proc sequencer::level {value supply} {
    if {$value > 0.9 * $supply} {return 1}
    if {$value < 0.1 * $supply} {return 0}
    return x
}

# code from the three bit voltages, or x
proc sequencer::code_of {c2 c1 c0 supply} {
    set bits [list [level $c2 $supply] [level $c1 $supply] [level $c0 $supply]]
    if {"x" in $bits} {return x}
    return [expr {4 * [lindex $bits 0] + 2 * [lindex $bits 1] + [lindex $bits 2]}]
}

# CHECKS
# The exit entry is an edge before test mode and a time in ns after it.
proc sequencer::check {rows plan} {
    variable settle_share
    variable gain_tolerance
    variable exit_mv
    variable unit_ua
    set failures {}
    set checks 0

    # SEQUENCE
    foreach state [dict get $plan states] {
        lassign $state time want_code want_dac want_hold want_ready what
        lassign [sample $rows $time] supply c2 c1 c0 dac hold ready
        set got [list [code_of $c2 $c1 $c0 $supply] [level $dac $supply] [level $hold $supply] [level $ready $supply]]
        set want [list $want_code $want_dac $want_hold $want_ready]
        incr checks
        foreach got_value $got want_value $want {
            if {$want_value ne "-" && $got_value ne $want_value} {
                lappend failures "$what at $time ns: code, dac_on, hold, ready $got, expected $want"
                break
            }
        }
    }

    # OUTPUT AT READY
    # Each entry is an edge before the change, the edge of ready and a later edge.
    foreach entry [dict get $plan settles] {
        lassign $entry before_edge ready_edge later_edge what
        set before [lindex [sample $rows [sample_time $before_edge]] 7]
        set at_ready [lindex [sample $rows [sample_time $ready_edge]] 7]
        set later [lindex [sample $rows [sample_time $later_edge]] 7]
        set step [expr {abs($later - $before)}]
        set moved [expr {abs($later - $at_ready)}]
        incr checks
        if {$step == 0 || $moved > $settle_share * $step} {
            lappend failures [format "%s: moved %.4f mV after ready, of a %.3f mV step" \
                $what [expr {1000 * $moved}] [expr {1000 * $step}]]
        }
    }

    # DC GAIN FROM A KNOWN INPUT CURRENT
    lassign [dict get $plan photo] photo_on photo_off photo_ua
    set dark [lindex [sample $rows [sample_time [expr {$photo_on - 2}]]] 7]
    set lit [lindex [sample $rows [sample_time [expr {$photo_off - 2}]]] 7]
    set gain [expr {($lit - $dark) / ($photo_ua * 1e-6)}]
    incr checks
    if {$gain < 100} {
        lappend failures [format "DC gain %.1f Ohm from the input current, against at least 100" $gain]
    }

    # CODE STEPS
    foreach entry [dict get $plan steps] {
        lassign $entry first_edge second_edge what
        lassign [sample $rows [sample_time $first_edge]] supply c2 c1 c0 - - - v_before i_before
        set code_before [code_of $c2 $c1 $c0 $supply]
        lassign [sample $rows [sample_time $second_edge]] supply c2 c1 c0 - - - v_after i_after
        set code_after [code_of $c2 $c1 $c0 $supply]
        set delta_i [expr {$i_after - $i_before}]
        set delta_v [expr {$v_after - $v_before}]
        set expected [expr {$delta_i * $gain}]
        incr checks
        if {$code_before eq "x" || $code_after eq "x" || $code_after == $code_before} {
            lappend failures "$what: the code went from $code_before to $code_after"
            continue
        }
        set unit [expr {1e6 * $delta_i / ($code_after - $code_before)}]
        if {$unit < [lindex $unit_ua 0] || $unit > [lindex $unit_ua 1]} {
            lappend failures [format "%s: %.2f uA a code" $what $unit]
        } elseif {abs($delta_v - $expected) > $gain_tolerance * abs($expected)} {
            lappend failures [format "%s: output stepped %.3f mV, DAC current times DC gain gives %.3f mV" \
                $what [expr {1000 * $delta_v}] [expr {1000 * $expected}]]
        }
    }

    # NORMAL MODE
    lassign [dict get $plan exit] start_edge finish_ns
    set start [lindex [sample $rows [sample_time $start_edge]] 7]
    set finish [lindex [sample $rows $finish_ns] 7]
    set exit_error [expr {1000 * abs($finish - $start)}]
    incr checks
    if {$exit_error > $exit_mv} {
        lappend failures [format "output %.3f mV from dark 10 us after test_en falls" $exit_error]
    }
    return [dict create failures $failures checks $checks dc_gain_ohm $gain]
}

# RUN
proc sequencer::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc sequencer::run {folder card} {
    variable root
    foreach tool {ngspice verilator openvaf g++} {
        if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
    }
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set model $root/model/didtia.va
    foreach path [list $model $root/benches/sequencer.sp $root/tb/sequencer_cosim.v $root/rtl/sequencer.sv] {
        if {![file readable $path]} {fail "no file $path"}
    }
    file delete -force $folder/sequencer_cosim_obj_dir $folder/sequencer_cosim.so $folder/sequencer.txt
    file mkdir $folder

    # MODEL CARD
    if {$card eq ""} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)]} {fail "give a model card or run under signoff ($name is not set)"}
        }
        if {![file readable $root/scripts/model.tcl]} {fail "no fit script $root/scripts/model.tcl"}
        set card $folder/didtia_model.card
        file delete -force $card
        set fit_folder $folder/fit
        file mkdir $fit_folder
        if {[catch {exec env SIGNOFF_DIR=$fit_folder tclsh $root/scripts/model.tcl fit $card >& $folder/fit.log}]} {
            fail "the model fit failed, see $folder/fit.log"
        }
    }
    if {![file readable $card]} {fail "no model card $card"}

    # COMPILE
    set osdi $folder/didtia.osdi
    if {[catch {exec tclsh $root/scripts/model.tcl compile $osdi >& $folder/openvaf.log}]} {
        fail "openvaf failed, see $folder/openvaf.log"
    }
    if {[catch {exec sh -c "cd '$folder' && ngspice vlnggen -- --top-module sequencer_cosim \
            '$root/tb/sequencer_cosim.v' '$root/rtl/sequencer.sv'" >& $folder/vlnggen.log}]
            || ![file exists $folder/sequencer_cosim.so]} {
        fail "vlnggen failed, see $folder/vlnggen.log"
    }

    # DECK
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header [list ".include $::env(SIGNOFF_HEADER)"]
    } else {
        set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
        set header [list ".lib $models/cornerMOSlv.lib mos_tt" ".temp 27" ".param vdd=1.2"]
    }
    set lines [split [string trimright [files::read_text sequencer $root/benches/sequencer.sp]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && $path ne "commands.inc"} {
            set line ".include $root/benches/$path"
        }
        lappend body $line
    }
    write_text $folder/commands.inc [stimulus]
    write_text $folder/deck.sp [join [list [lindex $lines 0] {*}$header ".include $card" {*}$body .end] \n]
    set init [files::read_text sequencer $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    write_text $folder/.spiceinit "set num_threads=1\nset ng_nomodcheck\n$init\nosdi $osdi"

    # SIMULATE
    set status [catch {exec sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"}]
    set log [files::read_text sequencer $folder/run.log]
    if {$status} {fail "ngspice failed, see $folder/run.log"}
    set fault [files::ngspice_fault $log]
    if {$fault ne ""} {fail "'$fault' in $folder/run.log"}
    if {[catch {read_table $folder/sequencer.txt} rows]} {fail $rows}
    if {[catch {check $rows [plan]} result]} {fail $result}
    return $result
}

if {[info script] eq $::argv0} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$sequencer::root/build/sequencer"}]
    set card [lindex $argv 0]
    if {$card ne ""} {set card [file normalize $card]}
    set result [sequencer::run [file normalize $folder] $card]
    foreach failure [dict get $result failures] {
        puts stderr "FAIL $failure"
    }
    puts "failures = [llength [dict get $result failures]]"
    puts "checks = [dict get $result checks]"
    puts [format "dc_gain_ohm = %.1f" [dict get $result dc_gain_ohm]]
}
