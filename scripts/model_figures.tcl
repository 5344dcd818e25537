# Figures of the Verilog-A model's equations at each corner, for the model column of the README
# Usage: tclsh scripts/model_figures.tcl ?PARAMS_FOLDER?  (default build/model, written by make model)
# The equations are those of tcl/model.tcl, which the model records check against ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl records.tcl]
source [file join $root tcl measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build model]}]

# Corner temperature and supply from the limits file
set limits [file join $root signoff pawgap.limits.toml]
if {[catch {
    set supplies [records::corner_supplies $limits]
    set celsius [records::corner_field model_figures $limits temp temperature]
} message]} {
    puts stderr "model_figures: $message"
    exit 1
}
set corners {}
dict for {name vdd} $supplies {
    lappend corners $name [dict get $celsius $name] $vdd
}

set temperatures {}
for {set t -40} {$t <= 105} {incr t 5} {
    lappend temperatures $t
}
puts "corner,vref_err_pct,drift_ppm,line_mv,code,slope_code"
foreach {corner temp vdd} $corners {
    set path [file join $folder $corner.params]
    if {[catch {model::read_parameters $path} parameters]} {
        puts stderr "model_figures: $parameters (make model CORNER=$corner)"
        exit 1
    }
    if {[catch {
        # Run the tester's procedure at 3.3 V with an ideal comparator, as the drift bench does
        set trim [records::trim $parameters 0.0 3.3]
        set slope [dict get $trim fused]

        # Drift at 3.3 V with both codes of the procedure
        set sweep [lmap t $temperatures {model::vref $parameters $t 3.3 [dict get $trim code] $slope}]
        set drift [measure::box_drift $temperatures $sweep]

        # Calibrate at the corner's temperature with that slope code, as the start-up does
        set code [records::search [records::clamp_offsets $parameters $temp $slope] 0.0]
        set error [expr {abs([model::vref $parameters $temp $vdd $code $slope] - 1.0) * 100.0}]

        # Line regulation over 2.4 V to 3.6 V at codes 0, 16 and 31
        set line 0.0
        foreach c {0 16 31} {
            set change [expr {abs([model::vref $parameters $temp 3.6 $c $slope] - [model::vref $parameters $temp 2.4 $c $slope]) * 1e3}]
            set line [expr {max($line, $change)}]
        }
    } message]} {
        puts stderr "model_figures: $corner: $message"
        exit 1
    }
    puts [format "%s,%.4f,%.3f,%.4f,%d,%d" $corner $error $drift $line $code $slope]
}
