# Noise ranking (scripts/noise_rank.tcl) on hand-made totals: devices of 3 and 4 (x 1e-7 A)
# under a total of 5, with generators that must be left out, against an average of 10 pA/rtHz.
source [file join $root scripts noise_rank.tcl]

proc rank_case {name} {
    global root
    set folder [file join $root tests cases $name]
    return [noise_rank::rank [file join $folder noise_totals.txt] [file join $folder run.log]]
}

proc ranked_as_expected {ranked} {
    lassign [lindex $ranked 0] first_name first_density first_share
    lassign [lindex $ranked 1] second_name second_density second_share
    expr {[llength $ranked] == 2
          && $first_name eq "xdut.xpost.xm1" && abs($first_density - 8.0) < 1e-6 && abs($first_share - 64.0) < 1e-6
          && $second_name eq "xdut.xcore.xsig.xrs" && abs($second_density - 6.0) < 1e-6 && abs($second_share - 36.0) < 1e-6}
}

test "noise ranking of known devices" {ranked_as_expected [rank_case noise_rank]}
test "noise ranking does not follow the file's order" {ranked_as_expected [rank_case noise_rank_reversed]}

proc rank_fails {folder} {
    global root
    return [catch {exec tclsh [file join $root scripts noise_rank.tcl] [file join $root tests cases $folder] 2>@1}]
}
test "noise ranking fails on a missing run" {rank_fails no_such_run}
test "noise ranking fails on a garbled value" {rank_fails noise_rank_garbled}
test "noise ranking fails where the devices do not add up to the total" {rank_fails noise_rank_short}
