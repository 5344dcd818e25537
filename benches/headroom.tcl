# Headroom of the stacked core devices

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl netlist.tcl]
lassign [bench::settings headroom] folder header cells

# Find the conducting devices of the mirror, drawn or not
set devices [netlist::devices $cells pawgap_mirror]
set active [netlist::active_mos $devices]
if {[llength $active] < 12} {
    bench::fail headroom "only [llength $active] active devices in pawgap_mirror"
}
bench::progress headroom "[llength $active] active devices in pawgap_mirror"

# Print VDS - VDSAT of each at the operating point
set deck "* headroom of the stacked core devices\n.include $header\n.include $cells\n"
append deck [bench::source_text $root benches/dc_rig.spice]
append deck "Vvdd vdd 0 {vdd}\n.control\nop\n"
foreach device $active {
    lassign $device name model
    set probe "@n.xcore.xmirror.$name.n$model"
    append deck "let margin = (abs($probe\[vds\]) - $probe\[vdss\]) * 1e3\n"
    append deck "echo \"margin $name = \$&margin\"\n"
}
append deck ".endc\n.end"
set lines [bench::run headroom $folder $deck]

# Take the least margin
set least ""
foreach line $lines {
    if {[regexp {^margin (\S+) = (\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            bench::fail headroom "margin of $name is \"$value\""
        }
        if {$least eq "" || $value < $least} {
            set least $value
            set worst $name
        }
        incr count
    }
}
if {![info exists count] || $count != [llength $active]} {
    bench::fail headroom "read [expr {[info exists count] ? $count : 0}] margins for [llength $active] devices"
}
foreach device $devices {
    if {[lindex $device 0] eq $worst} {
        bench::progress headroom "least margin at $worst ([join [lindex $device 1] { }])"
    }
}
puts [format "headroom_mv = %.3f" $least]
