# pawgap_trim layout

set root [pwd]
source $root/layout/draw.tcl
set gds_dir $root/build/gds
set work_dir $root/build/layout/pawgap_trim
file mkdir $gds_dir $work_dir
cd $work_dir

drc off
snap internal
cellname create pawgap_trim
load pawgap_trim
select top cell

# Device cells
# Every device has one row of gate contacts on top, so its pad lies 0.375 um
# above the origin and its channel 0.095 um below it.
set w 0.5
set stub_half 0.22
set opts {nf 1 topc 1 botc 0 doports 0 guard 0}
set unit_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 40 {*}$opts]
set cascode_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 5 {*}$opts]
set switch_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 0.5 {*}$opts]
load pawgap_trim

# Column of units, top to bottom
# Bits 4 to 0 by number, A and B the fixed units to sb and vb, D a dummy.
# Every group has its centroid on row 0. Bit 0 takes row 0, the other groups
# take mirrored pairs, and rows 1 to 3 hold a triple of dummies and a triple
# of B that each sum to zero, because B has an odd count.
set column_order {
    D
    A 4 B 3 A 4 B 2 A 4 3 B A 4 A 4 B 1 3 A 4 B
    D D
    A 4 2 3 B A 4 B D D
    0
    B B D 4 A B 3 2 4 A
    D D
    B 4 A 3 1 B 4 A 4 A B 3 4 A 2 B 4 A 3 B 4 A
    D
}
set pitch 1.4
set rows [llength $column_order]
set half_rows [expr {($rows - 1) / 2}]

# Rows above 11 and below -11 move out by 3 um to make room for a tie row
# between two dummy rows
set tie_after 11
set tie_gap 3.0
proc row_y {k} {
    global pitch tie_after tie_gap
    set y [expr {$k * $pitch}]
    if {abs($k) > $tie_after} {
        set y [expr {$y + ($k > 0 ? $tie_gap : -$tie_gap)}]
    }
    return $y
}
set y_top [row_y $half_rows]
set y_bottom [row_y -$half_rows]
set y_tie [expr {($tie_after + 0.5) * $pitch + $tie_gap / 2.0}]
set ring_top [expr {$y_top + 2.8}]

# Columns, um
set x_unit 0.0
set x_cascode 32.5
set x_source -20.57
set x_pg -6.0
set x_unit_dummy 6.0
set x_pc 31.3
set x_cascode_dummy 33.7
set unit_drain 20.09
set cascode_source 29.91
set cascode_drain 35.09

# Tracks between units and cascodes, and right of the cascodes
array set u_track {4 23.2 3 24.0 2 24.8 1 25.6 0 26.4 A 27.2 B 28.0 D 28.8}
array set s_track {4 37.5 A 39.5 3 41.5 B 43.5 2 45.5 D 47.5 1 49.5 0 53.5}
array set unit_name {A ub1 B ub2}
array set cascode_name {A cb1 B cb2}
array set count {}

puts "pawgap_trim: $rows rows of units and cascodes"
set row 0
foreach group $column_order {
    set y [row_y [expr {$half_rows - $row}]]
    set index [incr count($group)]
    if {$group eq "D"} {
        set unit_instance MD$index
        set cascode_instance MDC$index
    } elseif {[info exists unit_name($group)]} {
        set unit_instance XM$unit_name($group)_$index
        set cascode_instance XM$cascode_name($group)_$index
    } else {
        set unit_instance XMu${group}_$index
        set cascode_instance XMc${group}_$index
    }
    cascode_row $unit_instance $cascode_instance $y $u_track($group) $s_track($group) [expr {$group eq "D"}]
    incr row
}

# Unit sources on one Metal2 strap
set y_low [expr {$y_bottom - 0.5}]
set y_high [expr {$y_top + 0.5}]
rect m2 [expr {$x_source - 0.28}] $y_low [expr {$x_source + 0.28}] [expr {$ring_top + 0.05}]

# Gate straps and tracks
track $x_pg $y_low $y_high 0.6
track $x_pc $y_low $y_high 0.5
foreach net {4 3 2 1 0 A B} {
    track $u_track($net) $y_low $y_high
}
foreach net {A B} {
    track $s_track($net) $y_low $y_high
}

