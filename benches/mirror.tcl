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
bench::progress mirror "M1 from [llength $branch] and the output from [llength $output] devices"

# Sum the drain currents at the operating point
set deck "* ratio of the output mirror to M1\n.include $header\n.include $cells\n"
append deck [bench::source_text $root benches/dc_rig.spice]
append deck "Vvdd vdd 0 {vdd}\n.control\nop\n"
foreach {group names} [list branch $branch output $output] {
    append deck "let $group = 0\n"
    foreach name $names {
        append deck "let $group = $group + abs(@n.xcore.xmirror.$name.nsg13_hv_pmos\[ids\])\n"
    }
    append deck "echo \"current $group = \$&$group\"\n"
}
append deck ".endc\n.end"
set lines [bench::run mirror $folder $deck]

foreach line $lines {
    if {[regexp {^current (\w+) = (\S+)$} $line -> group value]} {
        set current($group) $value
    }
}
foreach group {branch output} {
    if {![info exists current($group)] || ![string is double -strict $current($group)] || $current($group) <= 0} {
        bench::fail mirror "no $group current in the output"
    }
}
puts [format "mirror_m1_ua = %.5f" [expr {$current(branch) * 1e6}]]
puts [format "ratio_err_pct = %.5f" [expr {($current(output) / (3.0 * $current(branch)) - 1.0) * 100.0}]]
