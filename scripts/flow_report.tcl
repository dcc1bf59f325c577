# Reads the sequencer flow's final checks (flow/timing.tcl) from one reports folder: routing
# violations, antenna nets, unrouted nets and the worst setup and hold slack over both corners.
# Every procedure raises an error on a missing or unreadable report.
namespace eval flow_report {
    variable corners {slow fast}
}

proc flow_report::read_text {path} {
    if {![file readable $path]} {error "no report $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Violations in a detailed router's DRC report, which is empty when there are none
proc flow_report::drc_count {path} {
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "unreadable line in $path: '$line'"
        }
    }
    return $count
}

# {antenna unrouted} from the counts at the head of final_checks.rpt
proc flow_report::net_counts {text} {
    foreach {name key} {antenna "antenna nets" unrouted "unrouted nets"} {
        set found [regexp -all -inline -line "^$key: (\\S*)\$" $text]
        if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
            error "no single count of $key"
        }
        set $name [lindex $found 1]
    }
    return [list $antenna $unrouted]
}

# Worst slack of each section of final_checks.rpt, as a dict "corner check" -> slack
proc flow_report::section_slacks {text} {
    variable corners
    set slacks {}
    set parts [regexp -all -inline -indices -line {^corner: (\S+) (\S+)$} $text]
    set starts {}
    foreach {whole corner check} $parts {lappend starts [lindex $whole 0]}
    lappend starts [string length $text]
    set index 0
    foreach {whole corner_range check_range} $parts {
        set corner [string range $text {*}$corner_range]
        set check [string range $text {*}$check_range]
        set body [string range $text [lindex $whole 1]+1 [lindex $starts [incr index]]-1]
        if {$corner ni $corners || $check ni {setup hold}} {error "unknown section '$corner $check'"}
        if {[dict exists $slacks "$corner $check"]} {error "section '$corner $check' appears twice"}
        set values {}
        foreach line [regexp -all -inline -line {^.*slack \(.*$} $body] {
            if {![regexp {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> value]} {
                error "unreadable slack line '$line' in section '$corner $check'"
            }
            lappend values $value
        }
        if {[llength $values] == 0} {error "no slack in section '$corner $check'"}
        foreach {- path_corner} [regexp -all -inline -line {^Corner: (\S+)$} $body] {
            if {$path_corner ne $corner} {error "a path of corner $path_corner in section '$corner $check'"}
        }
        set worst {}
        foreach value $values {
            if {![string is double -strict $value]} {error "unreadable slack '$value' in section '$corner $check'"}
            if {$worst eq "" || $value < $worst} {set worst $value}
        }
        dict set slacks "$corner $check" $worst
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks "$corner $check"]} {error "no section '$corner $check'"}
        }
    }
    return $slacks
}

# Worst of one check over the corners
proc flow_report::worst {slacks check} {
    variable corners
    set worst {}
    foreach corner $corners {
        set value [dict get $slacks "$corner $check"]
        if {$worst eq "" || $value < $worst} {set worst $value}
    }
    return $worst
}

proc flow_report::summary {folder} {
    set text [read_text $folder/final_checks.rpt]
    lassign [net_counts $text] antenna unrouted
    set drc [drc_count $folder/final_drc.rpt]
    set slacks [section_slacks $text]
    return [dict create \
        violations [expr {$drc + $antenna + $unrouted}] \
        setup_slack_ns [worst $slacks setup] \
        hold_slack_ns [worst $slacks hold]]
}