# Switch pairs below the array, Msa to sa and Msb to va
puts "pawgap_trim: switch pairs"
set y_switch [expr {$y_bottom - 4.5}]
set y_sa [expr {$y_switch + 1.5}]
set y_va [expr {$y_switch - 1.5}]
set y_pins [expr {$y_switch - 2.5}]
foreach bit {4 3 2 1 0} {
    set x $s_track($bit)
    set x_a [expr {$x - 0.9}]
    set x_b [expr {$x + 0.9}]
    device XMsa$bit $switch_cell $x_a $y_switch
    device XMsb$bit $switch_cell $x_b $y_switch
    track $x [expr {$y_switch - 0.3}] $y_high

    # Shared source to the bit's track
    stub [expr {$x - 0.56}] [expr {$x + 0.56}] $y_switch $x $stub_half

    # Msa drain up to sa, Msb drain down to va
    rect m2 [expr {$x - 1.75}] [expr {$y_switch - 0.315}] [expr {$x - 1.24}] [expr {$y_switch + 0.125}]
    rect m2 [expr {$x - 1.75}] [expr {$y_switch - 0.315}] [expr {$x - 1.45}] [expr {$y_sa + 0.2}]
    rect m2 [expr {$x + 1.24}] [expr {$y_va - 0.2}] [expr {$x + 1.54}] [expr {$y_switch + 0.125}]

    # Gates down to their pins on Metal3
    foreach gate_x [list $x_a $x_b] {
        rect m2 [expr {$gate_x - 0.14}] [expr {$y_switch + 0.23}] [expr {$gate_x + 0.14}] [expr {$y_switch + 0.85}]
        cut via2 $gate_x [expr {$y_switch + 0.6}] 0.1
        track $gate_x $y_pins [expr {$y_switch + 0.8}] 0.3
    }
}
set x_first [expr {$s_track(4) - 1.75}]
set x_last [expr {$s_track(0) + 1.54}]
rect m2 $x_first [expr {$y_sa - 0.2}] [expr {$s_track(0) - 1.45}] [expr {$y_sa + 0.2}]
rect m2 [expr {$s_track(4) + 1.24}] [expr {$y_va - 0.2}] $x_last [expr {$y_va + 0.2}]

# Well, its tie ring and a tie strip between units and cascodes
set ring_left -23.1
set ring_right 57.2
set ring_bottom [expr {$y_pins - 1.5}]
rect nwell [expr {$ring_left - 0.7}] [expr {$ring_bottom - 0.7}] [expr {$ring_right + 0.7}] [expr {$ring_top + 0.7}]
ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top
tie nsd nsc 21.8 $ring_bottom 22.4 $ring_top

# Tie rows across the units keep every channel within 20 um of a tie
foreach y [list $y_tie -$y_tie [expr {$y_bottom - 2.5}]] {
    tie nsd nsc $ring_left [expr {$y - 0.3}] 22.4 [expr {$y + 0.3}]
}

# Dummy tracks and the source strap to the top of the ring
set y_drop [expr {$ring_top + 0.3}]
dummy_drops [list $x_unit_dummy $x_cascode_dummy] [list $u_track(D) $s_track(D)] $y_low $y_drop
cut via1 $x_source [expr {$ring_top - 0.3}]

# Substrate ring
set sub_left [expr {$ring_left - 2.8}]
set sub_right [expr {$ring_right + 2.8}]
set sub_bottom [expr {$ring_bottom - 2.8}]
set sub_top [expr {$ring_top + 2.8}]
ring psd psc $sub_left $sub_bottom $sub_right $sub_top

# Ports on the top cell
puts "pawgap_trim: ports"
set y_gate_label [expr {$y_pins + 0.2}]
set pins {}
foreach bit {4 3 2 1 0} {
    lappend pins t$bit m3 [expr {$s_track($bit) + 0.9}] $y_gate_label
}
foreach bit {4 3 2 1 0} {
    lappend pins t${bit}_b m3 [expr {$s_track($bit) - 0.9}] $y_gate_label
}
set y_label [expr {$y_low + 0.3}]
lappend pins \
    sa m2 [expr {$x_first + 0.5}] $y_sa \
    sb m3 $s_track(A) $y_label \
    va m2 [expr {$x_last - 0.5}] $y_va \
    vb m3 $s_track(B) $y_label \
    pg m3 $x_pg $y_label \
    pc m3 $x_pc $y_label \
    vdd m2 $x_source $y_label \
    vss m1 [expr {$sub_left + 0.05}] 0.0
port_labels $pins

# Write the GDS
select top cell
save pawgap_trim
gds write $gds_dir/pawgap_trim.gds
puts "pawgap_trim: wrote $gds_dir/pawgap_trim.gds"
quit -noprompt
