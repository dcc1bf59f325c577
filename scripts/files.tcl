# Shared input handling of the measurement scripts: any problem ends the run with exit 1.
namespace eval files {}

proc files::fail {tool message} {
    puts stderr "$tool: $message"
    exit 1
}

proc files::read_lines {tool path} {
    if {![file readable $path]} {fail $tool "no file $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}
