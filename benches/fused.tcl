# Whole-circuit run of a part whose slope fuses hold the tester's code

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl figures.tcl]
source [file join $root tcl procedure.tcl]
if {[llength $argv] != 1 || ![file readable [file join $root benches [lindex $argv 0].sp]]} {
    puts stderr "usage: tclsh benches/fused.tcl DECK, with DECK.sp in benches/"
    exit 1
}
set name [lindex $argv 0]
lassign [bench::settings $name] folder header cells
if {![info exists env(SIGNOFF_DVDD)]} {
    bench::fail $name "SIGNOFF_DVDD is not set"
}
set dvdd $env(SIGNOFF_DVDD)
set folder [file normalize $folder]

# Read vref at 27 C and 105 C at clamp code 16 and slope code 32, as the tester does
# The clamp code moves the secant slope by well under one slope step, so the
# two reads are taken without the clamp search, which would cost more solutions.
set deck [procedure::write_deck $root $folder fuses $header $cells]
procedure::start $name $deck $dvdd
procedure::set_slope 32
set low [dict get [procedure::point 16] vref]
lassign [procedure::hot_read] high
procedure::stop
set code [procedure::slope_code $low $high]
bench::progress $name [format "vref %.5f V at 27 C and %.5f V at 105 C, slope fuses %d" $low $high $code]

# Put the code on the fuse lines of the deck
set text [bench::source_text $root benches/$name.sp]
set title [lindex [split $text \n] 0]
set text [string range $text [string length $title] end]
for {set bit 0} {$bit < 6} {incr bit} {
    set level [expr {($code >> $bit) & 1 ? "{dvdd}" : "0"}]
    if {![regsub -line "^Vfuse$bit slope$bit 0 \\S+$" $text "Vfuse$bit slope$bit 0 $level" text]} {
        bench::fail $name "benches/$name.sp has no source Vfuse$bit"
    }
}
set deck "$title, slope fuses $code\n.include $header\n.include $cells\n$text"

# Run the deck and report its figures, with those of the start-up read from its waveforms
if {$name eq "startup"} {
    set raw [file join $folder startup.raw]
    if {[catch {set deck [bench::replace_once $deck "write startup.raw" "write $raw"]} message]} {
        bench::fail startup "benches/startup.sp: $message"
    }
}
bench::progress $name "running benches/$name.sp"
set lines [bench::run $name $folder $deck]
puts "slope_code = $code"
set figures [lsearch -all -inline -regexp $lines {^[a-z_0-9]+ = \S+$}]
if {[llength $figures] == 0} {
    bench::fail $name "benches/$name.sp printed no figure"
}
foreach line $figures {
    puts $line
}
if {$name eq "startup"} {
    figures::startup $raw $dvdd
}
