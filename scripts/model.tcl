# Usage: tclsh scripts/model.tcl bench
#        tclsh scripts/model.tcl fit CARD
#        tclsh scripts/model.tcl compile OSDI
#        tclsh scripts/model.tcl eye-long FIT_FOLDER OUT_FOLDER
# bench and fit run under signoff's command bench, or with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set alike. bench fits the model, compiles it, and compares its bandwidth with the whole
# front end on transistors. eye-long runs long patterns on the model that a bench run left in FIT_FOLDER.
package require math::complexnumbers
package require math::optimize
source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source_file [file join $root model didtia.va]
    variable card_name didtia_model
    variable reference_hz 100e6   ;# gain and input resistance above the couplings
    variable low_hz 1e5           ;# first point must lie below the couplings
    variable input_band {0.2e9 6e9}
    variable output_band {0.3e9 10e9}
    variable cap_hz 2.5e9         ;# where the small loads at inp and the outputs are read
    variable noise_band {10e6 2.5e9}
    variable range_cpd 1.0p       ;# photodiode of range high at which the model is judged
    variable fit_limit 0.15       ;# relative rms error of the admittance fits (ff_cold input: 0.08)
}

# Raises an error, which the command line turns into exit 1.
proc model::fail {message} {
    error $message
}

proc model::read_lines {path} {
    if {![file readable $path]} {fail "no file $path"}
    return [files::read_lines model $path]
}

# COMPLEX NUMBERS
# A complex number is tcllib's list {re im}. Constants such as {1 0} are integers, which tcllib
# divides as integers, so the dividend is made double first.
proc model::cadd {a b} {::math::complexnumbers::+ $a $b}
proc model::csub {a b} {::math::complexnumbers::- $a $b}
proc model::cscale {a k} {::math::complexnumbers::* $a [list $k 0.0]}
proc model::cmul {a b} {::math::complexnumbers::* $a $b}
proc model::cdiv {a b} {
    if {[cabs $b] == 0} {fail "division by a zero complex value"}
    ::math::complexnumbers::/ [lmap part $a {expr {double($part)}}] $b
}
proc model::cabs {a} {::math::complexnumbers::mod $a}
proc model::cphase {a} {expr {[::math::complexnumbers::arg $a] * 180 / acos(-1)}}
proc model::re {a} {::math::complexnumbers::real $a}
proc model::im {a} {::math::complexnumbers::imag $a}
proc model::jw {f} {list 0.0 [expr {2 * acos(-1) * $f}]}

# TABLES
# wrdata writes, for each vector, its scale and then the value (real) or its two parts (complex).
# Returns rows of {scale value ...}, with a complex value as {re im}.
proc model::read_table {path vectors {complex 1}} {
    set width [expr {$complex ? 3 : 2}]
    set rows {}
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $vectors * $width} {fail "$path: expected [expr {$vectors * $width}] columns in '$line'"}
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                fail "$path: unreadable number '$word'"
            }
        }
        set scale [lindex $words 0]
        set row [list $scale]
        for {set index 0} {$index < $vectors} {incr index} {
            set group [lrange $words [expr {$index * $width}] [expr {$index * $width + $width - 1}]]
            if {[lindex $group 0] != $scale} {fail "$path: scales differ in '$line'"}
            lappend row [expr {$complex ? [lrange $group 1 2] : [lindex $group 1]}]
        }
        if {[llength $rows] && $scale <= [lindex $rows end 0]} {fail "$path: scale does not increase at '$line'"}
        lappend rows $row
    }
    if {[llength $rows] < 10} {fail "$path holds [llength $rows] rows"}
    return $rows
}

# Value of column at scale f, linear between rows in log f (complex or real).
proc model::at {rows column f} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$f < $first || $f > $last} {fail "$f is outside the table ($first to $last)"}
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $f} {set low $middle} else {set high $middle}
    }
    set f0 [lindex $rows $low 0]
    set f1 [lindex $rows $high 0]
    set share [expr {$f1 == $f0 ? 0.0 : log($f / $f0) / log($f1 / $f0)}]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {[llength $v0] == 2} {
        return [cadd $v0 [cscale [csub $v1 $v0] $share]]
    }
    return [expr {$v0 + ($v1 - $v0) * $share}]
}

