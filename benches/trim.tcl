# Trim search replayed at DC on one mismatch sample

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

proc progress {message} {
    puts stderr "trim: $message"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
source [file join $root tcl measure.tcl]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
foreach path [list $header $env(SIGNOFF_NETLIST) [file join $root spice pawgap_core.spice] [file join $root benches dc_rig.spice]] {
    if {![file readable $path]} {
        fail "$path: missing"
    }
}

# Keep only the named mismatch groups when asked, for the error terms of the budget
if {[info exists ::env(PAWGAP_MISMATCH)]} {
    set keep [split $::env(PAWGAP_MISMATCH) ,]
    foreach group $keep {
        if {$group ni {mos res cap hbt}} {
            fail "PAWGAP_MISMATCH: unknown group '$group' (mos, res, cap, hbt)"
        }
    }
    set source [open $header]
    set text [read $source]
    close $source
    set patterns {
        mos {(cornerMOS(?:lv|hv)\.lib mos_[a-z]+)_mismatch}
        res {(cornerRES\.lib res_[a-z]+)_mismatch}
        cap {(cornerCAP\.lib cap_[a-z]+)_mismatch}
        hbt {(cornerHBT\.lib hbt_[a-z]+)_mismatch}
    }
    foreach {group pattern} $patterns {
        if {$group ni $keep} {
            regsub -all $pattern $text {\1} text
        }
    }
    set header [file join $folder header_mismatch.spice]
    set sink [open $header w]
    puts -nonewline $sink $text
    close $sink
    progress "mismatch kept for [join $keep {, }] only"
}

# Write the deck
set deck [file join $folder trim.sp]
set out [open $deck w]
puts $out "* trim search at DC"
puts $out ".include $header"
puts $out ".include $env(SIGNOFF_NETLIST)"
set source [open [file join $root benches dc_rig.spice]]
puts $out [string map [list {$ROOT} $root] [read $source]]
close $source
puts $out "Vvdd vdd 0 {vdd}"
puts $out ".end"
close $out

# Start ngspice in pipe mode and keep it for the whole search
set spice [open "|ngspice -p [list $deck] 2>@1" r+]
fconfigure $spice -buffering line
set log [open [file join $folder trim.log] w]
set marker 0

# Send one command and collect its output up to a unique marker
proc ask {command} {
    global spice log marker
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
            fail "ngspice: $line (see trim.log)"
        }
        lappend lines $line
    }
    return $lines
}

# Solve the operating point and read one node voltage
proc voltage {node} {
    set lines [ask "print v($node)"]
    foreach line $lines {
        if {[regexp "v\\($node\\) = (\[-+0-9.eE\]+)" $line -> value]} {
            return $value
        }
    }
    fail "no value for v($node) in: [join $lines { | }]"
}

proc solve {} {
    ask op
    return [list [voltage va] [voltage vb] [voltage vref]]
}

proc set_bit {bit high} {
    ask "alter vcode$bit dc = $high"
}

set high $env(SIGNOFF_DVDD)

# Read the untrimmed point at code 16
lassign [solve] va vb vref
set raw_error [expr {abs($vref - 1.0) * 100.0}]
progress [format "code 16: va - vb = %.4f mV, vref = %.5f V" [expr {($va - $vb) * 1e3}] $vref]

# Search from the top bit: a bit is kept while va stays above vb
# The trial of bit 4 is code 16, the point just solved, so it is not solved again.
set code 0
foreach bit {4 3 2 1 0} {
    if {$bit != 4} {
        set_bit $bit $high
        lassign [solve] va vb vref
    }
    set keep [expr {$va > $vb}]
    progress [format "bit %d: va - vb = %.4f mV, %s" $bit [expr {($va - $vb) * 1e3}] [expr {$keep ? "kept" : "cleared"}]]
    if {$keep} {
        incr code [expr {1 << $bit}]
    } else {
        set_bit $bit 0
    }
}

# Read the trimmed point, which the last trial already solved when it kept bit 0
if {!$keep} {
    lassign [solve] va vb vref
}
set error [expr {abs($vref - 1.0) * 100.0}]

# Sweep temperature with the code held
progress "sweeping temperature at code $code"
ask "dc temp -40 105 5"
set temperatures {}
set sweep {}
foreach line [ask "print v(vref)"] {
    if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line -> temperature value]} {
        lappend temperatures $temperature
        lappend sweep $value
    }
}
if {[llength $temperatures] != 30} {
    fail "temperature sweep gave [llength $temperatures] points, 30 expected (see trim.log)"
}
set drift [measure::box_drift $temperatures $sweep]
set slope [measure::slope $temperatures $sweep]
puts $spice quit
catch {close $spice}
close $log

puts "trim_code = $code"
puts [format "clamp_offset_mv = %.5f" [expr {($va - $vb) * 1e3}]]
puts [format "vref_v = %.6f" $vref]
puts [format "vref_raw_err_pct = %.5f" $raw_error]
puts [format "vref_err_pct = %.5f" $error]
puts [format "drift_ppm = %.4f" $drift]
puts [format "slope_ppm = %.4f" $slope]
