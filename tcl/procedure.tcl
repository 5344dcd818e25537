# Trim procedure at DC

namespace eval procedure {
    variable spice ""
    variable log ""
    variable marker 0
    variable caller procedure
    variable high 1.2

    # Tester's program: secant slope from 27 C to 105 C and Vref at 27 C against the slope
    # code, both as gain * ln((1 + spread * code) / (1 + 32 * spread)) about code 32.
    # The values come from the nominal design at tt on the extracted core: secant slope
    # and Vref at slope codes 0, 32 and 63, and the secant at code 32, which gives the
    # least box drift.
    variable design_slope 2.3
    variable slope_gain 617.0
    variable slope_spread 0.00605
    variable design_vref 1.0
    variable vref_gain 0.1541
    variable vref_spread 0.00475
    variable read_low 27.0
    variable read_high 105.0

    # Change of va - vb for one trim code at 27 C, for the first guess of the search
    variable trim_step 0.107e-3

    # Solved trim codes at the present slope code and devices
    variable points {}
}

proc procedure::fail {message} {
    variable caller
    puts stderr "$caller: $message"
    exit 1
}

proc procedure::progress {message} {
    variable caller
    puts stderr "$caller: $message"
}

# Write the DC rig behind a header and a netlist, with extra lines before its end
proc procedure::write_deck {root folder name header netlist {extra ""}} {
    foreach path [list $header $netlist [file join $root spice pawgap_core.spice] [file join $root benches dc_rig.spice]] {
        if {![file readable $path]} {
            fail "$path: missing"
        }
    }
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "* trim procedure at DC"
    puts $out ".include $header"
    puts $out ".include $netlist"
    set source [open [file join $root benches dc_rig.spice]]
    puts $out [string map [list {$ROOT} $root] [read $source]]
    close $source
    puts $out "Vvdd vdd 0 {vdd}"
    if {$extra ne ""} {
        puts $out $extra
    }
    puts $out ".end"
    close $out
    return $deck
}

# Start ngspice in pipe mode on a deck, keeping it for every step
proc procedure::start {name deck logic_high} {
    variable spice
    variable log
    variable caller
    variable high
    set caller $name
    set high $logic_high
    forget
    set spice [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $spice -buffering line
    set log [open [file rootname $deck].log w]
}

proc procedure::stop {} {
    variable spice
    variable log
    puts $spice quit
    catch {close $spice}
    close $log
}

# Send one command and collect its output up to a unique marker
proc procedure::ask {command} {
    variable spice
    variable log
    variable marker
    incr marker
    puts $spice $command
    puts $spice "echo @@end$marker"
    set lines {}
    while {1} {
        if {[gets $spice line] < 0} {
            fail "ngspice ended during '$command'"
        }
        puts $log $line
        if {[string trim $line] eq "@@end$marker"} {
            break
        }
        if {[regexp {Timestep too small|could not be simulated|simulation\(s\) aborted|Error} $line]} {
            fail "ngspice: $line (see the log beside the deck)"
        }
        lappend lines $line
    }
    return $lines
}

proc procedure::set_trim_bit {bit on} {
    variable high
    ask "alter vcode$bit dc = [expr {$on ? $high : 0}]"
}

proc procedure::set_slope {code} {
    variable high
    forget
    for {set bit 0} {$bit < 6} {incr bit} {
        ask "alter vslope$bit dc = [expr {($code >> $bit) & 1 ? $high : 0}]"
    }
}

proc procedure::set_code {code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        set_trim_bit $bit [expr {($code >> $bit) & 1}]
    }
}

# Drop the solved points after a change of the slope code or of a device
proc procedure::forget {} {
    variable points
    set points {}
}

# Read one node voltage of the last operating point
proc procedure::voltage {node} {
    set lines [ask "print v($node)"]
    foreach line $lines {
        if {[regexp "v\\($node\\) = (\[-+0-9.eE\]+)" $line -> value]} {
            return $value
        }
    }
    fail "no value for v($node) in: [join $lines { | }]"
}

proc procedure::set_temperature {celsius} {
    ask "option temp=$celsius"
}

# Solve one trim code at 27 C and keep it
proc procedure::point {code} {
    variable points
    variable read_low
    if {[dict exists $points $code]} {
        return [dict get $points $code]
    }
    set_code $code
    set_temperature $read_low
    ask op
    set values [dict create]
    foreach node {va vb vref} {
        dict set values $node [voltage $node]
    }
    dict set points $code $values
    progress [format "code %d: va - vb = %.4f mV" $code [expr {([dict get $values va] - [dict get $values vb]) * 1e3}]]
    return $values
}

# Read vref and hold at 105 C with the codes held, as a part kept powered on the tester
proc procedure::hot_read {} {
    variable read_low
    variable read_high
    set_temperature $read_high
    ask op
    set values [list [voltage vref] [voltage hold]]
    set_temperature $read_low
    return $values
}

