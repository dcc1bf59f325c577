# Loop-gain measurement (benches/loop_gain.inc) on a two-pole loop whose margin is known in closed form:
# T = a0 rload / (rload + 1k) / ((1 + jf/1 kHz)(1 + jf/1 MHz)).
proc loop_run {name changes {drop ""}} {
    global root
    set folder [file join $root build tests loop_$name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root tests cases loop_known.sp]]
    set deck [read $channel]
    close $channel
    regsub -all {\.\./\.\./benches} $deck [file join $root benches] deck
    if {$drop ne ""} {regsub -all -line "^$drop .*$" $deck "" deck}
    regsub {\.end\s*$} $deck "[join [lmap change $changes {string cat ".param " $change}] \n]\n.end" deck
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} log
    set found [regexp -all -inline -line {^pm_deg = (\S+)$} $log]
    if {[llength $found] != 2 || [regexp -line {^Error|^ERROR} $log]} {return ""}
    return [lindex $found 1]
}

test "phase margin of a known loop" {
    set margin [loop_run known {}]
    expr {$margin ne "" && abs($margin - 51.92) < 0.3}
}
test "twice the gain gives the lower known margin" {
    set margin [loop_run double {a0=2000}]
    expr {$margin ne "" && abs($margin - 38.73) < 0.3}
}
test "a loaded break point is corrected by the current injection" {
    set margin [loop_run loaded {rload=2k}]
    expr {$margin ne "" && abs($margin - 60.10) < 0.3}
}
test "positive feedback gives a negative margin" {
    set margin [loop_run positive {sign=1}]
    expr {$margin ne "" && $margin < 0}
}
test "a deck without the current injection gives no margin" {
    expr {[loop_run no_current {} Iinj] eq ""}
}
