# pawgap_res layout

# Totals from the schematic, um
set rhigh_width 4.7
set rsil_width 1.0
array set total {
    r0h 246.0
    r1h 1097.9
    routh 389.1
    rtah 30.76
    rtbh 30.76
    r0s 114.95
    r1s 10199.0
    routs 3614.0
    rtas 747.5
    rtbs 747.5
}

# Segments and spacing, um
set rhigh_segment 50.0
set rsil_segment 100.0
set rhigh_gap 1.0
set rsil_gap 0.8
set rhigh_dummies 1
set rsil_dummies 2
set track_width 0.5
set track_pitch 1.5
set ring_width 0.6
set clearance 1.5

# Poly beyond the body and the end pad, as the kit's generator draws them
array set end_poly {rhigh 0.43 rsil 0.35}
array set pad_near {rhigh 0.2 rsil 0.12}
array set pad_far {rhigh 0.36 rsil 0.28}
array set drop_width {rhigh 1.0 rsil 0.5}

# Nets at the two ends of each chain, left end first
array set chain_nets {
    r0h {va r0m}
    r1h {va r1m}
    routh {vref routm}
    rtah {sa rtam}
    rtbh {sb rtbm}
    r0s {q1 r0m}
    r1s {vss r1m}
    routs {vss routm}
    rtas {va rtam}
    rtbs {vb rtbm}
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc point {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Count the segments of common length that a total needs
proc segment_count {length unit} {
    return [expr {int(ceil($length / $unit - 1e-6))}]
}

# Order the segments so that each resistor is mirrored about the centre
proc interleave {names counts} {
    set half_total 0
    foreach name $names count $counts {
        set half($name) [expr {$count / 2}]
        set placed($name) 0
        incr half_total $half($name)
    }
    set left {}
    for {set position 1} {$position <= $half_total} {incr position} {
        set best ""
        set best_lag -1e9
        foreach name $names {
            if {$placed($name) >= $half($name)} {
                continue
            }
            set lag [expr {double($position) * $half($name) / $half_total - $placed($name)}]
            if {$lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        lappend left $best
        incr placed($best)
    }

    # Give the centre to the first odd resistor and flank it with the others in turn
    # A matched pair of single segments, listed one after the other, then stands mirrored.
    set centre {}
    set before 0
    foreach name $names count $counts {
        if {$count % 2 == 0} {
            continue
        }
        if {$before} {
            set centre [linsert $centre 0 $name]
        } else {
            lappend centre $name
        }
        set before [expr {!$before}]
    }
    return [concat $left $centre [lreverse $left]]
}

# Lay out one array as a list of {name x length}, dummies at both ends
proc plan_array {names unit width gap dummies} {
    global total
    set counts {}
    foreach name $names {
        set count [segment_count $total($name) $unit]
        set shortfall($name) [snap [expr {$count * $unit - $total($name)}]]
        lappend counts $count
    }
    set order [concat [lrepeat $dummies dummy] [interleave $names $counts] [lrepeat $dummies dummy]]
    set pitch [expr {$width + $gap}]
    set centre [expr {([llength $order] - 1) / 2.0}]

    # Take the shortfall from the innermost segment, or share it in the innermost mirrored pair
    foreach item $order {
        lappend lengths $unit
    }
    foreach name $names {
        set inner {}
        set best 1e9
        set index 0
        foreach item $order {
            set distance [expr {abs($index - $centre)}]
            if {$item eq $name && $distance < $best - 1e-6} {
                set best $distance
                set inner [list $index]
            } elseif {$item eq $name && abs($distance - $best) < 1e-6} {
                lappend inner $index
            }
            incr index
        }
        if {[llength $inner] == 2} {
            set half [expr {round(50 * $shortfall($name)) / 100.0}]
            lset lengths [lindex $inner 0] [snap [expr {$unit - $half}]]
            lset lengths [lindex $inner 1] [snap [expr {$unit - ($shortfall($name) - $half)}]]
        } else {
            lset lengths [lindex $inner 0] [snap [expr {$unit - $shortfall($name)}]]
        }
    }

    set plan {}
    set index 0
    foreach item $order length $lengths {
        lappend plan [list $item [expr {($index - $centre) * $pitch}] $length]
        incr index
    }
    return $plan
}

# Place the kit's resistors with their bodies starting at y_body
proc place_array {device plan width y_body} {
    global end_poly
    set index 0
    foreach segment $plan {
        lassign $segment name x length
        point [expr {$x - $width / 2.0}] [expr {$y_body - $end_poly($device)}]
        magic::gencell sg13g2::$device ${device}_${name}_$index w $width l $length \
            m 1 nx 1 guard 0 bar 0 vias 0 doports 0 snake 0
        incr index
    }
}

# Drop a pad of one segment to a track in Metal1 and via up to Metal2
proc drop {device x y_pad y_track} {
    global drop_width track_width
    set half [expr {$drop_width($device) / 2.0}]
    set edge [expr {$y_track > $y_pad ? $y_track + $track_width / 2.0 : $y_track - $track_width / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y_pad, $edge)}] [expr {$x + $half}] [expr {max($y_pad, $edge)}]
    set cut_span [expr {$drop_width($device) > 0.8 ? 0.305 : 0.1}]
    rect via1 [expr {$x - $cut_span}] [expr {$y_track - 0.1}] [expr {$x + $cut_span}] [expr {$y_track + 0.1}]
}

proc track {device x1 x2 y} {
    global track_width drop_width
    set half [expr {$track_width / 2.0}]
    set reach [expr {max($half, $drop_width($device) / 2.0)}]
    rect metal2 [expr {min($x1, $x2) - $reach}] [expr {$y - $half}] [expr {max($x1, $x2) + $reach}] [expr {$y + $half}]
}

# Join the segments of each resistor in series and bring both ends out
proc wire_array {device plan names y_body top_track bottom_track} {
    global pad_near track_pitch chain_nets exits left_x right_x
    set track_index 0
    foreach name $names {
        set top_y [expr {$top_track + $track_index * $track_pitch}]
        set bottom_y [expr {$bottom_track - $track_index * $track_pitch}]
        set xs {}
        set tops {}
        foreach segment $plan {
            lassign $segment item x length
            if {$item eq $name} {
                lappend xs $x
                lappend tops [expr {$y_body + $length}]
            }
        }
        set bottom_pad [expr {$y_body - $pad_near($device)}]
        set count [llength $xs]
        for {set index 0} {$index < $count - 1} {incr index} {
            set x1 [lindex $xs $index]
            set x2 [lindex $xs [expr {$index + 1}]]
            if {$index % 2 == 0} {
                drop $device $x1 [expr {[lindex $tops $index] + $pad_near($device)}] $top_y
                drop $device $x2 [expr {[lindex $tops [expr {$index + 1}]] + $pad_near($device)}] $top_y
                track $device $x1 $x2 $top_y
            } else {
                drop $device $x1 $bottom_pad $bottom_y
                drop $device $x2 $bottom_pad $bottom_y
                track $device $x1 $x2 $bottom_y
            }
        }

        # First segment leaves from its bottom to the left
        lassign $chain_nets($name) left_net right_net
        set first [lindex $xs 0]
        drop $device $first $bottom_pad $bottom_y
        track $device $first $left_x($left_net) $bottom_y
        lappend exits($left_net) [list $left_x($left_net) $bottom_y]

        # Last segment leaves from its free end to the right
        set last [lindex $xs end]
        if {$count % 2} {
            set y_exit $top_y
            drop $device $last [expr {[lindex $tops end] + $pad_near($device)}] $top_y
        } else {
            set y_exit $bottom_y
            drop $device $last $bottom_pad $bottom_y
        }
        track $device $last $right_x($right_net) $y_exit
        lappend exits($right_net) [list $right_x($right_net) $y_exit]
        incr track_index
    }
}

# Tie dummy pads to the nearest side of the ring
proc tie_dummies {device plan width y_body ring_left ring_right} {
    global pad_near pad_far ring_width
    foreach segment $plan {
        lassign $segment item x length
        if {$item ne "dummy"} {
            continue
        }
        if {$x < 0} {
            set x1 [expr {$ring_left + $ring_width / 2.0}]
            set x2 [expr {$x + $width / 2.0 - 0.02}]
        } else {
            set x1 [expr {$x - $width / 2.0 + 0.02}]
            set x2 [expr {$ring_right - $ring_width / 2.0}]
        }
        set top [expr {$y_body + $length}]
        rect metal1 $x1 [expr {$top + $pad_near($device)}] $x2 [expr {$top + $pad_far($device)}]
        rect metal1 $x1 [expr {$y_body - $pad_far($device)}] $x2 [expr {$y_body - $pad_near($device)}]
    }
}

# Draw a ptap bar with its contact row
proc tie_bar {x1 y1 x2 y2} {
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    rect metal1 $x1 $y1 $x2 $y2
    rect psd $x1 $y1 $x2 $y2
    if {$horizontal} {
        set centre [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.15}] [expr {$centre - 0.08}] [expr {$x2 - 0.15}] [expr {$centre + 0.08}]
    } else {
        set centre [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$centre - 0.08}] [expr {$y1 + 0.15}] [expr {$centre + 0.08}] [expr {$y2 - 0.15}]
    }
}

# Measure an array and its tallest segment
proc array_span {plan width} {
    set left [expr {[lindex $plan 0 1] - $width / 2.0}]
    set right [expr {[lindex $plan end 1] + $width / 2.0}]
    set tallest 0
    foreach segment $plan {
        set tallest [expr {max($tallest, [lindex $segment 2])}]
    }
    return [list $left $right $tallest]
}

# Plan both arrays
set rhigh_names {r0h r1h routh rtah rtbh}
set rsil_names {r0s r1s routs rtas rtbs}
set rhigh_plan [plan_array $rhigh_names $rhigh_segment $rhigh_width $rhigh_gap $rhigh_dummies]
set rsil_plan [plan_array $rsil_names $rsil_segment $rsil_width $rsil_gap $rsil_dummies]
foreach {label plan} [list rhigh $rhigh_plan rsil $rsil_plan] {
    set line {}
    foreach segment $plan {
        lappend line "[lindex $segment 0]:[lindex $segment 2]"
    }
    puts "$label array, [llength $plan] segments: [join $line { }]"
}

# Stack rings, tracks and arrays from the bottom
lassign [array_span $rhigh_plan $rhigh_width] rhigh_left rhigh_right rhigh_tallest
lassign [array_span $rsil_plan $rsil_width] rsil_left rsil_right rsil_tallest
set tracks [llength $rhigh_names]
set margin [expr {$clearance + $track_width / 2.0}]

set ring_bottom [expr {$ring_width / 2.0}]
set rsil_bottom_track [expr {$ring_bottom + $ring_width / 2.0 + $margin + ($tracks - 1) * $track_pitch}]
set rsil_body [expr {$rsil_bottom_track + $margin + $end_poly(rsil)}]
set rsil_top_track [expr {$rsil_body + $rsil_tallest + $end_poly(rsil) + $margin}]
set ring_middle [expr {$rsil_top_track + ($tracks - 1) * $track_pitch + $margin + $ring_width / 2.0}]
set rhigh_bottom_track [expr {$ring_middle + $ring_width / 2.0 + $margin + ($tracks - 1) * $track_pitch}]
set rhigh_body [expr {$rhigh_bottom_track + $margin + $end_poly(rhigh)}]
set rhigh_top_track [expr {$rhigh_body + $rhigh_tallest + $end_poly(rhigh) + $margin}]
set ring_top [expr {$rhigh_top_track + ($tracks - 1) * $track_pitch + $margin + $ring_width / 2.0}]

set ring_left [expr {min($rhigh_left, $rsil_left) - 2.0 - $ring_width / 2.0}]
set ring_right [expr {max($rhigh_right, $rsil_right) + 2.0 + $ring_width / 2.0}]

# Place the columns outside the ring, and land vss on the ring itself
# The va column runs down into the rsil array to reach Rta, so q1 stands one pitch further out.
set left_x(vss) $ring_left
set left_x(va) [expr {$ring_left - 2.0}]
set left_x(vref) [expr {$ring_left - 2.0 - $track_pitch}]
set left_x(q1) [expr {$ring_left - 2.0 - $track_pitch}]
set left_x(sa) [expr {$ring_left - 2.0 - 2 * $track_pitch}]
set left_x(vb) [expr {$ring_left - 2.0 - 2 * $track_pitch}]
set left_x(sb) [expr {$ring_left - 2.0 - 3 * $track_pitch}]
set right_x(r0m) [expr {$ring_right + 2.0}]
set right_x(r1m) [expr {$ring_right + 2.0 + $track_pitch}]
set right_x(routm) [expr {$ring_right + 2.0 + 2 * $track_pitch}]
set right_x(rtam) [expr {$ring_right + 2.0 + 3 * $track_pitch}]
set right_x(rtbm) [expr {$ring_right + 2.0 + 4 * $track_pitch}]
set ports {sa sb va vb q1 vref}

# Place the resistors
puts "placing the resistors"
load pawgap_res -silent
drc off
place_array rhigh $rhigh_plan $rhigh_width $rhigh_body
place_array rsil $rsil_plan $rsil_width $rsil_body
load pawgap_res

# Join the segments
puts "wiring the chains"
wire_array rhigh $rhigh_plan $rhigh_names $rhigh_body $rhigh_top_track $rhigh_bottom_track
wire_array rsil $rsil_plan $rsil_names $rsil_body $rsil_top_track $rsil_bottom_track
tie_dummies rhigh $rhigh_plan $rhigh_width $rhigh_body $ring_left $ring_right
tie_dummies rsil $rsil_plan $rsil_width $rsil_body $ring_left $ring_right

# Draw the ptap ring with a bar between the arrays
puts "drawing the substrate ring"
set half_ring [expr {$ring_width / 2.0}]
foreach y [list $ring_bottom $ring_middle $ring_top] {
    tie_bar [expr {$ring_left - $half_ring}] [expr {$y - $half_ring}] [expr {$ring_right + $half_ring}] [expr {$y + $half_ring}]
}
foreach x [list $ring_left $ring_right] {
    tie_bar [expr {$x - $half_ring}] [expr {$ring_bottom - $half_ring}] [expr {$x + $half_ring}] [expr {$ring_top + $half_ring}]
}

# Land each exit on its column, or on the ring for vss
puts "drawing the columns"
foreach net [array names exits] {
    set ys {}
    foreach point $exits($net) {
        lassign $point x y
        lappend ys $y
        if {$net eq "vss"} {
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    if {$net eq "vss"} {
        continue
    }
    set half [expr {$track_width / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    if {$net in $ports} {
        set y1 [expr {$y1 - 2.0}]
        set y2 [expr {$y2 + 2.0}]
    }
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2

    # Label the ports
    if {$net in $ports} {
        point $x [expr {$y2 - 1.0}]
        label $net c metal3
    }
}
point [expr {$ring_left - 0.2}] [expr {($ring_bottom + $ring_middle) / 2.0}]
label vss c metal1

# Write the GDS
file mkdir build/gds
select top cell
puts "writing build/gds/pawgap_res.gds, [box width] by [box height]"
gds write build/gds/pawgap_res.gds
quit -noprompt
