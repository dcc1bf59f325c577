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

# name, case, extra arguments, exit code, worst distance in um (empty: none printed)
foreach {name case extra code worst} {
    "of a strip 17 um from its tie, n-well tap ignored"         known     {}  0 17.0
    "fails the far end of a strip that touches its grown tie"   far_end   {}  1 49.0
    "measures a diagonal as a straight line"                    diagonal  {}  0 18.38
    "finds the middle between two ties"                         middle    {}  1 21.5
    "passes the middle under a wider limit"                     middle    22  0 21.5
    "takes the worst strip on the left"                         two_left  {}  1 22.0
    "takes the worst strip on the right"                        two_right {}  1 22.0
    "fails where the only p+ active is in an n-well"            well_tie  {}  2 {}
    "fails a layout with no N+ active"                          no_nmos   {}  2 {}
} {
    test "tie reach $name" [list apply {{case extra code worst} {
        lassign [tie_reach_case $case {*}$extra] got_code got_worst
        if {$worst eq ""} {return [expr {$got_code == $code && $got_worst eq ""}]}
        expr {$got_code == $code && [near $got_worst $worst]}
    }} $case $extra $code $worst]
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
