source [file join [file dirname [file normalize [info script]]] .. scripts eye.tcl]

# NRZ of +-amplitude with straight edges, delayed, sampled every 5 ps
proc nrz {bits amplitude delay_ps {offset 0} {weak {}}} {
    set unit $prbs::unit_ps
    set edge $prbs::edge_ps
    set times {}
    set values {}
    set end [expr {$prbs::lead_ps + ([llength $bits] + 1) * $unit}]
    for {set time 0.0} {$time <= $end} {set time [expr {$time + 5.0}]} {
        set position [expr {($time - $prbs::lead_ps - $delay_ps) / $unit}]
        set index [expr {int(floor($position))}]
        set level 0.0
        if {$index >= 0 && $index < [llength $bits]} {
            set level [expr {[lindex $bits $index] ? $amplitude : -$amplitude}]
            if {[dict exists $weak $index]} {set level [dict get $weak $index]}
            set into [expr {($position - $index) * $unit}]
            set previous [expr {$index > 0 ? ([lindex $bits $index-1] ? $amplitude : -$amplitude) : 0.0}]
            if {$index > 0 && [dict exists $weak [expr {$index - 1}]]} {set previous [dict get $weak [expr {$index - 1}]]}
            if {$into < $edge} {set level [expr {$previous + ($level - $previous) * $into / $edge}]}
        }
        lappend times [expr {$time * 1e-12}]
        lappend values [expr {$level + $offset}]
    }
    return [list $times $values]
}

proc measure {wave bits reference} {
    lassign $wave times values
    return [eye::measure $times $values $bits $reference]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set bits [prbs::pattern]

test "known eye: 10 mV NRZ against a 20 mV reference" {
    set result [measure [nrz $bits 0.010 130] $bits 0.020]
    expr {[near [dict get $result eye_ratio] 1.0 0.01] && [near [dict get $result eye_opening_mv] 20 0.2]
          && [dict get $result bit_errors] == 0 && [dict get $result bits_checked] > 240}
}

test "half the amplitude gives half the ratio" {
    set result [measure [nrz $bits 0.005 130] $bits 0.020]
    near [dict get $result eye_ratio] 0.5 0.01
}

test "inverted output gives a closed eye and bit errors" {
    set result [measure [nrz $bits -0.010 130] $bits 0.020]
    expr {[near [dict get $result eye_opening_mv] -20 0.2] && [dict get $result bit_errors] >= 60}
}

test "sampling delay follows the waveform's delay" {
    set early [measure [nrz $bits 0.010 130] $bits 0.020]
    set late [measure [nrz $bits 0.010 530] $bits 0.020]
    set early_delay [dict get $early eye_delay_ps]
    set late_delay [dict get $late eye_delay_ps]
    expr {$early_delay >= 180 && $early_delay <= 530 && $late_delay >= 580 && $late_delay <= 930}
}

# a weak one early and late in the pattern, then a weak zero
set ones [lsearch -all $bits 1]
set zeros [lsearch -all $bits 0]
set early_one [lindex $ones 10]
set late_one [lindex $ones end-3]
test "weak one early in the pattern sets the opening" {
    set result [measure [nrz $bits 0.010 130 0 [dict create $early_one 0.004]] $bits 0.020]
    near [dict get $result eye_opening_mv] 14 0.2
}
test "weak one late in the pattern sets the opening" {
    set result [measure [nrz $bits 0.010 130 0 [dict create $late_one 0.004]] $bits 0.020]
    near [dict get $result eye_opening_mv] 14 0.2
}
test "weak zero sets the opening" {
    set result [measure [nrz $bits 0.010 130 0 [dict create [lindex $zeros 20] -0.002]] $bits 0.020]
    near [dict get $result eye_opening_mv] 12 0.2
}

test "offset beyond the amplitude keeps the opening and fails the zeros" {
    set result [measure [nrz $bits 0.010 130 0.012] $bits 0.020]
    set zeros_checked [llength [lsearch -all [lrange $bits $eye::skip_bits end] 0]]
    expr {[near [dict get $result eye_opening_mv] 20 0.2] && [dict get $result bit_errors] == $zeros_checked}
}

# command line: missing and garbled inputs must fail
set script [file join $root scripts eye.tcl]
proc fails {folder} {
    global script
    return [catch {exec tclsh $script $folder 2>@1}]
}
test "missing run folder fails" {fails [file join $root tests cases no_such_run]}
test "garbled waveform fails" {fails [file join $root tests cases eye_garbled]}
test "log without the reference fails" {fails [file join $root tests cases eye_no_reference]}
test "log with two references fails" {fails [file join $root tests cases eye_two_references]}

test "waveform on an uneven time grid gives the same eye" {
    lassign [nrz $bits 0.010 130] times values
    set uneven_times {}
    set uneven_values {}
    set index 0
    foreach time $times value $values {
        if {[incr index] % 3 == 1} continue
        lappend uneven_times $time
        lappend uneven_values $value
    }
    set even [eye::measure $times $values $bits 0.020]
    set uneven [eye::measure $uneven_times $uneven_values $bits 0.020]
    expr {[eye::uniform_step $uneven_times] eq "" && [llength [eye::uniform_step $times]] == 2
          && [near [dict get $uneven eye_opening_mv] [dict get $even eye_opening_mv] 0.01]}
}

test "order without a pattern count fails" {
    expr {[catch {exec tclsh $script [file join $root tests cases eye_garbled] 15 2>@1}] == 1}
}
