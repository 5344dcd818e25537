# Bench figures from ngspice raw files

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here measure.tcl]

namespace eval figures {}

proc figures::progress {text} {
    puts stderr "figures: $text"
}

proc figures::report {name value} {
    puts "$name = $value"
}

# Load a raw file and fetch the named real vectors as a dict
proc figures::load {path wanted} {
    progress "reading $path"
    set raw [rawfile::read $path]
    set label [dict get $raw file]
    if {[dict get $raw flags] ne "real"} {
        error "$label: holds [dict get $raw flags] data, a real plot is needed"
    }
    set missing {}
    foreach name $wanted {
        if {$name ni [dict get $raw names]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$label: missing vectors [join $missing {, }] (present: [join [dict get $raw names] {, }])"
    }
    progress "[dict get $raw points] points, [llength [dict get $raw names]] vectors"
    set vectors [dict create]
    foreach name $wanted {
        dict set vectors $name [rawfile::vector $raw $name]
    }
    return $vectors
}

proc figures::startup {path dvdd} {
    set wanted {time v(vref) v(done) v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vvdd) i(vdvdd)}
    set target 1.000
    set band 0.005
    set vref_window 10e-6
    set idd_window 20e-6

    set vectors [load $path $wanted]
    set label [file tail $path]
    set time [dict get $vectors time]
    set vref [dict get $vectors v(vref)]
    set threshold [expr {$dvdd / 2.0}]
    set end [lindex $time end]

    # Read the code at the done edge
    progress "finding the done edge at $threshold V"
    set bits {}
    foreach name {v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)} {
        lappend bits [dict get $vectors $name]
    }
    lassign [measure::trim_code $time [dict get $vectors v(done)] $bits $threshold] code done_time
    progress "done rises at [format %.6g [expr {$done_time * 1e6}]] us with code $code"

    # Count clock cycles up to done
    progress "counting clock edges"
    set cycles [measure::cycle_count $time [dict get $vectors v(clk)] $threshold 0.0 $done_time]

    # Measure vref accuracy and settling
    progress "measuring vref"
    set vref_mean [measure::window_mean $time $vref [expr {$end - $vref_window}] $end]
    set error_pct [expr {abs($vref_mean - $target) / $target * 100.0}]
    set settle [measure::settling_time $time $vref 0.0 $band]
    set peak [measure::peak $time $vref 0.0]

    # Average the supply current
    progress "averaging the supply current"
    set idd [measure::window_mean $time [dict get $vectors i(vvdd)] [expr {$end - $idd_window}] $end]
    set idd_logic [measure::window_mean $time [dict get $vectors i(vdvdd)] [expr {$end - $idd_window}] $end]

    report vref_err_pct [format %.6g $error_pct]
    report cal_cycles $cycles
    report settle_us [format %.6g [expr {$settle * 1e6}]]
    report idd_ua [format %.6g [expr {-$idd * 1e6}]]
    report idd_total_ua [format %.6g [expr {-($idd + $idd_logic) * 1e6}]]
    report vref_peak_v [format %.6g $peak]
    report trim_code $code
}

proc figures::drift {path} {
    set wanted {temp-sweep v(vref)}

    set vectors [load $path $wanted]
    set temperatures [dict get $vectors temp-sweep]
    set sorted [lsort -real $temperatures]
    progress "sweep from [format %g [lindex $sorted 0]] C to [format %g [lindex $sorted end]] C"

    # Compute the box drift
    progress "computing the box drift"
    set drift [measure::box_drift $temperatures [dict get $vectors v(vref)]]
    report drift_ppm [format %.6g $drift]
}

proc figures::main {arguments} {
    set usage "usage: tclsh figures.tcl startup|drift FILE.raw ?-dvdd VOLTS?"

    # Parse the command line
    set positional {}
    set dvdd ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -glob -- $argument {
            -dvdd {
                incr index
                if {$index >= [llength $arguments]} {
                    error "-dvdd needs a value\n$usage"
                }
                set dvdd [lindex $arguments $index]
                if {![string is double -strict $dvdd] || $dvdd <= 0} {
                    error "-dvdd \"$dvdd\" is not a positive voltage"
                }
            }
            -* {
                error "unknown option $argument\n$usage"
            }
            default {
                lappend positional $argument
            }
        }
    }
    if {[llength $positional] != 2} {
        error $usage
    }
    lassign $positional mode path

    switch -- $mode {
        startup {
            if {$dvdd eq ""} {
                error "startup needs -dvdd, which sets the logic threshold\n$usage"
            }
            startup $path $dvdd
        }
        drift {
            drift $path
        }
        default {
            error "unknown figure set \"$mode\"\n$usage"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures: error: $message"
        exit 1
    }
    figures::progress "finished"
}
