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

# Replace a string that must occur exactly once
proc bench::replace_once {text old new} {
    set count [llength [regexp -all -inline -indices ***=$old $text]]
    if {$count != 1} {
        error "\"$old\" occurs $count times, once is needed"
    }
    return [string map [list $old $new] $text]
}

# Find the first line of an ngspice log that voids the run
# A d_cosim build that does not load only gives messages, and ngspice then runs on
# with idle outputs and exits with status 0, so those messages count as errors too.
proc bench::ngspice_error {lines} {
    foreach line $lines {
        if {[regexp {Timestep too small|simulation\(s\) aborted|^Error|no such vector|Could not find|Unable to open input file|mismatched XSPICE/co-simulator} $line]} {
            return $line
        }
    }
    return ""
}

# Write a deck as NAME.sp in the folder and return its path
proc bench::write_deck {folder name deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

# Lines of an ngspice log
proc bench::read_log {log} {
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Run a deck in batch mode and return its output lines
proc bench::run {name folder deck} {
    set path [write_deck $folder $name $deck]
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail $name "ngspice failed: $message (see $log)"
    }
    set lines [read_log $log]
    set error [ngspice_error $lines]
    if {$error ne ""} {
        fail $name "ngspice: $error (see $log)"
    }
    return $lines
}

# Run several independent decks at once, one single-threaded ngspice each, and
# check every log as bench::run does. decks is a list of deck name and deck pairs;
# a failure is reported under the bench's name.
proc bench::run_parallel {name folder decks} {
    set running {}
    foreach {deck_name deck} $decks {
        set path [write_deck $folder $deck_name $deck]
        set log [file join $folder $deck_name.log]
        # The shell writes ngspice's output to the log and hands back only its exit status
        set command [list sh -c {ngspice -b "$0" > "$1" 2>&1; echo "exit $?"} $path $log]
        lappend running $deck_name $log [open "|$command" r]
    }
    set failed {}
    foreach {deck_name log pipe} $running {
        set status [string trim [read $pipe]]
        if {[catch {close $pipe} message]} {
            lappend failed "$deck_name: ngspice could not be run: $message"
        } elseif {$status ne "exit 0"} {
            lappend failed "$deck_name: ngspice failed with [expr {$status eq "" ? "no status" : $status}] (see $log)"
        }
        set error [ngspice_error [read_log $log]]
        if {$error ne ""} {
            lappend failed "$deck_name: ngspice: $error (see $log)"
        }
    }
    if {[llength $failed]} {
        fail $name [join $failed "; "]
    }
}
