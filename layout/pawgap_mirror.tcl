# pawgap_mirror layout

set root [pwd]
source $root/layout/draw.tcl
set gds_dir $root/build/gds
set work_dir $root/build/layout/pawgap_mirror
file mkdir $gds_dir $work_dir
cd $work_dir

drc off
snap internal
cellname create pawgap_mirror
load pawgap_mirror
select top cell

# Via onto a 0.2 um device strip of Metal2
proc strip_via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.35}] [expr {$x + 0.1}] [expr {$y + 0.35}]
}

# Horizontal bus on Metal3
proc bus {x1 x2 y {width 1.0}} {
    set half [expr {$width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Trunk on Metal4 and its cuts onto Metal3 buses
proc trunk {x y1 y2 taps} {
    rect m4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach y $taps {
        cut via3 $x $y
    }
}

# Device cells
# With one row of gate contacts the generator moves the channel 0.095 um away
# from it. Gate pads are therefore placed w/2 + 0.125 from the channel centre,
# and drain and source strips sit l/2 + 0.19 to either side.
set pad 0.125
set opts {doports 0 guard 0}
set mirror_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 35 l 14 nf 1 topc 1 botc 0 {*}$opts]
set pcas_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 40 l 2 nf 1 topc 0 botc 1 {*}$opts]
set clamp_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 25 l 10 nf 1 topc 0 botc 1 {*}$opts]
set ncas_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 2 nf 1 topc 1 botc 0 {*}$opts]
# Rb1 and Rb2: 61 um and 74.75 um of rhigh, about 86 and 106 kohm (see the schematic)
set rb1_l 61.0
set rb2_l 74.75
set rb1_cell [magic::gencell_makecell sg13g2::rhigh w 1 l $rb1_l bar 0 guard 1 doports 0]
set rb2_cell [magic::gencell_makecell sg13g2::rhigh w 1 l $rb2_l bar 0 guard 1 doports 0]
load pawgap_mirror

# PMOS columns: mirror finger above its cascode finger, right half mirrored
set pitch 16.5
set y_mirror 0.0
set y_pcas -41.5
set pg_y [expr {$y_mirror + 17.5 + $pad}]
set pc_y [expr {$y_pcas - 20.0 - $pad}]
set pmos_order {D M3 M1 M3 M2 M3 M3 M2 M3 M1 M3 D}
array set mirror_drain {D vdd M1 d1 M2 d2 M3 d3}
array set cascode_drain {D vdd M1 pg M2 nc M3 vref}
array set bus_y {vdd 12.0 d1 7.0 d2 2.0 d3 -3.0 pg -25.5 nc -30.5 vref -35.5 vdd_c -40.5}
array set count {}

puts "pawgap_mirror: PMOS mirror and cascodes"
set column 0
foreach unit $pmos_order {
    set x [expr {$column * $pitch}]
    set side [expr {$column < [llength $pmos_order] / 2 ? -1 : 1}]
    set drain_x [expr {$x + $side * 7.19}]
    set source_x [expr {$x - $side * 7.19}]
    set cascode_x [expr {$drain_x + $side * 1.19}]
    set cascode_drain_x [expr {$cascode_x + $side * 1.19}]
    set index [incr count($unit)]
    if {$unit eq "D"} {
        set name MD$index
        set cascode_name MDC$index
    } else {
        set name X${unit}_$index
        set cascode_name X${unit}C_$index
    }
    device $name $mirror_cell $x $y_mirror
    device $cascode_name $pcas_cell $cascode_x $y_pcas

    # Source to vdd, drain to its bus, drain to the cascode source
    strip_via $source_x $bus_y(vdd)
    strip_via $drain_x $bus_y($mirror_drain($unit))
    rect m2 [expr {$drain_x - 0.1}] [expr {$y_mirror - 17.3}] [expr {$drain_x + 0.1}] [expr {$y_pcas + 19.8}]

    # Cascode drain to its bus
    if {$unit eq "D"} {
        strip_via $cascode_drain_x $bus_y(vdd_c)
    } else {
        strip_via $cascode_drain_x $bus_y($cascode_drain($unit))
    }

    # Gates to pg and pc, dummy gates to their own source
    if {$unit eq "D"} {
        set edge [expr {$source_x - $side * 0.1}]
        rect m2 [expr {min($edge, $x - $side * 6.5)}] 17.2 [expr {max($edge, $x - $side * 6.5)}] 17.77
        set edge [expr {$cascode_drain_x + $side * 0.1}]
        set inner [expr {$cascode_x + $side * 0.5}]
        rect m2 [expr {min($edge, $inner)}] [expr {$y_pcas - 20.365}] [expr {max($edge, $inner)}] [expr {$y_pcas - 19.8}]
    } else {
        rect via2 [expr {$x - 1.0}] [expr {$pg_y - 0.1}] [expr {$x + 1.0}] [expr {$pg_y + 0.1}]
        rect via2 [expr {$cascode_x - 0.5}] [expr {$pc_y - 0.1}] [expr {$cascode_x + 0.5}] [expr {$pc_y + 0.1}]
    }
    incr column
}
set pmos_right [expr {([llength $pmos_order] - 1) * $pitch}]

