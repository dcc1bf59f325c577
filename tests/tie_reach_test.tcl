# Substrate tie reach (layout/tie_reach.py) on layouts written from tests/cases/tie_reach_*.txt.
# The layouts go to a temporary folder; PYTHON_EXE must name a Python with the klayout module.

set tie_reach_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tie_reach_test.[pid]]
file mkdir $tie_reach_dir

# Runs the check on a layout and returns {exit_code worst_um}, worst_um empty where none printed.
proc tie_reach_run {layout args} {
    global root env
    set status [catch {exec $env(PYTHON_EXE) [file join $root layout tie_reach.py] $layout {*}$args} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {set code -1}
    }
    set worst ""
    regexp {^tie reach: worst ([0-9.]+) um} $output -> worst
    return [list $code $worst]
}

proc tie_reach_case {name args} {
    global root env tie_reach_dir
    set gds [file join $tie_reach_dir $name.gds]
    exec $env(PYTHON_EXE) [file join $root tests layout_case.py] \
        [file join $root tests cases tie_reach_$name.txt] $gds
    return [tie_reach_run $gds {*}$args]
}

proc near {value expected} {
    expr {$value ne "" && abs($value - $expected) <= 0.05}
}

test "tie reach of a strip 17 um from its tie, n-well tap ignored" {
    lassign [tie_reach_case known] code worst
    expr {$code == 0 && [near $worst 17.0]}
}

test "tie reach fails the far end of a strip that touches its grown tie" {
    lassign [tie_reach_case far_end] code worst
    expr {$code == 1 && [near $worst 49.0]}
}

test "tie reach measures a diagonal as a straight line" {
    lassign [tie_reach_case diagonal] code worst
    expr {$code == 0 && [near $worst 18.38]}
}

test "tie reach finds the middle between two ties" {
    lassign [tie_reach_case middle] code worst
    expr {$code == 1 && [near $worst 21.5]}
}

test "tie reach passes the middle under a wider limit" {
    lassign [tie_reach_case middle 22] code worst
    expr {$code == 0 && [near $worst 21.5]}
}

test "tie reach takes the worst strip on the left" {
    lassign [tie_reach_case two_left] code worst
    expr {$code == 1 && [near $worst 22.0]}
}

test "tie reach takes the worst strip on the right" {
    lassign [tie_reach_case two_right] code worst
    expr {$code == 1 && [near $worst 22.0]}
}

test "tie reach fails where the only p+ active is in an n-well" {
    lassign [tie_reach_case well_tie] code worst
    expr {$code == 2 && $worst eq ""}
}

test "tie reach fails a layout with no N+ active" {
    lassign [tie_reach_case no_nmos] code worst
    expr {$code == 2 && $worst eq ""}
}

test "tie reach fails a garbled layout" {
    lassign [tie_reach_run [file join $root tests cases tie_reach_garbled.txt]] code worst
    expr {$code == 2 && $worst eq ""}
}

test "tie reach fails a missing layout" {
    lassign [tie_reach_run [file join $tie_reach_dir no_such.gds]] code worst
    expr {$code == 2 && $worst eq ""}
}

file delete -force $tie_reach_dir