# Scale at which the values cross level, linear in the scale's log, going the given way
# (up or down); the first crossing from the start, or the last one with last = 1.
proc model::crossing {scales values level way {last 0}} {
    set found {}
    for {set index 1} {$index < [llength $scales]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        set hit [expr {$way eq "up" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)}]
        if {!$hit} continue
        set f0 [lindex $scales $index-1]
        set f1 [lindex $scales $index]
        set found [expr {exp(log($f0) + log($f1 / $f0) * ($level - $v0) / ($v1 - $v0))}]
        if {!$last} break
    }
    return $found
}

# INPUT STAGE
# From the core's input impedance (1 A into inp), its transimpedance to d_sig, and the impedance at
# d_sig (1 A into d_sig). Their ratio is the short-circuit current gain of the signal half.
proc model::fit_core {input drain} {
    variable reference_hz
    variable low_hz
    variable fit_limit
    if {[llength $input] != [llength $drain]} {fail "core tables differ in length"}
    set frequencies {}
    set gains {}
    set admittances {}
    foreach row $input other $drain {
        if {[lindex $row 0] != [lindex $other 0]} {fail "core tables differ in frequency"}
        lappend frequencies [lindex $row 0]
        lappend admittances [cdiv {1 0} [lindex $row 1]]
        lappend gains [cabs [cdiv [lindex $row 2] [lindex $other 1]]]
    }
    if {[lindex $frequencies 0] > $low_hz} {fail "core table starts at [lindex $frequencies 0] Hz, above the couplings"}

    # shelf ends
    set g_dc [re [lindex $admittances 0]]
    set gain_dc [lindex $gains 0]
    if {$g_dc <= 0 || $gain_dc <= 0 || $gain_dc >= 1} {fail "core at DC: conductance $g_dc S, current gain $gain_dc"}
    set gm1 [expr {$gain_dc * $g_dc}]
    set g_rs [expr {(1 - $gain_dc) * $g_dc}]
    set y_hf [cdiv {1 0} [at $input 1 $reference_hz]]
    set g_hf [re $y_hf]
    set boost [expr {($g_hf - $g_rs) / $gm1 - 1}]
    if {$boost <= 0} {fail "core gives no boost above the couplings (input conductance $g_hf S against $g_dc S)"}
    set gain_hf [cabs [cdiv [at $input 2 $reference_hz] [at $drain 1 $reference_hz]]]

    # The current gain is half way (in dB) up its shelf at f_mid.
    set middle [expr {sqrt($gain_dc * $gain_hf)}]
    set scales {}
    set values {}
    foreach f $frequencies gain $gains {
        if {$f > $reference_hz} break
        lappend scales $f
        lappend values $gain
    }
    set f_mid [crossing $scales $values $middle up 1]
    if {$f_mid eq ""} {fail "the core's current gain does not cross its shelf's middle ($middle) below $reference_hz Hz"}

    # The shelf's corner, the auxiliary pole and the boost each move the others' readings a little,
    # so they are fitted in turn, three times.
    for {set pass 0} {$pass < 3} {incr pass} {
        # coupling corner: puts the model's current gain at the middle at f_mid
        set low [expr {log($f_mid / 100)}]
        set high [expr {log($f_mid * 100)}]
        for {set step 0} {$step < 60} {incr step} {
            set fc [expr {exp(($low + $high) / 2)}]
            if {[shelf_gain $gm1 $g_rs $boost $fc $f_mid] > $middle} {set low [expr {log($fc)}]} else {set high [expr {log($fc)}]}
        }

        # auxiliary pole on a grid, then by golden section; capacitance by least squares at each
        set best {}
        for {set step 0} {$step <= 300} {incr step} {
            set trial [expr {1e8 * pow(10, 3.0 * $step / 300)}]
            set error [lindex [fit_input $frequencies $admittances $gm1 $g_rs $boost $fc $trial] 0]
            if {$best eq "" || $error < [lindex $best 0]} {set best [list $error $trial]}
        }
        set faux [refine [lindex $best 1] 0.03 {apply {{frequencies admittances gm1 g_rs boost fc f} {
            lindex [model::fit_input $frequencies $admittances $gm1 $g_rs $boost $fc $f] 0
        }}} $frequencies $admittances $gm1 $g_rs $boost $fc]
        lassign [fit_input $frequencies $admittances $gm1 $g_rs $boost $fc $faux] error cin

        # boost: the conductance at the reference frequency, less the shelf and the pole there
        set shape [re [boost_shape $fc $faux $reference_hz]]
        set boost [expr {($g_hf - $g_rs - $gm1) / ($gm1 * $shape)}]
    }
    if {$cin < 0} {fail "input capacitance fits to $cin F"}
    if {$error > $fit_limit} {fail "input admittance fits with [format %.1f [expr {100 * $error}]]% rms error"}

    # drain
    set y_d [cdiv {1 0} [at $drain 1 $reference_hz]]
    set rd [expr {1 / [re $y_d]}]
    set y_d [cdiv {1 0} [at $drain 1 1e9]]
    set cd [expr {[im $y_d] / (2 * acos(-1) * 1e9)}]
    if {$rd <= 0 || $cd <= 0} {fail "drain fits to $rd Ohm and $cd F"}

    return [dict create x [expr {$gm1 / $g_rs}] rs [expr {1 / $g_rs}] rin [expr {1 / ($g_rs + $gm1 * (1 + $boost))}] \
        cin $cin fc $fc faux $faux rd $rd cd $cd gain_dc $gain_dc gain_hf $gain_hf input_error $error]
}

