# Reset test summary (scripts/reset.tcl) on hand-made logs.
source [file join $root scripts reset.tcl]

proc reset_case {name} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return [reset::parse $text]
}

proc reset_fails {name} {
    expr {[catch {reset_case $name}] == 1}
}

test "reset summary of a clean log" {
    set result [reset_case reset_clean.log]
    expr {[dict get $result unknown_bits] == 0 && [dict get $result bits_checked] == 6}
}

test "reset summary counts unknown bits" {
    set result [reset_case reset_unknown.log]
    expr {[dict get $result unknown_bits] == 2 && [dict get $result bits_checked] == 6}
}

test "reset summary fails on a garbled count" {reset_fails reset_garbled.log}
test "reset summary fails on a log without its summary" {reset_fails reset_cut.log}
test "reset summary fails on two summaries" {reset_fails reset_twice.log}
test "reset summary fails on a missing log" {reset_fails no_such.log}

test "reset test fails without the kit's models" {
    global root
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /nokit
    set status [catch {exec tclsh [file join $root scripts reset.tcl] [file join $root build reset_nokit] 2>@1}]
    unset ::env(PDK_ROOT)
    array set ::env $saved
    expr {$status == 1}
}
