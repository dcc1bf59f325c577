# Runs every tests/*_test.tcl and prints one summary line.
set root [file dirname [file dirname [file normalize [info script]]]]
set env(OMP_NUM_THREADS) 1
set passed 0
set failed 0
set misses {}

# Listed misses: cases that fail on the current code and stay in as known faults.
set known_misses {}

proc test {name body} {
    global passed failed known_misses misses
    set status [catch {uplevel 1 $body} result]
    set ok [expr {$status == 0 && [string is true -strict $result]}]
    if {$name in $known_misses} {
        lappend misses $name
        puts "MISS  $name"
    } elseif {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name ($result)"
    }
}

foreach file [lsort [glob -directory [file join $root tests] *_test.tcl]] {
    puts "# [file tail $file]"
    source $file
}
if {[llength $misses]} {puts "listed misses: [llength $misses]"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