# PMOS buses
foreach net {vdd d1 d2 d3 pg nc vref vdd_c} {
    bus -12.7 [expr {$pmos_right + 13.0}] $bus_y($net)
}
bus [expr {$pitch - 7.0}] [expr {$pmos_right - $pitch + 7.0}] $pg_y 0.9
bus [expr {$pitch - 9.5}] [expr {$pmos_right - $pitch + 9.5}] $pc_y 0.8

# Well and its tie ring
rect nwell -13.2 -64.1 [expr {$pmos_right + 13.7}] 20.9
ring nsd nsc -12.5 -63.4 [expr {$pmos_right + 13.0}] 20.2

# Extra well ties keep every PMOS diffusion within 20 um of one
tie nsd nsc -12.5 -19.8 [expr {$pmos_right + 13.0}] -19.2
for {set column 0} {$column < [llength $pmos_order]} {incr column} {
    set x [expr {$column * $pitch}]
    tie nsd nsc [expr {$x - 0.3}] -63.4 [expr {$x + 0.3}] -19.2
}
foreach x [list -12.2 [expr {$pmos_right + 12.7}]] {
    ring_drop $x $bus_y(vdd)
    ring_drop $x $bus_y(vdd_c)
}

# NMOS columns: cascode finger above its clamp finger, ABBAABBA
puts "pawgap_mirror: NMOS cascodes and clamp pair"
set pitch_n 12.5
set y_ncas -78.5
set y_clamp -106.0
set nc_y [expr {$y_ncas + 10.0 + $pad}]
set ng_y [expr {$y_clamp - 12.5 - $pad}]
set nmos_order {D A B B A A B B A D}
array set clamp_drain {D vss A da B db}
array set clamp_source {D vss A sa B sb}
array set ncas_drain {D vss_c A pc B ng}
array set nbus_y {pc -84.0 ng -80.0 vss_c -76.0 da -97.0 db -101.0 sa -106.0 sb -110.0 vss -114.0}
array set name_of {A 5 B 6}
array unset count
array set count {}
set column 0
foreach unit $nmos_order {
    set x [expr {$column * $pitch_n}]
    set side [expr {$column < [llength $nmos_order] / 2 ? -1 : 1}]
    set drain_x [expr {$x + $side * 5.19}]
    set source_x [expr {$x - $side * 5.19}]
    set cascode_x [expr {$drain_x + $side * 1.19}]
    set cascode_drain_x [expr {$cascode_x + $side * 1.19}]
    set index [incr count($unit)]
    if {$unit eq "D"} {
        set name ND$index
        set cascode_name NDC$index
    } else {
        set name XM$name_of($unit)_$index
        set cascode_name XM$name_of($unit)C_$index
    }
    device $name $clamp_cell $x $y_clamp
    device $cascode_name $ncas_cell $cascode_x $y_ncas

    strip_via $source_x $nbus_y($clamp_source($unit))
    strip_via $drain_x $nbus_y($clamp_drain($unit))
    rect m2 [expr {$drain_x - 0.1}] [expr {$y_clamp + 12.4}] [expr {$drain_x + 0.1}] [expr {$y_ncas - 9.9}]
    strip_via $cascode_drain_x $nbus_y($ncas_drain($unit))

    if {$unit eq "D"} {
        set edge [expr {$source_x - $side * 0.1}]
        set inner [expr {$x - $side * 4.5}]
        rect m2 [expr {min($edge, $inner)}] [expr {$y_clamp - 12.865}] [expr {max($edge, $inner)}] [expr {$y_clamp - 12.3}]
        set edge [expr {$cascode_drain_x + $side * 0.1}]
        set inner [expr {$cascode_x + $side * 0.5}]
        rect m2 [expr {min($edge, $inner)}] [expr {$y_ncas + 9.8}] [expr {max($edge, $inner)}] [expr {$y_ncas + 10.365}]
    } else {
        rect via2 [expr {$x - 1.0}] [expr {$ng_y - 0.1}] [expr {$x + 1.0}] [expr {$ng_y + 0.1}]
        rect via2 [expr {$cascode_x - 0.5}] [expr {$nc_y - 0.1}] [expr {$cascode_x + 0.5}] [expr {$nc_y + 0.1}]
    }
    incr column
}
set nmos_right [expr {([llength $nmos_order] - 1) * $pitch_n}]

