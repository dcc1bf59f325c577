# Usage: tclsh scripts/eye.tcl ?FOLDER? ?ORDER PATTERNS?
# Reads eye_wave.txt and run.log of one eye run (FOLDER, else $SIGNOFF_DIR) and prints the eye figures.
# ORDER and PATTERNS name the stimulus (default PRBS7, two patterns).
source [file join [file dirname [file normalize [info script]]] prbs.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval eye {
    variable phases 40       ;# sampling phases tried in each unit interval
    variable latency_bits 4  ;# longest delay searched through the front end
    variable skip_bits 7     ;# first bits follow the constant lead-in, not a real bit history
}

proc eye::fail {message} {
    files::fail eye $message
}

proc eye::read_wave {path} {
    set times {}
    set values {}
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [files::read_lines eye $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 || ![regexp $number [lindex $words 0]] || ![regexp $number [lindex $words 1]]} {
            fail "$path: unreadable line '$line'"
        }
        if {[llength $times] && [lindex $words 0] <= [lindex $times end]} {
            fail "$path: time does not increase at '$line'"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    if {[llength $times] < 100} {fail "$path holds [llength $times] points"}
    return [list $times $values]
}

# the one 'eye_reference = value' line of the run's log
proc eye::read_reference {path} {
    set found [regexp -all -inline -line {^\s*eye_reference\s*=\s*(\S+)\s*$} [files::read_text eye $path]]
    if {[llength $found] != 2} {fail "$path needs exactly one line 'eye_reference = value'"}
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {fail "$path: eye_reference is '$value'"}
    return $value
}

# linear interpolation on a uniform or non-uniform time axis
proc eye::sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {return {}}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v0}
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# A linearized waveform has a uniform time step, which lets a long run be sampled by index.
# Returns {start step}, or {} where the steps differ.
proc eye::uniform_step {times} {
    set count [llength $times]
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    set index 0
    foreach time $times {
        if {abs($time - $start - $index * $step) > 1e-3 * $step} {return {}}
        incr index
    }
    return [list $start $step]
}

proc eye::sample_uniform {start step values time} {
    set position [expr {($time - $start) / $step}]
    set low [expr {int(floor($position))}]
    if {$low < 0 || $low >= [llength $values] - 1} {
        return [expr {$low == [llength $values] - 1 && $position == $low ? [lindex $values $low] : ""}]
    }
    set v0 [lindex $values $low]
    return [expr {$v0 + ([lindex $values $low+1] - $v0) * ($position - $low)}]
}

# Opening, errors and delay at the best sampling delay.
# Bits are labelled from the stimulus, and a sample above zero is read as a one.
proc eye::measure {times values bits reference} {
    variable phases
    variable latency_bits
    variable skip_bits
    set unit [expr {$prbs::unit_ps * 1e-12}]
    set start [expr {$prbs::lead_ps * 1e-12}]
    set best {}
    set grid [uniform_step $times]
    for {set step 0} {$step < $latency_bits * $phases} {incr step} {
        set delay [expr {$step * $unit / $phases}]
        set low_one Inf
        set high_zero -Inf
        set errors 0
        set checked 0
        set index 0
        foreach bit $bits {
            if {$index >= $skip_bits} {
                set time [expr {$start + $index * $unit + $delay}]
                if {[llength $grid]} {
                    set value [sample_uniform {*}$grid $values $time]
                } else {
                    set value [sample $times $values $time]
                }
                if {$value ne ""} {
                    incr checked
                    if {$bit} {
                        if {$value < $low_one} {set low_one $value}
                        if {$value <= 0} {incr errors}
                    } else {
                        if {$value > $high_zero} {set high_zero $value}
                        if {$value > 0} {incr errors}
                    }
                }
            }
            incr index
        }
        if {$checked < [llength $bits] / 2 || $low_one == Inf || $high_zero == -Inf} continue
        set opening [expr {$low_one - $high_zero}]
        if {$best eq "" || $opening > [lindex $best 0]} {
            set best [list $opening $errors $delay $checked]
        }
    }
    if {$best eq ""} {fail "the waveform does not cover the pattern"}
    lassign $best opening errors delay checked
    return [dict create eye_opening_mv [expr {1000 * $opening}] eye_ratio [expr {$opening / $reference}] \
        bit_errors $errors eye_delay_ps [expr {$delay * 1e12}] bits_checked $checked]
}

if {[info script] eq $::argv0} {
    lassign $argv folder order patterns
    if {$order ne ""} {
        if {$patterns eq "" || ![string is integer -strict $patterns] || $patterns < 1} {eye::fail "give ORDER and PATTERNS together"}
        if {[catch {prbs::bits 1 $order}]} {eye::fail "no PRBS of order $order"}
        set prbs::order $order
        set prbs::patterns $patterns
    }
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {eye::fail "give a run folder or set SIGNOFF_DIR"}
        set folder $env(SIGNOFF_DIR)
    }
    lassign [eye::read_wave [file join $folder eye_wave.txt]] times values
    set reference [eye::read_reference [file join $folder run.log]]
    dict for {name value} [eye::measure $times $values [prbs::pattern] $reference] {
        puts [format "%s = %.6g" $name $value]
    }
}
