# Slope DAC steps at DC

set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl procedure.tcl]
set procedure::caller slope_step

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
    if {![info exists ::env($name)]} {
        procedure::fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set deck [procedure::write_deck $root $folder slope_step $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
procedure::start slope_step $deck $env(SIGNOFF_DVDD)

# Read the secant slope over the whole range at both ends and about the mid-scale carry
# The clamp code stays at 16, because a step of the slope code leaves the clamp as it was.
set low -40.0
set high 105.0
foreach code {0 1 31 32 62 63} {
    procedure::set_slope $code
    lassign [procedure::two_temperatures $low $high] cold hot
    set slope($code) [measure::secant_slope $low $cold $high $hot]
    procedure::progress [format "slope code %d: %.3f ppm/C" $code $slope($code)]
}
procedure::stop

puts [format "step_low_ppm = %.4f" [expr {$slope(1) - $slope(0)}]]
puts [format "step_mid_ppm = %.4f" [expr {$slope(32) - $slope(31)}]]
puts [format "step_high_ppm = %.4f" [expr {$slope(63) - $slope(62)}]]
puts [format "range_down_ppm = %.4f" [expr {$slope(32) - $slope(0)}]]
puts [format "range_up_ppm = %.4f" [expr {$slope(63) - $slope(32)}]]
puts [format "slope_mid_ppm = %.4f" $slope(32)]