# Minimum of the error that command returns for a frequency (its last argument), within a factor
# exp(width) either side of guess, searched in log frequency.
proc model::refine {guess width command args} {
    set error_of {{command arguments u} {{*}$command {*}$arguments [expr {exp($u)}]}}
    set best [::math::optimize::minimum [expr {log($guess) - $width}] [expr {log($guess) + $width}] \
        [list apply $error_of $command $args] 1e-9]
    return [expr {exp($best)}]
}

# high pass of the couplings times the auxiliary pole, at f
proc model::boost_shape {fc faux f} {
    set s [jw $f]
    set ratio [cscale $s [expr {1.0 / (2 * acos(-1) * $fc)}]]
    set high_pass [cdiv $ratio [cadd {1 0} $ratio]]
    return [cdiv $high_pass [cadd {1 0} [cscale $s [expr {1.0 / (2 * acos(-1) * $faux)}]]]]
}

# current gain of the shelf alone at f
proc model::shelf_gain {gm1 g_rs boost fc f} {
    set s [jw $f]
    set ratio [cscale $s [expr {1.0 / (2 * acos(-1) * $fc)}]]
    set high_pass [cdiv $ratio [cadd {1 0} $ratio]]
    set m1 [cscale [cadd {1 0} [cscale $high_pass $boost]] $gm1]
    return [cabs [cdiv $m1 [cadd $m1 [list $g_rs 0]]]]
}

# {relative rms error, capacitance} of Y = 1/rs + gm1 (1 + boost shape) + s cin in the band
proc model::fit_input {frequencies admittances gm1 g_rs boost fc f_aux} {
    variable input_band
    lassign $input_band from to
    set residuals {}
    set bases {}
    foreach f $frequencies y $admittances {
        if {$f < $from || $f > $to} continue
        set s [jw $f]
        set aux [cscale [boost_shape $fc $f_aux $f] $boost]
        set known [cadd [list $g_rs 0] [cscale [cadd {1 0} $aux] $gm1]]
        set weight [expr {1.0 / [cabs $y]}]
        lappend residuals [cscale [csub $y $known] $weight]
        lappend bases [cscale $s $weight]
    }
    if {[llength $bases] < 5} {fail "the core table has [llength $bases] points from $from to $to Hz"}
    set upper 0.0
    set lower 0.0
    foreach r $residuals b $bases {
        set upper [expr {$upper + [re $b] * [re $r] + [im $b] * [im $r]}]
        set lower [expr {$lower + [re $b] ** 2 + [im $b] ** 2}]
    }
    set capacitance [expr {$upper / $lower}]
    set sum 0.0
    foreach r $residuals b $bases {
        set sum [expr {$sum + [cabs [csub $r [cscale $b $capacitance]]] ** 2}]
    }
    return [list [expr {sqrt($sum / [llength $bases])}] $capacitance]
}