# Trunks between the arrays and the bias resistors
set trunk_pg 126.0
set trunk_pc 128.5
set trunk_nc 131.0
set trunk_ng 133.5

# NMOS buses, those that leave the array reach their trunk
foreach net {vss_c da db sa sb vss} {
    bus -10.6 [expr {$nmos_right + 10.1}] $nbus_y($net)
}
bus -10.6 [expr {$trunk_pc + 0.4}] $nbus_y(pc)
bus -10.6 [expr {$trunk_ng + 0.4}] $nbus_y(ng)
bus [expr {$pitch_n - 7.0}] [expr {$trunk_nc + 0.4}] $nc_y 0.8
bus [expr {$pitch_n - 5.5}] [expr {$trunk_ng + 0.4}] $ng_y 0.8

# Substrate ring with a row of ties between cascodes and clamps
ring psd psc -10.6 -121.0 [expr {$nmos_right + 10.1}] -66.0
tie psd psc -10.6 -91.3 [expr {$nmos_right + 10.1}] -90.7
foreach x [list -10.3 [expr {$nmos_right + 9.8}]] {
    ring_drop $x $nbus_y(vss_c)
    ring_drop $x $nbus_y(vss)
}

# Bias resistors, straight and turned on their side
puts "pawgap_mirror: bias resistors"
# Align the near heads of both resistors, so that one strap reaches both rings
set res_left 139.5
set y_rb1 -100.0
set y_rb2 -106.0
foreach {cell length y name} [list $rb1_cell $rb1_l $y_rb1 XRb1 $rb2_cell $rb2_l $y_rb2 XRb2] {
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [expr {$res_left + $length / 2}]um ${y}um
    identify $name
}

# Guard rings of the resistors to the substrate ring
# the ring's left side lies 0.385 um inside the resistor's near end
set ring_x [expr {$res_left + 0.385}]
rect m1 [expr {$nmos_right + 9.5}] -103.3 $ring_x -102.7
rect m1 [expr {$ring_x - 0.6}] -105.0 $ring_x -101.0

# Resistor heads: the near head on Metal2, the far head on Metal3 across the body
proc head_stack {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 1.4}]
    cut via2 $x $y
    cut via3 $x [expr {$y + 1.0}]
}
foreach {y near far length} [list $y_rb1 $trunk_pg $trunk_pc $rb1_l $y_rb2 $trunk_nc $trunk_ng $rb2_l] {
    set near_head [expr {$res_left - 0.24}]
    set far_head [expr {$res_left + $length + 0.24}]
    rect m2 [expr {$near - 0.4}] [expr {$y - 0.3}] [expr {$near_head + 0.4}] [expr {$y + 0.3}]
    head_stack $near $y
    rect m2 [expr {$far_head - 0.4}] [expr {$y - 0.45}] [expr {$far_head + 0.4}] [expr {$y + 0.45}]
    cut via2 $far_head $y
    bus [expr {$far - 0.4}] [expr {$far_head + 0.4}] $y 0.8
}

# Trunks
trunk $trunk_pg [expr {$y_rb1 - 0.5}] [expr {$pg_y + 0.6}] [list $pg_y $bus_y(pg)]
trunk $trunk_pc [expr {$y_rb1 - 0.5}] [expr {$y_pcas - 19.5}] [list $pc_y $nbus_y(pc) $y_rb1]
trunk $trunk_nc [expr {$y_rb2 - 0.5}] [expr {$bus_y(nc) + 0.5}] [list $bus_y(nc) $nc_y]
trunk $trunk_ng [expr {$y_clamp - 13.2}] [expr {$nbus_y(ng) + 0.5}] [list $nbus_y(ng) $ng_y $y_rb2]

# Ports on the top cell
puts "pawgap_mirror: ports"
set index 1
foreach {name layer x y} [list \
        sa m3 0.0 $nbus_y(sa) \
        sb m3 0.0 $nbus_y(sb) \
        da m3 0.0 $nbus_y(da) \
        db m3 0.0 $nbus_y(db) \
        vref m3 0.0 $bus_y(vref) \
        pg m3 [expr {$pitch + 1.0}] $pg_y \
        pc m3 $pitch $pc_y \
        ng m3 0.0 $nbus_y(ng) \
        vdd m3 0.0 $bus_y(vdd) \
        vss m3 0.0 $nbus_y(vss)] {
    port_label $name $layer $x $y $index
    incr index
}

# Write the GDS
select top cell
save pawgap_mirror
gds write $gds_dir/pawgap_mirror.gds
puts "pawgap_mirror: wrote $gds_dir/pawgap_mirror.gds"
quit -noprompt
