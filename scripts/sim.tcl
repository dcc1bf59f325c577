# Usage: tclsh scripts/sim.tcl BENCH ?CORNER VDD TEMP RES CAP? ?NAME=VALUE ...?
# Runs one bench deck outside signoff, for design work: make sim, make eye.
# DIDTIA_EXTRACTED lists the drawn cells to simulate from build/extracted instead of their
# schematics, DIDTIA_NETLISTS moves the schematic netlists and DIDTIA_RUNS the run folders.
set root [file dirname [file dirname [file normalize [info script]]]]
set arguments [lassign $argv bench corner vdd temp res cap]
foreach {name default} {corner mos_tt vdd 1.2 temp 27 res res_typ cap cap_typ} {
    if {[set $name] eq ""} {set $name $default}
}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set deck_file $root/benches/$bench.sp
if {![file exists $deck_file]} {error "no bench $deck_file"}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# RUN FOLDER
set runs [expr {[info exists env(DIDTIA_RUNS)] ? $env(DIDTIA_RUNS) : "$root/build/sim"}]
set folder $runs/[join [list $bench $corner $vdd $temp {*}$arguments] -]
file delete -force $folder
file mkdir $folder
set init [read_text $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
write_text $folder/.spiceinit "set num_threads=1\nset ng_nomodcheck\n$init"

# CELL NETLISTS
set cells {}
set netlists [expr {[info exists env(DIDTIA_NETLISTS)] ? $env(DIDTIA_NETLISTS) : "$root/build/netlist"}]
set extracted [expr {[info exists env(DIDTIA_EXTRACTED)] ? $env(DIDTIA_EXTRACTED) : ""}]
set schematics [lsort [glob $netlists/*.spice]]
foreach cell $extracted {
    if {[lsearch -exact $schematics $netlists/$cell.spice] < 0} {error "no schematic netlist of $cell in $netlists"}
}
foreach path $schematics {
    set cell [file rootname [file tail $path]]
    if {$cell in $extracted} {
        set path $root/build/extracted/$cell.spice
        if {![file exists $path]} {error "no extracted netlist $path"}
        puts "$cell: extracted layout, $path"
    } else {
        puts "$cell: schematic, $path"
    }
    set text [read_text $path]
    regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1} text
    regsub -all -line {^\.end\s*$} $text {} text
    append cells $text "\n"
}
write_text $folder/cells.spice $cells

# DECK
set lines [split [read_text $deck_file] "\n"]
set body [join [lrange $lines 1 end] "\n"]
regsub -all {\$ROOT\y} $body $root body
# The decks name the core's inner nets as in its extracted netlist (xsig_a), and a schematic core
# has them one level down (xsig.a).
if {[regexp -line {^\.subckt rgc } $cells]} {
    regsub -all {(xcore\.x(?:sig|dum))_} $body {\1.} body
}
set deck_dir [file dirname $deck_file]
set header [list "* $bench at $corner $vdd V $temp C $res $cap" \
    ".lib $models/cornerMOSlv.lib $corner" \
    ".lib $models/cornerRES.lib $res" \
    ".lib $models/cornerCAP.lib $cap" \
    ".temp $temp" \
    ".param vdd=$vdd" \
    ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    ".include cells.spice"]
regsub -all -line {^\.include\s+(?!/)(\S+)} $body ".include $deck_dir/\\1" body
set overrides {}
foreach assignment $arguments {lappend overrides ".param $assignment"}
write_text $folder/deck.sp "[join $header \n]\n$body\n[join $overrides \n]\n.end"

# RUN
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $folder
cd $folder
set status [catch {exec ngspice -b deck.sp >& run.log} message]
set log [read_text run.log]
puts [join [regexp -all -inline -line {^\s*\w+\s*=\s*\S+\s*$} $log] \n]
if {$status || [regexp -line {^(Error|ERROR)|Timestep too small|simulation\(s\) aborted} $log]} {
    puts stderr "ngspice failed, see $folder/run.log"
    exit 1
}
array set posts {eye {tclsh scripts/eye.tcl} noise {tclsh scripts/noise_rank.tcl}}
if {[info exists posts($bench)]} {
    set env(SIGNOFF_DIR) $folder
    cd $root
    puts [exec {*}$posts($bench)]
}