# POST-AMPLIFIER
# gain: output difference over drain difference, and the dsig source's current and voltage;
# output: output difference for half an ampere into each side; steer: output difference over corr.
proc model::fit_post {gain output steer} {
    variable fit_limit
    set first [lindex $gain 0]
    set a0 [cdiv [lindex $first 1] [lindex $first 2]]
    if {[re $a0] >= 0} {fail "post-amplifier gain [re $a0] does not invert"}
    set y_in [cscale [cdiv [at $gain 3 1e9] [at $gain 4 1e9]] -1]
    set c_in [expr {[im $y_in] / (2 * acos(-1) * 1e9)}]

    # output admittance of one side
    set g0 [re [cdiv {1 0} [lindex $output 0 1]]]
    if {$g0 <= 0} {fail "post-amplifier output conductance $g0 S"}
    set best {}
    for {set step 0} {$step <= 300} {incr step} {
        set f_pair [expr {3e8 * pow(10, 2.0 * $step / 300)}]
        set fitted [fit_output $output $g0 $f_pair]
        if {$best eq "" || [lindex $fitted 0] < [lindex $best 0]} {set best [concat $fitted $f_pair]}
    }
    set fx [refine [lindex $best 3] 0.02 {apply {{output g0 f} {lindex [model::fit_output $output $g0 $f] 0}}} $output $g0]
    lassign [fit_output $output $g0 $fx] error cout gx
    if {$cout <= 0} {fail "output capacitance fits to $cout F"}
    if {$error > $fit_limit} {fail "output admittance fits with [format %.1f [expr {100 * $error}]]% rms error"}

    set s0 [lindex $steer 0]
    set steer_gain [cdiv [lindex $s0 1] [lindex $s0 2]]
    if {[re $steer_gain] >= 0} {fail "steering gain [re $steer_gain] has the wrong sign"}

    return [dict create apost [cabs $a0] rout [expr {1 / $g0}] cout $cout gx $gx fx $fx \
        steer [cabs $steer_gain] post_input_cap $c_in output_error $error]
}

