# Ratio of the output mirror to M1

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl netlist.tcl]
lassign [bench::settings mirror] folder header cells

# Find M1 and the output units by their nets
set devices [netlist::devices $cells pawgap_mirror]
set branch [netlist::mos $devices sg13_hv_pmos d1 pg vdd]
set output [netlist::mos $devices sg13_hv_pmos d3 pg vdd]
if {[llength $branch] == 0 || [llength $output] == 0} {
    bench::fail mirror "no M1 ([llength $branch]) or output devices ([llength $output]) in pawgap_mirror"
}

# Find the trim units, whose gates sit on pg with vdd at one end
set trim {}
foreach device [netlist::devices $cells pawgap_trim] {
    lassign $device name nets kind
    if {$kind eq "sg13_hv_pmos" && [lindex $nets 1] eq "pg" && "vdd" in [list [lindex $nets 0] [lindex $nets 2]]} {
        lappend trim $name
    }
}
if {[llength $trim] < 62} {
    bench::fail mirror "found [llength $trim] trim units in pawgap_trim, at least 62 expected"
}
bench::progress mirror "M1 from [llength $branch], the output from [llength $output] and the trim units from [llength $trim] devices"

# Sum the drain currents at the operating point
set deck "* ratio of the output mirror to M1\n.include $header\n.include $cells\n"
append deck [bench::source_text $root benches/dc_rig.spice]
append deck "Vvdd vdd 0 {vdd}\n.control\nop\n"
foreach {group block names} [list branch xmirror $branch output xmirror $output trim xtrim $trim] {
    append deck "let $group = 0\n"
    foreach name $names {
        append deck "let $group = $group + abs(@n.xcore.$block.$name.nsg13_hv_pmos\[ids\])\n"
    }
    append deck "echo \"current $group = \$&$group\"\n"
}
append deck "let clamp = (v(va) - v(vb)) * 1000\necho \"clamp = \$&clamp\"\n"
append deck ".endc\n.end"
set lines [bench::run mirror $folder $deck]

foreach line $lines {
    if {[regexp {^current (\w+) = (\S+)$} $line -> group value]} {
        set current($group) $value
    } elseif {[regexp {^clamp = (\S+)$} $line -> value]} {
        set clamp $value
    }
}
foreach group {branch output trim} {
    if {![info exists current($group)] || ![string is double -strict $current($group)] || $current($group) <= 0} {
        bench::fail mirror "no $group current in the output"
    }
}
if {![info exists clamp] || ![string is double -strict $clamp] || [regexp -nocase {nan|inf} $clamp]} {
    bench::fail mirror "no va - vb in the output"
}
puts [format "mirror_m1_ua = %.5f" [expr {$current(branch) * 1e6}]]
puts [format "ratio_err_pct = %.5f" [expr {($current(output) / (3.0 * $current(branch)) - 1.0) * 100.0}]]

# Clamp offset and the share of M1 per trim unit (31 a branch) at code 16
puts [format "clamp_mv = %.5f" $clamp]
puts [format "trim_share_pct = %.6f" [expr {$current(trim) / (62.0 * $current(branch)) * 100.0}]]
