# Command bench helpers

namespace eval bench {}

proc bench::fail {name message} {
    puts stderr "$name: $message"
    exit 1
}

proc bench::progress {name message} {
    puts stderr "$name: $message"
}

# Read the run's settings from signoff
proc bench::settings {name} {
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)]} {
            fail $name "$variable is not set"
        }
        if {$variable ne "SIGNOFF_DIR" && ![file readable $::env($variable)]} {
            fail $name "$::env($variable): missing"
        }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

# Read a project file with $ROOT put in and its project includes inlined
proc bench::source_text {root path} {
    set channel [open [file join $root $path]]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^\\.include [string map {. \\.} $root]/(\\S+)$" $line -> inner]} {
            lappend lines [source_text $root $inner]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Run a deck in batch mode and return its output lines
proc bench::run {name folder deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail $name "ngspice failed: $message (see $log)"
    }
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {Timestep too small|simulation\(s\) aborted|^Error|no such vector|Could not find} $line]} {
            fail $name "ngspice: $line (see $log)"
        }
    }
    return $lines
}
