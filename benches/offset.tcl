# Start-up and drift with an offset on the clamp transistor M5

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl netlist.tcl]
source [file join $root tcl figures.tcl]
source [file join $root tcl procedure.tcl]
lassign [bench::settings offset] folder header cells

if {[llength $argv] != 2 || [lindex $argv 0] ni {startup drift}
        || ![string is double -strict [lindex $argv 1]]} {
    bench::fail offset "usage: tclsh benches/offset.tcl startup|drift MILLIVOLTS"
}
lassign $argv mode millivolts
set dvdd [expr {[info exists env(SIGNOFF_DVDD)] ? $env(SIGNOFF_DVDD) : ""}]

# Find M5 by its nets, one device or its fingers
set fingers [netlist::mos [netlist::devices $cells pawgap_mirror] sg13_hv_nmos da ng sa]
if {[llength $fingers] == 0} {
    bench::fail offset "no device from da to sa with its gate on ng in pawgap_mirror"
}
bench::progress offset "M5 is [join $fingers {, }]"

# Run the start-up deck with the threshold of every finger moved
proc run_startup {millivolts} {
    global root folder header cells fingers
    set mode startup
    set prefix xdut.xcore.xmirror
    set text [bench::source_text $root benches/$mode.sp]
    set title [lindex [split $text \n] 0]
    set alters ".control"
    foreach name $fingers {
        append alters "\nalter @n.$prefix.$name.nsg13_hv_nmos\[delvto\] = [expr {$millivolts * 1e-3}]"
    }
    set text [string map [list "\n.control" "\n$alters"] [string range $text [string length $title] end]]
    set deck "$title, M5 moved by $millivolts mV\n.include $header\n.include $cells\n$text"
    set tag [string map {- m . p} $millivolts]
    set raw [file join $folder ${mode}_$tag.raw]
    set deck [string map [list "write $mode.raw" "write $raw"] $deck]
    bench::progress offset "running $mode with M5 moved by $millivolts mV"
    return [list $raw [bench::run ${mode}_$tag $folder $deck]]
}

switch -- $mode {
    startup {
        if {$dvdd eq ""} {
            bench::fail offset "SIGNOFF_DVDD is not set"
        }
        lassign [run_startup $millivolts] raw lines
        set clamp [lsearch -inline -regexp $lines {^clamp_offset_mv = \S+$}]
        if {$clamp eq ""} {
            bench::fail offset "the start-up printed no clamp_offset_mv"
        }
        puts $clamp
        figures::startup $raw $dvdd
    }
    drift {
        # Run the procedure on the part as drawn, then move M5 and search again with its slope code
        if {$dvdd eq ""} {
            bench::fail offset "SIGNOFF_DVDD is not set"
        }
        set deck [procedure::write_deck $root $folder offset_drift $header $cells]
        procedure::start offset_drift $deck $dvdd
        procedure::set_slope 32
        lassign [procedure::search] code untrimmed va vb low
        lassign [procedure::hot_read] high
        set fused [procedure::slope_code $low $high]
        procedure::set_slope $fused
        lassign [procedure::search_again $code] code va vb vref
        lassign [procedure::sweep] temperatures sweep
        set drift(0) [measure::box_drift $temperatures $sweep]
        foreach name $fingers {
            procedure::ask "alter @n.xcore.xmirror.$name.nsg13_hv_nmos\[delvto\] = [expr {$millivolts * 1e-3}]"
        }
        procedure::forget
        bench::progress offset "M5 moved by $millivolts mV, slope code $fused kept"
        lassign [procedure::search] moved untrimmed_moved va vb vref
        lassign [procedure::sweep] temperatures sweep
        set drift($millivolts) [measure::box_drift $temperatures $sweep]
        procedure::stop
        puts "slope_code = $fused"
        puts "trim_code = $code"
        puts "trim_code_moved = $moved"
        puts [format "drift_ppm = %.4f" $drift(0)]
        puts [format "drift_offset_ppm = %.4f" $drift($millivolts)]
        puts [format "drift_shift_ppm = %.4f" [expr {abs($drift($millivolts) - $drift(0))}]]
    }
}