# {relative rms error, cout, gx} of Y = g0 + s cout - gx (s/wx) / (1 + s/wx) in the band
proc model::fit_output {output g0 f_pair} {
    variable output_band
    lassign $output_band from to
    set rows {}
    foreach row $output {
        set f [lindex $row 0]
        if {$f < $from || $f > $to} continue
        set y [cdiv {1 0} [lindex $row 1]]
        set s [jw $f]
        set ratio [cscale $s [expr {1.0 / (2 * acos(-1) * $f_pair)}]]
        set pair [cdiv $ratio [cadd {1 0} $ratio]]
        set weight [expr {1.0 / [cabs $y]}]
        lappend rows [list [cscale [csub $y [list $g0 0]] $weight] [cscale $s $weight] [cscale $pair [expr {-$weight}]]]
    }
    if {[llength $rows] < 5} {fail "the output table has [llength $rows] points from $from to $to Hz"}
    set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
    foreach row $rows {
        lassign $row r u w
        set a11 [expr {$a11 + [re $u] ** 2 + [im $u] ** 2}]
        set a12 [expr {$a12 + [re $u] * [re $w] + [im $u] * [im $w]}]
        set a22 [expr {$a22 + [re $w] ** 2 + [im $w] ** 2}]
        set b1 [expr {$b1 + [re $u] * [re $r] + [im $u] * [im $r]}]
        set b2 [expr {$b2 + [re $w] * [re $r] + [im $w] * [im $r]}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {$determinant == 0} {fail "output fit is singular at $f_pair Hz"}
    set cout [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set gx [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    set sum 0.0
    foreach row $rows {
        lassign $row r u w
        set sum [expr {$sum + [cabs [csub $r [cadd [cscale $u $cout] [cscale $w $gx]]]] ** 2}]
    }
    return [list [expr {sqrt($sum / [llength $rows])}] $cout $gx]
}

# OFFSET LOOP
# gain: corr - cref, the output difference, and the outp source's current and voltage.
proc model::fit_loop {gain} {
    variable cap_hz
    set frequencies {}
    set phases {}
    set magnitudes {}
    set previous {}
    set turn 0.0
    foreach row $gain {
        set h [cdiv [lindex $row 1] [lindex $row 2]]
        set phase [expr {[cphase $h] + $turn}]
        if {$previous ne "" && $phase - $previous > 180} {set turn [expr {$turn - 360}]; set phase [expr {$phase - 360}]}
        if {$previous ne "" && $phase - $previous < -180} {set turn [expr {$turn + 360}]; set phase [expr {$phase + 360}]}
        set previous $phase
        lappend frequencies [lindex $row 0]
        lappend phases $phase
        lappend magnitudes [cabs $h]
    }
    if {abs([lindex $phases 0]) > 10} {fail "loop gain starts at [lindex $phases 0] degrees, not as an integrator with gain"}

    # integrator where the phase is nearest -90 degrees
    set nearest {}
    foreach f $frequencies phase $phases magnitude $magnitudes {
        set distance [expr {abs($phase + 90)}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {set nearest [list $distance [expr {$magnitude * $f}]]}
    }
    if {[lindex $nearest 0] > 10} {fail "loop gain never comes within 10 degrees of an integrator"}
    set fota [lindex $nearest 1]

    # lumped pole of the sense filters and the OTA: 45 degrees beyond the integrator
    set fsense [crossing $frequencies $phases -135 down]
    if {$fsense eq ""} {fail "loop gain never lags by 135 degrees"}

    set y_in [cscale [cdiv [at $gain 3 $cap_hz] [at $gain 4 $cap_hz]] -1]
    set c_sense [expr {[im $y_in] / (2 * acos(-1) * $cap_hz)}]
    return [dict create aota [lindex $magnitudes 0] fota $fota fsense $fsense sense_cap $c_sense]
}

# TEST DAC
# settle: current into the DAC and dac_on against time; output: the out source's current and voltage.
proc model::fit_dac {current_1 current_6 replica_1 replica_6 settle output} {
    variable cap_hz
    set iunit [expr {($current_6 - $current_1) / 5.0}]
    set replica [expr {($replica_6 - $replica_1) / 5.0}]
    if {$iunit <= 0 || $replica <= 0} {fail "DAC current per code $iunit A, replica $replica A"}

    set times {}
    set currents {}
    set levels {}
    foreach row $settle {
        lappend times [lindex $row 0]
        lappend currents [lindex $row 1]
        lappend levels [lindex $row 2]
    }
    set high [tcl::mathfunc::max {*}$levels]
    set edge [crossing $times $levels [expr {$high / 2}] up]
    if {$edge eq ""} {fail "dac_on never rises in the settling run"}
    set final [lindex $currents end]
    set late [lindex $currents [expr {int(0.9 * [llength $currents])}]]
    if {$final <= 0 || abs($late - $final) > 0.01 * $final} {fail "DAC current has not settled by the end of the run ($late A, then $final A)"}
    set rise {}
    foreach time $times current $currents {
        if {$time < $edge} continue
        lappend rise [list $time $current]
    }
    # The last crossing, because charge injection at the edge can spike past the level.
    set t63 [crossing [lmap item $rise {lindex $item 0}] [lmap item $rise {lindex $item 1}] [expr {(1 - exp(-1)) * $final}] up 1]
    if {$t63 eq ""} {fail "DAC current never reaches 63% of its final value"}

    set y_out [cscale [cdiv [at $output 1 $cap_hz] [at $output 2 $cap_hz]] -1]
    return [dict create iunit $iunit replica_unit $replica tdac [expr {$t63 - $edge}] \
        dac_cap [expr {[im $y_out] / (2 * acos(-1) * $cap_hz)}]]
}

# NOISE
# The core's input-referred density plus the post-amplifier's, referred through the core's
# transimpedance, averaged in power over the band as the noise row is.
proc model::fit_noise {core post transimpedance} {
    variable noise_band
    lassign $noise_band from to
    if {[lindex $core 0 0] > $from || [lindex $core end 0] < $to} {
        fail "noise table covers [lindex $core 0 0] to [lindex $core end 0] Hz, not $from to $to Hz"
    }
    set frequencies [list $from]
    foreach row $core {
        if {[lindex $row 0] > $from && [lindex $row 0] < $to} {lappend frequencies [lindex $row 0]}
    }
    lappend frequencies $to
    set sum 0.0
    set previous {}
    foreach f $frequencies {
        set referred [expr {[at $post 1 $f] / [cabs [at $transimpedance 1 $f]]}]
        set power [expr {[at $core 1 $f] ** 2 + $referred ** 2}]
        if {$previous ne ""} {
            lassign $previous f0 p0
            set sum [expr {$sum + ($f - $f0) * ($power + $p0) / 2}]
        }
        set previous [list $f $power]
    }
    return [expr {sqrt($sum / ($to - $from))}]
}

# SIMULATION
proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {fail "$name is not set (run under signoff's command bench)"}
    return $::env($name)
}

# .spiceinit of the run: signoff's, else the kit's, with one thread and the model if given
proc model::spiceinit {folder osdi} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file readable $::env(SPICE_USERINIT_DIR)/.spiceinit]} {
        set lines [read_lines $::env(SPICE_USERINIT_DIR)/.spiceinit]
    } else {
        # The kit's file finds its models through PDK.
        set ::env(PDK) ihp-sg13g2
        set lines [read_lines [environment PDK_ROOT]/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
        set lines [linsert $lines 0 "set num_threads=1" "set ng_nomodcheck" "set norefvalue"]
    }
    if {$osdi ne ""} {lappend lines "osdi [file normalize $osdi]"}
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Writes DECK (under benches/) with the corner's header, the cells unless cells is 0, and .param
# lines; runs it in its own folder and returns {folder figures}.
proc model::simulate {deck params {extra {}} {osdi {}} {cells 1}} {
    variable root
    set folder [file join [environment SIGNOFF_DIR] [file rootname $deck]]
    file delete -force $folder
    file mkdir $folder
    set lines [read_lines [file join $root benches $deck]]
    set text [list [lindex $lines 0] ".include [environment SIGNOFF_HEADER]"]
    if {$cells} {lappend text ".include [environment SIGNOFF_NETLIST]"}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+([^/\s]\S*)\s*$} $line -> path]} {
            set line ".include [file join $root benches $path]"
        }
        lappend text $line
    }
    dict for {name value} $params {lappend text ".param $name=$value"}
    lappend text {*}$extra .end
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $text \n]
    close $channel
    spiceinit $folder $osdi

    set status [catch {exec sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' ngspice -b deck.sp > run.log 2>&1"} message]
    set log [join [read_lines [file join $folder run.log]] \n]
    if {$status} {fail "ngspice failed on $deck: $message (see $folder/run.log)"}
    set fault [files::ngspice_fault $log]
    if {$fault ne ""} {fail "$deck: '$fault' in $folder/run.log"}
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $log] {
        if {![string is double -strict $value]} {fail "$deck: $name = $value"}
        dict set figures $name $value
    }
    return [list $folder $figures]
}

