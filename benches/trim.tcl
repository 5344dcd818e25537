# Trim procedure replayed at DC on one sample

set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl procedure.tcl]

set usage "usage: tclsh benches/trim.tcl ?drift? ?-single?"
set mode trim
set single 0
foreach argument $argv {
    switch -- $argument {
        drift { set mode drift }
        -single { set single 1 }
        default {
            puts stderr $usage
            exit 1
        }
    }
}
set procedure::caller $mode

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
    if {![info exists ::env($name)]} {
        procedure::fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)

# Keep only the named mismatch groups when asked, for the error terms of the budget
if {[info exists ::env(PAWGAP_MISMATCH)]} {
    set keep [split $::env(PAWGAP_MISMATCH) ,]
    foreach group $keep {
        if {$group ni {mos res cap hbt}} {
            procedure::fail "PAWGAP_MISMATCH: unknown group '$group' (mos, res, cap, hbt)"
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
    procedure::progress "mismatch kept for [join $keep {, }] only"
}

set deck [procedure::write_deck $root $folder $mode $header $env(SIGNOFF_NETLIST)]
procedure::start $mode $deck $env(SIGNOFF_DVDD)

# Calibrate at 27 C with slope code 32
procedure::set_slope 32
lassign [procedure::search] code untrimmed va vb low
procedure::progress [format "27 C, slope code 32: trim code %d, vref = %.5f V" $code $low]

# Read vref at 105 C with the same codes, as a part kept powered on the tester
# hold must stay high there, or the FSM would search again between the two reads.
lassign [procedure::hot_read] high hold
set hold_lost [expr {$hold < $env(SIGNOFF_DVDD) / 2.0}]
procedure::progress [format "105 C: vref = %.5f V, hold %s" $high [expr {$hold_lost ? "low" : "high"}]]

# Choose the slope code and search again at 27 C with it
set fused [procedure::slope_code $low $high]
set level [procedure::level_code $low]
procedure::progress "slope code $fused from the two reads, $level from the 27 C read alone"
procedure::set_slope $fused
lassign [procedure::search_again $code] code va vb vref

# Sweep temperature with both codes held
procedure::progress "sweeping temperature at trim code $code and slope code $fused"
set raw [expr {$mode eq "drift" ? [file join $folder drift.raw] : ""}]
lassign [procedure::sweep $raw] temperatures sweep
set drift [measure::box_drift $temperatures $sweep]
set slope [measure::slope $temperatures $sweep]

# Repeat for the single-temperature code when asked
if {$single} {
    procedure::set_slope $level
    lassign [procedure::search_again $code] code_single va_single vb_single vref_single
    procedure::progress "sweeping temperature at trim code $code_single and slope code $level"
    lassign [procedure::sweep] temperatures_single sweep_single
    set drift_single [measure::box_drift $temperatures $sweep_single]
}
procedure::stop

puts "trim_code = $code"
puts "slope_code = $fused"
puts "slope_code_single = $level"
puts "hold_lost = $hold_lost"
puts [format "clamp_offset_mv = %.5f" [expr {($va - $vb) * 1e3}]]
puts [format "vref_v = %.6f" $vref]
puts [format "vref_raw_err_pct = %.5f" [expr {abs($untrimmed - 1.0) * 100.0}]]
puts [format "vref_cal_err_pct = %.5f" [expr {abs($low - 1.0) * 100.0}]]
puts [format "vref_err_pct = %.5f" [expr {abs($vref - 1.0) * 100.0}]]
puts [format "drift_ppm = %.4f" $drift]
puts [format "slope_ppm = %.4f" $slope]
if {$single} {
    puts [format "vref_single_err_pct = %.5f" [expr {abs($vref_single - 1.0) * 100.0}]]
    puts [format "drift_single_ppm = %.4f" $drift_single]
}
