# pawgap_slope layout

set root [pwd]
source $root/layout/draw.tcl
set gds_dir $root/build/gds
set work_dir $root/build/layout/pawgap_slope
file mkdir $gds_dir $work_dir
cd $work_dir

drc off
snap internal
cellname create pawgap_slope
load pawgap_slope
select top cell

# Device cells
# One row of gate contacts on top puts the pad 0.625 um above the origin and
# the channel centre 0.095 um below it.
set w 1
set stub_half 0.3
set opts {nf 1 topc 1 botc 0 doports 0 guard 0}
set unit_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 39.5 {*}$opts]
set cascode_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 5 {*}$opts]
set switch_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 1 {*}$opts]
load pawgap_slope

# Column of units, top half
# Bits 5 to 1 by number, D a dummy. The lower half mirrors the upper one
# about row 0, which holds the single unit of bit 0, so every bit has its
# centroid on row 0. The order also gives bits 5 to 2 the same mean squared
# distance from row 0 within 1 %.
set upper {
    D
    5 5 3 4 5 4 2
    D D
    5 4 5 4 5 1 5 5 5 3
    D D
    3 4 5 5 4 5 3 5 5 5
    D D
    4 5 4 2
}
set column_order [concat $upper 0 [lreverse $upper]]
set pitch 1.8
set rows [llength $column_order]
set half_rows [expr {($rows - 1) / 2}]

# A tie row crosses the column in a 3 um gap above each listed row and
# below its mirror, each gap between two dummy rows
set tie_after {5 17 29}
set tie_gap 3.0
proc row_y {k} {
    global pitch tie_after tie_gap
    set y [expr {abs($k) * $pitch}]
    foreach row $tie_after {
        if {abs($k) > $row} {
            set y [expr {$y + $tie_gap}]
        }
    }
    return [expr {$k < 0 ? -$y : $y}]
}
set y_top [row_y $half_rows]
set y_bottom [row_y -$half_rows]
set ring_top [expr {$y_top + 3.3}]

# Columns, um
set x_unit 0.0
set x_cascode 31.45
set x_source -20.32
set x_pg -6.0
set x_unit_dummy 6.0
set x_pc 30.25
set x_cascode_dummy 32.65
set unit_drain 19.84
set cascode_source 28.86
set cascode_drain 34.04

# Tracks between units and cascodes, and right of the cascodes
array set u_track {5 22.95 4 23.75 3 24.55 2 25.35 1 26.15 0 26.95 D 27.75}
array set c_track {D 36.65 5 38.65 4 41.05 3 43.45 2 45.85 1 48.25 0 50.65}
set bits {5 4 3 2 1 0}
array set count {}

puts "pawgap_slope: $rows rows of units and cascodes"
set row 0
foreach group $column_order {
    set y [row_y [expr {$half_rows - $row}]]
    set index [incr count($group)]
    if {$group eq "D"} {
        set unit_instance MD$index
        set cascode_instance MDC$index
    } else {
        set unit_instance XMu${group}_$index
        set cascode_instance XMc${group}_$index
    }
    cascode_row $unit_instance $cascode_instance $y $u_track($group) $c_track($group) [expr {$group eq "D"}]
    incr row
}

# Unit sources on one Metal2 strap
set y_low [expr {$y_bottom - 1.5}]
set y_high [expr {$y_top + 1.5}]
rect m2 [expr {$x_source - 0.28}] $y_low [expr {$x_source + 0.28}] [expr {$ring_top + 0.05}]

# Gate straps and tracks
track $x_pg $y_low $y_high 0.6
track $x_pc $y_low $y_high 0.5
foreach bit $bits {
    track $u_track($bit) $y_low $y_high
}

# Switches below the column, one under the track of each bit
# Each switch sits with its source strip under the track, drain down to the
# vb bus and gate down to its pin on Metal3.
puts "pawgap_slope: switches"
set y_switch [expr {$y_bottom - 5.0}]
set y_vb [expr {$y_switch - 1.7}]
set y_pins [expr {$y_vb - 1.2}]
foreach bit $bits {
    set x $c_track($bit)
    set x_switch [expr {$x + 0.69}]
    device XMs$bit $switch_cell $x_switch $y_switch
    track $x [expr {$y_switch - 0.35}] $y_high

    # Widen the source strip for its Via2
    rect m2 [expr {$x - 0.2}] [expr {$y_switch - 0.55}] [expr {$x + 0.2}] [expr {$y_switch + 0.15}]
    cut via2 $x [expr {$y_switch - 0.2}] 0.15

    # Run the drain down to vb
    rect m2 [expr {$x_switch + 0.59}] [expr {$y_vb - 0.2}] [expr {$x_switch + 0.89}] [expr {$y_switch + 0.2}]

    # Take the gate down to its pin
    rect m2 [expr {$x_switch - 0.2}] [expr {$y_switch + 0.48}] [expr {$x_switch + 0.2}] [expr {$y_switch + 1.1}]
    cut via2 $x_switch [expr {$y_switch + 0.85}] 0.15
    track $x_switch $y_pins [expr {$y_switch + 1.0}] 0.3
}
set x_first [expr {$c_track(5) + 1.28}]
set x_last [expr {$c_track(0) + 1.58}]
rect m2 $x_first [expr {$y_vb - 0.2}] $x_last [expr {$y_vb + 0.2}]

# Well, its tie ring and a tie strip between units and cascodes
set ring_left -22.85
set ring_right 54.45
set ring_bottom [expr {$y_pins - 1.5}]
rect nwell [expr {$ring_left - 0.7}] [expr {$ring_bottom - 0.7}] [expr {$ring_right + 0.7}] [expr {$ring_top + 0.7}]
ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top
tie nsd nsc 21.55 $ring_bottom 22.15 $ring_top

# Add tie rows across the units
# Tie rows across the column keep every channel well inside the 20 um of LU.a.
foreach row $tie_after {
    set y [expr {[row_y $row] + ($pitch + $tie_gap) / 2.0}]
    foreach side {1 -1} {
        set y_tie [expr {$side * $y}]
        tie nsd nsc $ring_left [expr {$y_tie - 0.3}] 22.15 [expr {$y_tie + 0.3}]
    }
}

# Dummy tracks and the source strap to the top of the ring
set y_drop [expr {$ring_top + 0.3}]
dummy_drops [list $x_unit_dummy $x_cascode_dummy] [list $u_track(D) $c_track(D)] $y_low $y_drop
cut via1 $x_source [expr {$ring_top - 0.3}]

# Substrate ring
set sub_left [expr {$ring_left - 2.8}]
set sub_right [expr {$ring_right + 2.8}]
set sub_bottom [expr {$ring_bottom - 2.8}]
set sub_top [expr {$ring_top + 2.8}]
ring psd psc $sub_left $sub_bottom $sub_right $sub_top

# Ports on the top cell
puts "pawgap_slope: ports"
set pins {}
foreach bit $bits {
    lappend pins s${bit}_b m3 [expr {$c_track($bit) + 0.69}] [expr {$y_pins + 0.2}]
}
set y_label [expr {$y_low + 0.3}]
lappend pins \
    vb m2 [expr {$x_first + 0.5}] $y_vb \
    pg m3 $x_pg $y_label \
    pc m3 $x_pc $y_label \
    vdd m2 $x_source $y_label \
    vss m1 [expr {$sub_left + 0.05}] 0.0
port_labels $pins

# Write the GDS
select top cell
save pawgap_slope
gds write $gds_dir/pawgap_slope.gds
puts "pawgap_slope: wrote $gds_dir/pawgap_slope.gds"
quit -noprompt