proc model::figure {figures name deck} {
    if {![dict exists $figures $name]} {fail "$deck printed no $name"}
    return [dict get $figures $name]
}

# FIT
proc model::fit {card} {
    lassign [simulate model_core.sp {}] folder figures
    foreach name {vx_v vd_sig_v vd_ref_v idd_core_ma idd_bias_ma} {set $name [figure $figures $name core]}
    set core [fit_core [read_table $folder/core_input.txt 2] [read_table $folder/core_drain.txt 1]]

    lassign [simulate model_noise.sp {}] folder figures
    set core_noise [read_table $folder/core_noise.txt 1 0]
    set transimpedance [read_table $folder/core_transimpedance.txt 1]

    # RANGE HIGH
    # The range units change the input stage alone. Its noise is fitted at the range's largest
    # photodiode, where the noise row of range high is judged.
    variable range_cpd
    lassign [simulate model_core.sp {range 1}] folder figures
    set idd_core_high_ma [figure $figures idd_core_ma core]
    set core_high [fit_core [read_table $folder/core_input.txt 2] [read_table $folder/core_drain.txt 1]]
    lassign [simulate model_noise.sp [dict create range 1 cpd $range_cpd]] folder figures
    set core_noise_high [read_table $folder/core_noise.txt 1 0]
    set transimpedance_high [read_table $folder/core_transimpedance.txt 1]

    # The post-amplifier needs cref from the loop, and the loop needs the output common mode from
    # the post-amplifier, so the loop runs once at a guess and again at the fitted level.
    lassign [simulate model_loop.sp [dict create vcm [expr {$vd_sig_v}]]] folder figures
    set vcref_v [figure $figures vcref_v loop]
    lassign [simulate model_post.sp [dict create vd_sig $vd_sig_v vd_ref $vd_ref_v vcref $vcref_v]] folder figures
    foreach name {vcm_v idd_post_ma} {set $name [figure $figures $name post]}
    set post [fit_post [read_table $folder/post_gain.txt 4] [read_table $folder/post_output.txt 1] \
        [read_table $folder/post_steer.txt 2]]
    set post_noise [read_table $folder/post_noise.txt 1 0]
    lassign [simulate model_loop.sp [dict create vcm $vcm_v]] folder figures
    set idd_loop_ma [figure $figures idd_loop_ma loop]
    set loop [fit_loop [read_table $folder/loop_gain.txt 4]]

    lassign [simulate model_dac.sp [dict create vx $vx_v]] folder figures
    foreach name {idd_dac_ma dac_1_ua dac_6_ua replica_1_ua replica_6_ua} {set $name [figure $figures $name dac]}
    set dac [fit_dac [expr {$dac_1_ua * 1e-6}] [expr {$dac_6_ua * 1e-6}] [expr {$replica_1_ua * 1e-6}] \
        [expr {$replica_6_ua * 1e-6}] [read_table $folder/dac_settle.txt 2 0] [read_table $folder/dac_output.txt 2]]

    # PARAMETERS
    # Each block deck carries the bias block on its own supply, whose own current counts once.
    set idd [expr {1e-3 * ($idd_core_ma + $idd_post_ma + $idd_loop_ma + $idd_dac_ma - 2 * $idd_bias_ma)}]
    set params [dict create \
        vx $vx_v rs [dict get $core rs] x [dict get $core x] rin [dict get $core rin] \
        cin [expr {[dict get $core cin] + [dict get $dac dac_cap]}] \
        fc [dict get $core fc] faux [dict get $core faux] rd [dict get $core rd] \
        cd [expr {[dict get $core cd] + [dict get $post post_input_cap]}] \
        apost [dict get $post apost] rout [dict get $post rout] \
        cout [expr {[dict get $post cout] + [dict get $loop sense_cap]}] \
        gx [dict get $post gx] fx [dict get $post fx] vcm $vcm_v steer [dict get $post steer] \
        fota [dict get $loop fota] aota [dict get $loop aota] fsense [dict get $loop fsense] \
        iunit [dict get $dac iunit] tdac [dict get $dac tdac] \
        inoise [fit_noise $core_noise $post_noise $transimpedance] idd $idd \
        rin_high [dict get $core_high rin] cin_high [expr {[dict get $core_high cin] + [dict get $dac dac_cap]}] \
        fc_high [dict get $core_high fc] faux_high [dict get $core_high faux] \
        inoise_high [fit_noise $core_noise_high $post_noise $transimpedance_high] \
        idd_high [expr {$idd + 1e-3 * ($idd_core_high_ma - $idd_core_ma)}]]
    write_card $card $params
    return [dict create params $params core $core core_high $core_high post $post loop $loop dac $dac]
}

