source [file join $root scripts prbs.tcl]

test "PRBS7 has period 127 with 64 ones" {
    set bits [prbs::bits 254]
    expr {[lrange $bits 0 126] eq [lrange $bits 127 end] && [tcl::mathop::+ {*}[lrange $bits 0 126]] == 64}
}

test "PRBS7 holds a run of seven ones and six zeros, and none longer" {
    set text [join [prbs::bits 127] ""]
    set twice $text$text
    expr {[string first 1111111 $twice] >= 0 && [string first 11111111 $twice] < 0
          && [string first 000000 $twice] >= 0 && [string first 0000000 $twice] < 0}
}

test "committed stimulus equals its generator's output" {
    set made [file join $root build prbs7_check.inc]
    file mkdir [file dirname $made]
    exec tclsh [file join $root scripts prbs.tcl] $made
    set channel [open $made]
    set new [read $channel]
    close $channel
    set channel [open [file join $root benches prbs7.inc]]
    set old [read $channel]
    close $channel
    string equal $new $old
}

test "PRBS15 has period 32767 with 16384 ones, and runs of fifteen ones and fourteen zeros" {
    set bits [prbs::bits 65534 15]
    set text [join [lrange $bits 0 32766] ""]
    set twice $text$text
    expr {[lrange $bits 0 32766] eq [lrange $bits 32767 end] && [tcl::mathop::+ {*}[lrange $bits 0 32766]] == 16384
          && [string first [string repeat 1 15] $twice] >= 0 && [string first [string repeat 1 16] $twice] < 0
          && [string first [string repeat 0 14] $twice] >= 0 && [string first [string repeat 0 15] $twice] < 0}
}

test "long stimulus keeps its 50 ps edges" {
    set made [file join $root build prbs15_check.inc]
    exec tclsh [file join $root scripts prbs.tcl] $made 15 1
    set channel [open $made]
    set text [read $channel]
    close $channel
    # the first two numbers are the source's node 0 and AC 1
    set numbers [regexp -all -inline {[-+]?\d+\.?\d*(?:e[-+]?\d+)?} [join [lrange [split $text \n] 3 end] " "]]
    set previous -1
    set ok 1
    foreach {time value} [lrange $numbers 2 end] {
        if {$time <= $previous} {set ok 0; break}
        set previous $time
    }
    expr {$ok && abs($previous - 13.1078e-6) < 1e-9}
}

test "unknown PRBS order fails" {
    expr {[catch {prbs::bits 10 9}] == 1}
}
