# Usage: tclsh scripts/noise_rank.tcl ?FOLDER?
# Ranks the devices of one noise run (noise_totals.txt and run.log in FOLDER, else $SIGNOFF_DIR)
# by their input-referred noise, averaged over the band as the row is.
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval noise_rank {
    variable shown 6
}

proc noise_rank::fail {message} {
    files::fail noise_rank $message
}

proc noise_rank::read_lines {path} {
    return [files::read_lines noise_rank $path]
}

# {name value} of every 'inoise_total... = value' line
proc noise_rank::totals {path} {
    set found {}
    foreach line [read_lines $path] {
        if {![regexp {^inoise_total(_(.*?))?\s*=\s*(\S+)\s*$} $line -> - name value]} continue
        if {![string is double -strict $value] || $value < 0} {fail "$path: unreadable value in '$line'"}
        dict lappend found [string trim $name] $value
    }
    if {![dict exists $found ""] || [llength [dict get $found ""]] != 1} {fail "$path needs exactly one inoise_total"}
    return $found
}

# Devices only: an entry whose name extends another's by _GENERATOR is one of its generators.
proc noise_rank::devices {found} {
    set names [lsearch -all -inline -not -exact [dict keys $found] ""]
    set devices {}
    foreach name $names {
        set generator 0
        foreach other $names {
            if {$other ne $name && [string first "${other}_" $name] == 0} {
                set generator 1
                break
            }
        }
        if {$generator} continue
        if {[llength [dict get $found $name]] != 1} {fail "device $name is given twice"}
        lappend devices $name [dict get $found $name]
    }
    return $devices
}

proc noise_rank::label {name} {
    regsub {^n\.} $name {} name
    regsub {\.n[^.]*$} $name {} name
    return $name
}

# Ranked {label pA/rtHz share} from the totals and the row's own average in run.log.
proc noise_rank::rank {totals_path log_path} {
    set found [totals $totals_path]
    set average {}
    foreach line [read_lines $log_path] {
        if {[regexp {^in_avg_pa\s*=\s*(\S+)\s*$} $line -> value]} {lappend average $value}
    }
    if {[llength $average] != 1 || ![string is double -strict [lindex $average 0]]} {
        fail "$log_path needs exactly one line 'in_avg_pa = value'"
    }
    set total [lindex [dict get $found ""] 0]
    if {$total <= 0} {fail "$totals_path: inoise_total is zero"}
    set scale [expr {[lindex $average 0] / $total}]
    set devices [devices $found]
    set power 0.0
    foreach {name value} $devices {set power [expr {$power + $value * $value}]}
    if {abs($power / ($total * $total) - 1.0) > 0.02} {
        fail "$totals_path: the devices' noise adds up to [format %.3g [expr {sqrt($power) / $total}]] of the total"
    }
    set ranked {}
    foreach {name value} [lsort -stride 2 -index 1 -real -decreasing $devices] {
        lappend ranked [list [label $name] [expr {$value * $scale}] [expr {100.0 * $value * $value / ($total * $total)}]]
    }
    return $ranked
}

if {[info script] eq $::argv0} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {noise_rank::fail "give a run folder or set SIGNOFF_DIR"}
        set folder $env(SIGNOFF_DIR)
    }
    set ranked [noise_rank::rank [file join $folder noise_totals.txt] [file join $folder run.log]]
    set place 0
    foreach entry [lrange $ranked 0 [expr {$noise_rank::shown - 1}]] {
        lassign $entry name density share
        puts [format "largest contributor %d: %s, %.2f pA/rtHz, %.1f%% of the noise power" [incr place] $name $density $share]
    }
}