proc model::write_card {path params} {
    variable card_name
    set lines [list ".model $card_name didtia"]
    dict for {name value} $params {
        if {![string is double -strict $value]} {fail "parameter $name is '$value'"}
        lappend lines [format "+ %s=%.6g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc model::compile {osdi} {
    variable source_file
    if {[catch {exec openvaf --target_cpu generic $source_file -o $osdi 2>@1} message]} {
        fail "openvaf failed: $message"
    }
    if {![file exists $osdi]} {fail "openvaf wrote no $osdi"}
}

# 100 (model - transistors) / transistors
proc model::error_pct {model transistors} {
    if {![string is double -strict $model] || ![string is double -strict $transistors] || $transistors <= 0 || $model <= 0} {
        fail "bandwidths '$model' and '$transistors'"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}

proc model::bench {} {
    set folder [environment SIGNOFF_DIR]
    set card [file join $folder didtia_model.card]
    set osdi [file join $folder didtia.osdi]
    set fitted [fit $card]
    compile $osdi

    lassign [simulate model_ac.sp {} [list ".include $card"] $osdi 0] - model
    lassign [simulate ac.sp {}] - transistors
    set bw [figure $model bw_ghz model_ac]
    set bw_transistors [figure $transistors bw_ghz ac]
    variable range_cpd
    set high [dict create range 1 cpd $range_cpd]
    lassign [simulate model_ac.sp $high [list ".include $card"] $osdi 0] - model_high
    lassign [simulate ac.sp $high] - transistors_high
    set bw_high [figure $model_high bw_ghz model_ac]
    set bw_high_transistors [figure $transistors_high bw_ghz ac]
    set params [dict get $fitted params]
    set results [dict create \
        bw_error_pct [error_pct $bw $bw_transistors] \
        bw_ghz $bw \
        zt_100m_dbohm [figure $model zt_100m_dbohm model_ac] \
        peaking_db [figure $model peaking_db model_ac] \
        transistor_bw_ghz $bw_transistors \
        transistor_zt_100m_dbohm [figure $transistors zt_100m_dbohm ac] \
        range_bw_error_pct [error_pct $bw_high $bw_high_transistors] \
        range_bw_ghz $bw_high \
        range_zt_100m_dbohm [figure $model_high zt_100m_dbohm model_ac] \
        range_transistor_bw_ghz $bw_high_transistors \
        range_inoise_pa [expr {[dict get $params inoise_high] * 1e12}] \
        x [dict get $params x] \
        dc_gain_db [expr {20 * log10([dict get $fitted core gain_dc] / [dict get $fitted core gain_hf])}] \
        faux_ghz [expr {[dict get $params faux] / 1e9}] \
        fc_mhz [expr {[dict get $params fc] / 1e6}] \
        dac_unit_ua [expr {[dict get $params iunit] * 1e6}] \
        tdac_us [expr {[dict get $params tdac] * 1e6}] \
        inoise_pa [expr {[dict get $params inoise] * 1e12}] \
        idd_ma [expr {[dict get $params idd] * 1e3}]]
    dict for {name value} $results {puts [format "%s = %.6g" $name $value]}
}

proc model::read_card {path} {
    set params {}
    foreach line [lrange [read_lines $path] 1 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\+ (\w+)=(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path: unreadable line '$line'"
        }
        dict set params $name $value
    }
    if {[dict size $params] == 0} {fail "$path holds no parameters"}
    return $params
}

# One PRBS run on the model; returns the eye figures.
proc model::eye_run {name order patterns card osdi} {
    set folder [file join [environment SIGNOFF_DIR] $name]
    file delete -force $folder
    file mkdir $folder
    set prbs::order $order
    set prbs::patterns $patterns
    set stimulus [file join $folder prbs$order.inc]
    prbs::write $stimulus
    lassign [simulate eye_long.sp [dict create stop_time [prbs::stop_time]] \
        [list ".include $stimulus" ".include $card"] $osdi 0] run figures
    file rename -force $run $folder/run
    lassign [eye::read_wave $folder/run/eye_wave.txt] times values
    set reference [eye::read_reference $folder/run/run.log]
    return [eye::measure $times $values [prbs::pattern] $reference]
}

# PRBS7 and PRBS15 on the fitted model, and PRBS15 again with the coupling shelf and the offset
# loop held still (their corners moved to 1 Hz), which shows what the two cost the long pattern.
proc model::eye_long {fit_folder out_folder} {
    set ::env(SIGNOFF_HEADER) [file normalize [file join $fit_folder header.spice]]
    set ::env(SIGNOFF_DIR) [file normalize $out_folder]
    file mkdir $out_folder
    set card [file normalize [file join $fit_folder didtia_model.card]]
    set osdi [file normalize [file join $fit_folder didtia.osdi]]
    foreach path [list $::env(SIGNOFF_HEADER) $card $osdi] {
        if {![file readable $path]} {fail "no $path: run the model bench first"}
    }
    set still [file normalize [file join $out_folder still.card]]
    write_card $still [dict merge [read_card $card] {fc 1 fota 1}]

    set short [eye_run prbs7 7 2 $card $osdi]
    set long [eye_run prbs15 15 1 $card $osdi]
    set held [eye_run prbs15_still 15 1 $still $osdi]
    set results [dict create \
        prbs7_eye_ratio [dict get $short eye_ratio] prbs7_bit_errors [dict get $short bit_errors] \
        eye_ratio [dict get $long eye_ratio] eye_opening_mv [dict get $long eye_opening_mv] \
        bit_errors [dict get $long bit_errors] bits_checked [dict get $long bits_checked] \
        still_eye_ratio [dict get $held eye_ratio] still_bit_errors [dict get $held bit_errors]]
    dict for {name value} $results {puts [format "%s = %.6g" $name $value]}
}

if {[info script] eq $::argv0} {
    set status [catch {
        switch -- [lindex $argv 0] {
            bench {model::bench}
            fit {
                if {[llength $argv] != 2} {model::fail "usage: tclsh scripts/model.tcl fit CARD"}
                model::fit [lindex $argv 1]
            }
            compile {
                if {[llength $argv] != 2} {model::fail "usage: tclsh scripts/model.tcl compile OSDI"}
                model::compile [lindex $argv 1]
            }
            eye-long {
                if {[llength $argv] != 3} {model::fail "usage: tclsh scripts/model.tcl eye-long FIT_FOLDER OUT_FOLDER"}
                model::eye_long [lindex $argv 1] [lindex $argv 2]
            }
            default {model::fail "usage: tclsh scripts/model.tcl bench | fit CARD | compile OSDI | eye-long FIT_FOLDER OUT_FOLDER"}
        }
    } message]
    if {$status} {
        puts stderr "model: $message"
        exit 1
    }
}