# va - vb at one trim code
proc procedure::difference {code} {
    set values [point $code]
    foreach node {va vb} {
        set value [dict get $values $node]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "code $code: $node is \"$value\", not a finite number"
        }
    }
    return [expr {[dict get $values va] - [dict get $values vb]}]
}

proc procedure::above {code} {
    return [expr {[difference $code] > 0}]
}

# Walk from a code to the last one with va above vb
# The FSM keeps a bit while va stays above vb, and va - vb falls with the code,
# so its search ends on the last code with va above vb, or on code 0 when there
# is none. The walk moves one code at a time until the sign changes between the
# code and the one above.
proc procedure::walk {code} {
    while {1} {
        if {[above $code]} {
            if {$code == 31 || ![above [expr {$code + 1}]]} {
                break
            }
            incr code
        } else {
            if {$code == 0} {
                break
            }
            incr code -1
            if {[above $code]} {
                break
            }
        }
    }
    set_code $code
    return $code
}

# Find the code that the search ends on, from code 16
# Code 16 gives the untrimmed point and, with the nominal step, the first guess,
# so the walk usually solves three points where a replay of the five trials solves six.
# Returns the code, the untrimmed vref and the trimmed va, vb, vref.
proc procedure::search {} {
    variable trim_step
    set guess [expr {16 + int(floor([difference 16] / $trim_step))}]
    set start [point 16]
    set code [walk [expr {max(0, min(31, $guess))}]]
    set final [point $code]
    return [list $code [dict get $start vref] [dict get $final va] [dict get $final vb] [dict get $final vref]]
}

# Search again after a change that leaves the clamp offset nearly as it was
# The walk starts from the earlier code, so it usually solves only that code and the next.
proc procedure::search_again {code} {
    set code [walk $code]
    set final [point $code]
    return [list $code [dict get $final va] [dict get $final vb] [dict get $final vref]]
}

# Sweep temperature with the codes held and return the temperatures and vref
# Eleven points 14.5 C apart find the box within 0.1 ppm/C of a 5 C grid,
# because the bow is smooth, and each point costs a fresh temperature set-up.
proc procedure::sweep {{raw ""}} {
    ask "dc temp -40 105 14.5"
    if {$raw ne ""} {
        ask "write $raw v(vref)"
    }
    set temperatures {}
    set values {}
    foreach line [ask "print v(vref)"] {
        if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line -> temperature value]} {
            lappend temperatures $temperature
            lappend values $value
        }
    }
    if {[llength $temperatures] != 11} {
        fail "temperature sweep gave [llength $temperatures] points, 11 expected"
    }
    return [list $temperatures $values]
}

# Solve at two temperatures with the codes held and return both vref values
proc procedure::two_temperatures {low high} {
    ask "dc temp $low $high [expr {$high - $low}]"
    set values {}
    foreach line [ask "print v(vref)"] {
        if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line -> temperature value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 2} {
        fail "sweep from $low C to $high C gave [llength $values] points, 2 expected"
    }
    return $values
}

# Invert gain * ln((1 + spread * code) / (1 + 32 * spread)) = change, rounded into 0 to 63
proc procedure::code_for {change gain spread} {
    foreach {name value} [list change $change gain $gain spread $spread] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "code_for: $name is \"$value\", not a finite number"
        }
    }
    if {$gain <= 0 || $spread <= 0} {
        error "code_for: gain $gain and spread $spread must be positive"
    }
    set exponent [expr {$change / $gain}]
    if {$exponent > 50} {
        return 63
    }
    set code [expr {((1.0 + 32.0 * $spread) * exp($exponent) - 1.0) / $spread}]
    return [expr {max(0, min(63, int(round($code))))}]
}

# Code that moves the secant slope, read at slope code 32, to its design value
proc procedure::slope_code {low high} {
    variable design_slope
    variable slope_gain
    variable slope_spread
    variable read_low
    variable read_high
    foreach {name value} [list "vref at $read_low C" $low "vref at $read_high C" $high] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "slope_code: $name is \"$value\", not a positive number"
        }
    }
    set secant [expr {($high - $low) / ($low * ($read_high - $read_low)) * 1e6}]
    return [code_for [expr {$design_slope - $secant}] $slope_gain $slope_spread]
}

# Code that moves vref at 27 C, read at slope code 32, to its design value
proc procedure::level_code {low} {
    variable design_vref
    variable vref_gain
    variable vref_spread
    if {![string is double -strict $low] || [regexp -nocase {nan|inf} $low] || $low <= 0} {
        error "level_code: vref is \"$low\", not a positive number"
    }
    return [code_for [expr {$design_vref - $low}] $vref_gain $vref_spread]
}
