# Model fit (scripts/model.tcl) on tables made from its own equations with known parameters.
source [file join $root scripts model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc sweep {from to per_decade} {
    set points {}
    set count [expr {int(round(log10($to / $from) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$from * pow(10, double($index) / $per_decade)}]
    }
    return $points
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# CORE
# rs 400 Ohm, x 6, rin 18 Ohm, cin 100 fF, fc 10 MHz, faux 1 GHz, rd 250 Ohm, cd 200 fF
proc core_tables {{fc 10e6} {faux 1e9}} {
    set rs 400.0
    set x 6.0
    set rin 18.0
    set gm1 [expr {$x / $rs}]
    set boost [expr {(1 / $rin - 1 / $rs) / $gm1 - 1}]
    set input {}
    set drain {}
    foreach f [sweep 1e4 20e9 20] {
        set s [model::jw $f]
        set ratio [model::cscale $s [expr {1 / (2 * acos(-1) * $fc)}]]
        set high_pass [model::cdiv $ratio [model::cadd {1 0} $ratio]]
        set aux [model::cdiv [model::cscale $high_pass $boost] [model::cadd {1 0} [model::cscale $s [expr {1 / (2 * acos(-1) * $faux)}]]]]
        set m1 [model::cscale [model::cadd {1 0} $aux] $gm1]
        set y [model::cadd [model::cadd [list [expr {1 / $rs}] 0] $m1] [model::cscale $s 100e-15]]
        set zd [model::cdiv {250 0} [model::cadd {1 0} [model::cscale $s [expr {250 * 200e-15}]]]]
        set z [model::cdiv {1 0} $y]
        lappend input [list $f $z [model::cmul [model::cmul $m1 $z] $zd]]
        lappend drain [list $f $zd]
    }
    return [list $input $drain]
}

test "core fit returns its known parameters" {
    set fitted [model::fit_core {*}[core_tables]]
    expr {[near [dict get $fitted x] 6 0.001] && [near [dict get $fitted rs] 400 0.001]
          && [near [dict get $fitted rin] 18 0.001] && [near [dict get $fitted cin] 100e-15 0.005]
          && [near [dict get $fitted faux] 1e9 0.005] && [near [dict get $fitted fc] 10e6 0.01]
          && [near [dict get $fitted rd] 250 0.001] && [near [dict get $fitted cd] 200e-15 0.001]}
}

test "core fit follows a doubled auxiliary pole and coupling corner" {
    set fitted [model::fit_core {*}[core_tables 20e6 2e9]]
    expr {[near [dict get $fitted faux] 2e9 0.005] && [near [dict get $fitted fc] 20e6 0.01]}
}

test "core fit fails on tables of unequal frequencies" {
    lassign [core_tables] input drain
    fails {model::fit_core $input [lrange $drain 1 end]}
}

test "core fit fails where the table starts above the couplings" {
    lassign [core_tables] input drain
    fails {model::fit_core [lrange $input 40 end] [lrange $drain 40 end]}
}

# POST-AMPLIFIER
# apost 3.3, rout 270 Ohm, cout 170 fF, gx 3 mS, fx 3 GHz, steering -0.6 V/V, input 115 fF
proc post_tables {{sign -1} {steer -0.6}} {
    set gain {}
    set output {}
    set steering {}
    foreach f [sweep 1e6 20e9 20] {
        set s [model::jw $f]
        set ratio [model::cscale $s [expr {1 / (2 * acos(-1) * 3e9)}]]
        set pair [model::cdiv $ratio [model::cadd {1 0} $ratio]]
        set y [model::csub [model::cadd [list [expr {1 / 270.0}] 0] [model::cscale $s 170e-15]] [model::cscale $pair 3e-3]]
        set z [model::cdiv {1 0} $y]
        set a [model::cscale $z [expr {$sign * 3.3 / 270.0}]]
        lappend gain [list $f $a {1 0} [model::cscale [model::cmul $s {115e-15 0}] -0.5] {0.5 0}]
        lappend output [list $f $z]
        lappend steering [list $f [list $steer 0] {1 0}]
    }
    return [list $gain $output $steering]
}

test "post-amplifier fit returns its known parameters" {
    set fitted [model::fit_post {*}[post_tables]]
    expr {[near [dict get $fitted apost] 3.3 0.001] && [near [dict get $fitted rout] 270 0.001]
          && [near [dict get $fitted cout] 170e-15 0.005] && [near [dict get $fitted gx] 3e-3 0.005]
          && [near [dict get $fitted fx] 3e9 0.005] && [near [dict get $fitted steer] 0.6 0.001]
          && [near [dict get $fitted post_input_cap] 115e-15 0.001]}
}

test "post-amplifier fit fails on a gain that does not invert" {
    fails {model::fit_post {*}[post_tables 1]}
}

test "post-amplifier fit fails on a steering gain of the wrong sign" {
    fails {model::fit_post {*}[post_tables -1 0.6]}
}

# OFFSET LOOP
# DC gain 1500, unity gain at 300 kHz, one more pole at 2 MHz, 5 fF at the sense input
proc loop_table {} {
    set rows {}
    foreach f [sweep 1e-3 20e9 10] {
        set s [model::jw $f]
        set integrator [model::cdiv {1500 0} [model::cadd {1 0} [model::cscale $s [expr {1500 / (2 * acos(-1) * 300e3)}]]]]
        set h [model::cdiv $integrator [model::cadd {1 0} [model::cscale $s [expr {1 / (2 * acos(-1) * 2e6)}]]]]
        lappend rows [list $f $h {1 0} [model::cscale [model::cmul $s {5e-15 0}] -0.5] {0.5 0}]
    }
    return $rows
}

test "loop fit returns its known gain, unity gain and pole" {
    set fitted [model::fit_loop [loop_table]]
    expr {[near [dict get $fitted aota] 1500 0.001] && [near [dict get $fitted fota] 300e3 0.03]
          && [near [dict get $fitted fsense] 2e6 0.1] && [near [dict get $fitted sense_cap] 5e-15 0.001]}
}

test "loop fit fails on an inverting loop" {
    set rows [lmap row [loop_table] {lreplace $row 1 1 [model::cscale [lindex $row 1] -1]}]
    fails {model::fit_loop $rows}
}

# TEST DAC
# 200 ns settling from an edge at 100 ns, with a spike past the level at the edge
proc settle_table {tau} {
    set rows {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 1e-9}]
        set on [expr {$time >= 100e-9 ? 1.2 : 0.0}]
        set current [expr {$time >= 100e-9 ? 50e-6 * (1 - exp(-($time - 100e-9) / $tau)) : 0.0}]
        if {$step == 101} {set current 80e-6}
        lappend rows [list $time $current $on]
    }
    return $rows
}

proc dac_output {} {
    lmap f [sweep 1e8 1e10 10] {list $f [model::cscale [model::cmul [model::jw $f] {50e-15 0}] -1] {1 0}}
}

test "DAC fit returns the current per code and the settling time" {
    set fitted [model::fit_dac 8.45e-6 50.72e-6 8.45e-6 50.72e-6 [settle_table 200e-9] [dac_output]]
    expr {[near [dict get $fitted iunit] 8.454e-6 0.001] && [near [dict get $fitted tdac] 200e-9 0.02]
          && [near [dict get $fitted dac_cap] 50e-15 0.001]}
}

test "DAC fit follows a doubled settling time" {
    set fitted [model::fit_dac 8.45e-6 50.72e-6 8.45e-6 50.72e-6 [settle_table 400e-9] [dac_output]]
    near [dict get $fitted tdac] 400e-9 0.02
}

test "DAC fit fails where codes 1 and 6 are swapped" {
    fails {model::fit_dac 50.72e-6 8.45e-6 50.72e-6 8.45e-6 [settle_table 200e-9] [dac_output]}
}

test "DAC fit fails where the current has not settled" {
    fails {model::fit_dac 8.45e-6 50.72e-6 8.45e-6 50.72e-6 [settle_table 2e-6] [dac_output]}
}

# NOISE AND COMPARISON
proc flat {value} {
    lmap f [sweep 10e6 2.5e9 20] {list $f $value}
}

test "noise adds the core and the referred post-amplifier in power" {
    set transimpedance [lmap f [sweep 10e6 2.5e9 20] {list $f {250 0}}]
    expr {[near [model::fit_noise [flat 10e-12] [flat 0] $transimpedance] 10e-12 0.001]
          && [near [model::fit_noise [flat 10e-12] [flat 2.5e-9] $transimpedance] 14.142e-12 0.001]}
}

test "noise fails on a table short of the band" {
    fails {model::fit_noise [lrange [flat 10e-12] 0 end-3] [flat 0] [lmap f [sweep 10e6 2.5e9 20] {list $f {250 0}}]}
}

test "bandwidth error has the sign of the model's departure" {
    expr {[near [model::error_pct 2.6 2.5] 4 1e-9] && [near [model::error_pct 2.5 2.6] -3.84615 1e-5]}
}

test "bandwidth error fails on a missing figure" {
    fails {model::error_pct "" 2.5}
}

test "crossing takes the first or the last of two" {
    set scales {1 10 100 1000 10000}
    set values {0 2 0 2 0}
    expr {[near [model::crossing $scales $values 1 up] [expr {sqrt(10)}] 1e-9]
          && [near [model::crossing $scales $values 1 up 1] [expr {100 * sqrt(10)}] 1e-9]
          && [near [model::crossing $scales $values 1 down] [expr {10 * sqrt(10)}] 1e-9]
          && [model::crossing $scales $values 3 up] eq ""}
}

# TABLES
set cases [file join $root tests cases]
test "table of two complex vectors is read" {
    set rows [model::read_table [file join $cases model_table wave.txt] 2]
    expr {[llength $rows] == 12 && [lindex $rows 0 0] == 1e4 && [lindex $rows 0 2] eq {-3.5 0.25}}
}
test "missing table fails" {fails {model::read_table [file join $cases model_table no_such.txt] 2}}
test "garbled table fails" {fails {model::read_table [file join $cases model_table garbled.txt] 2}}
test "table with a missing column fails" {fails {model::read_table [file join $cases model_table short_row.txt] 2}}
test "table with falling frequency fails" {fails {model::read_table [file join $cases model_table reversed.txt] 2}}
test "table of too few rows fails" {fails {model::read_table [file join $cases model_table few.txt] 2}}

test "command line without signoff's environment fails" {
    expr {[catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_DIR tclsh [file join $root scripts model.tcl] fit [file join $root build no_card] 2>@1}] == 1}
}

test "core fit fails on an input that the model cannot follow" {
    lassign [core_tables] input drain
    set bent [lmap row $input {
        set f [lindex $row 0]
        if {$f > 1e9} {lset row 1 [model::cscale [lindex $row 1] 2]}
        set row
    }]
    fails {model::fit_core $bent $drain}
}
