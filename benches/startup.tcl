# Start-up of a part whose slope fuses hold the tester's code

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl figures.tcl]
source [file join $root tcl procedure.tcl]
lassign [bench::settings startup] folder header cells
if {![info exists env(SIGNOFF_DVDD)]} {
    bench::fail startup "SIGNOFF_DVDD is not set"
}
set dvdd $env(SIGNOFF_DVDD)
set folder [file normalize $folder]

# Read vref at 27 C and 105 C at clamp code 16 and slope code 32, as the tester does
# The clamp code moves the secant slope by well under one slope step, so the
# two reads are taken without the clamp search, which would cost five more solutions.
set deck [procedure::write_deck $root $folder fuses $header $cells]
procedure::start startup $deck $dvdd
procedure::set_slope 32
procedure::set_temperature $procedure::read_low
lassign [procedure::solve] va vb low
procedure::set_temperature $procedure::read_high
lassign [procedure::solve] va vb high
procedure::stop
set code [procedure::slope_code $low $high]
bench::progress startup [format "vref %.5f V at 27 C and %.5f V at 105 C, slope fuses %d" $low $high $code]

# Put the code on the fuse lines of the start-up deck
set text [bench::source_text $root benches/startup.sp]
set title [lindex [split $text \n] 0]
set text [string range $text [string length $title] end]
for {set bit 0} {$bit < 6} {incr bit} {
    set level [expr {($code >> $bit) & 1 ? "{dvdd}" : "0"}]
    if {![regsub -line "^Vfuse$bit slope$bit 0 \\S+$" $text "Vfuse$bit slope$bit 0 $level" text]} {
        bench::fail startup "benches/startup_rig.spice has no source Vfuse$bit"
    }
}
set raw [file join $folder startup.raw]
if {[catch {set text [bench::replace_once $text "write startup.raw" "write $raw"]} message]} {
    bench::fail startup "benches/startup.sp: $message"
}
set deck "$title, slope fuses $code\n.include $header\n.include $cells\n$text"

# Run the start-up and read its figures
bench::progress startup "running the start-up"
set lines [bench::run startup $folder $deck]
set clamp [lsearch -inline -regexp $lines {^clamp_offset_mv = \S+$}]
if {$clamp eq ""} {
    bench::fail startup "the start-up printed no clamp_offset_mv"
}
puts "slope_code = $code"
puts $clamp
figures::startup $raw $dvdd
