# Start-up with the routed FSM in the loop

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl figures.tcl]
lassign [bench::settings gates] folder header cells
if {![info exists env(SIGNOFF_DVDD)]} {
    bench::fail gates "SIGNOFF_DVDD is not set"
}
set dvdd $env(SIGNOFF_DVDD)
set folder [file normalize $folder]
set vvp [file join $folder pawgap_cal_gates.vvp]

# Route the FSM unless a finished flow run has the same inputs
bench::progress gates "checking the flow run"
if {[catch {exec bash [file join $root flow run.sh] --reuse >@ stderr 2>@ stderr} message]} {
    bench::fail gates "the flow failed: $message"
}

# Build the routed netlist for d_cosim
bench::progress gates "building the routed netlist for d_cosim"
if {[catch {exec bash [file join $root flow gates.sh] cosim $folder >@ stderr 2>@ stderr} message]} {
    bench::fail gates "no d_cosim build of the routed netlist: $message"
}
if {![file isfile $vvp]} {
    bench::fail gates "$vvp: missing after the build"
}

# Load the routed build in place of the RTL one
set text [bench::source_text $root benches/startup.sp]
set title [lindex [split $text \n] 0]
set text [string range $text [string length $title] end]
set raw [file join $folder gates.raw]
if {[catch {
    set text [bench::replace_once $text $root/build/rtl/pawgap_cal_cosim.vvp $vvp]
    set text [bench::replace_once $text "write startup.raw" "write $raw"]
} message]} {
    bench::fail gates "benches/startup.sp: $message"
}
set deck "$title, routed FSM\n.include $header\n.include $cells\n$text"

# Run the start-up and read its figures
bench::progress gates "running the start-up with the routed FSM"
set lines [bench::run gates $folder $deck]
set clamp [lsearch -inline -regexp $lines {^clamp_offset_mv = \S+$}]
if {$clamp eq ""} {
    bench::fail gates "the start-up printed no clamp_offset_mv"
}
puts $clamp
figures::startup $raw $dvdd
