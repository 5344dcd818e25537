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

# Read one node voltage of the last solution
proc procedure::voltage {node} {
    set lines [ask "print v($node)"]
    foreach line $lines {
        if {[regexp "v\\($node\\) = (\[-+0-9.eE\]+)" $line -> value]} {
            return $value
        }
    }
    fail "no value for v($node) in: [join $lines { | }]"
}

# Solve the operating point and read va, vb and vref
proc procedure::solve {} {
    ask op
    return [list [voltage va] [voltage vb] [voltage vref]]
}

proc procedure::set_temperature {celsius} {
    ask "option temp=$celsius"
}

proc procedure::set_trim_bit {bit on} {
    variable high
    ask "alter vcode$bit dc = [expr {$on ? $high : 0}]"
}

proc procedure::set_slope {code} {
    variable high
    for {set bit 0} {$bit < 6} {incr bit} {
        ask "alter vslope$bit dc = [expr {($code >> $bit) & 1 ? $high : 0}]"
    }
}

# Replay the search from code 16: a bit is kept while va stays above vb
# The trial of bit 4 is code 16 itself, so it is solved once and also gives the
# untrimmed point. Returns the code, the untrimmed vref and the trimmed va, vb, vref.
proc procedure::search {} {
    set_trim_bit 4 1
    foreach bit {3 2 1 0} {
        set_trim_bit $bit 0
    }
    lassign [solve] va vb vref
    set untrimmed $vref
    set code 0
    foreach bit {4 3 2 1 0} {
        if {$bit != 4} {
            set_trim_bit $bit 1
            lassign [solve] va vb vref
        }
        set keep [expr {$va > $vb}]
        progress [format "bit %d: va - vb = %.4f mV, %s" $bit [expr {($va - $vb) * 1e3}] [expr {$keep ? "kept" : "cleared"}]]
        if {$keep} {
            incr code [expr {1 << $bit}]
        } else {
            set_trim_bit $bit 0
        }
    }

    # The last trial is the trimmed point when it kept bit 0
    if {!$keep} {
        lassign [solve] va vb vref
    }
    return [list $code $untrimmed $va $vb $vref]
}

# Search again after a change that leaves the clamp offset nearly as it was
# The search lands on the code below the sign change of va - vb, because that
# difference falls with the code. When the earlier code still sits there, a
# replay would take the same decisions, so only its two neighbouring points are
# solved; otherwise the search is replayed in full.
proc procedure::search_again {code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        set_trim_bit $bit [expr {($code >> $bit) & 1}]
    }
    lassign [solve] va vb vref
    set above [expr {$va > $vb}]
    if {$code < 31} {
        set next [expr {$code + 1}]
        for {set bit 0} {$bit < 5} {incr bit} {
            set_trim_bit $bit [expr {($next >> $bit) & 1}]
        }
        lassign [solve] va_next vb_next vref_next
        set below [expr {!($va_next > $vb_next)}]
    } else {
        set below 1
    }
    if {($above || $code == 0) && $below} {
        progress [format "code %d still below the sign change, va - vb = %.4f mV" $code [expr {($va - $vb) * 1e3}]]
        for {set bit 0} {$bit < 5} {incr bit} {
            set_trim_bit $bit [expr {($code >> $bit) & 1}]
        }
        return [list $code $va $vb $vref]
    }
    progress "code $code no longer below the sign change, replaying the search"
    lassign [search] code untrimmed va vb vref
    return [list $code $va $vb $vref]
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
