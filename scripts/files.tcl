# Shared input handling of the measurement scripts: any problem ends the run with exit 1.
namespace eval files {
    # Lines of an ngspice log that void a run
    variable ngspice_faults {
        {^(Error|ERROR)} {[Tt]imestep too small} {simulation\(s\) aborted} {Transient op}
        {not available or has zero length} {no such vector} {Could not find include}
    }
}

proc files::fail {tool message} {
    puts stderr "$tool: $message"
    exit 1
}

proc files::read_text {tool path} {
    if {![file readable $path]} {fail $tool "no file $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc files::read_lines {tool path} {
    return [split [read_text $tool $path] \n]
}

# First line of LOG that voids the run, or an empty string
proc files::ngspice_fault {log} {
    variable ngspice_faults
    foreach pattern $ngspice_faults {
        if {[regexp -line $pattern $log match]} {return $match}
    }
    return ""
}
