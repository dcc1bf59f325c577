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
