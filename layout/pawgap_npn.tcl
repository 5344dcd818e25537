# pawgap_npn layout

# Array geometry
# The inner 24 by 12 units are 3 by 3 tiles with a Q2 unit in the centre and
# Q1 around it, so both arrays share one centroid. The outer ring is dummies.
set columns 26
set rows 14
set pitch_x 6.7
set pitch_y 7.11
set origin_x 3.35
set origin_y 3.33

set top [expr {$rows * $pitch_y}]
set right [expr {$columns * $pitch_x}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc unit_kind {column row} {
    global columns rows
    if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
        return dummy
    }
    if {($column - 1) % 3 == 1 && ($row - 1) % 3 == 1} {
        return q2
    }
    return q1
}

# Read the kit's npn13G2
# Magic's own npn generator gives GDS that the KLayout deck refuses, so the
# kit's cell is read as is and written back unchanged.
puts "reading the npn13G2 cell"
gds readonly true
gds read $PDKPATH/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load pawgap_npn -silent
drc off

# Place the units
puts "placing [expr {$columns * $rows}] units"
set count(q1) 0
set count(q2) 0
set count(dummy) 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$origin_x + $column * $pitch_x}]
        set y [expr {$origin_y + $row * $pitch_y}]
        set kind [unit_kind $column $row]
        incr count($kind)
        box [um $x] [um $y] [um $x] [um $y]
        getcell npn13G2 child 0 0 parent [um $x] [um $y]

        # Tie the substrate ring with contacts on all four sides
        # Magic reports a PSD mismatch between this cell and the read-only unit
        # for each contact when it writes the GDS; the KLayout deck finds the
        # merged layers clean.
        rect metal1 [expr {$x - 3.05}] [expr {$y - 3.03}] [expr {$x + 3.05}] [expr {$y - 2.73}]
        rect metal1 [expr {$x - 3.05}] [expr {$y + 3.18}] [expr {$x + 3.05}] [expr {$y + 3.48}]
        rect metal1 [expr {$x - 3.05}] [expr {$y - 3.03}] [expr {$x - 2.75}] [expr {$y + 3.48}]
        rect metal1 [expr {$x + 2.75}] [expr {$y - 3.03}] [expr {$x + 3.05}] [expr {$y + 3.48}]
        foreach offset {-2.4 -1.6 -0.8 0 0.8 1.6 2.4} {
            set cx [expr {$x + $offset}]
            rect psc [expr {$cx - 0.08}] [expr {$y - 2.96}] [expr {$cx + 0.08}] [expr {$y - 2.8}]
            rect psc [expr {$cx - 0.08}] [expr {$y + 3.25}] [expr {$cx + 0.08}] [expr {$y + 3.41}]
        }
        foreach offset {-2.08 -1.28 -0.48 0.32 1.12 1.92 2.72} {
            set cy [expr {$y + $offset}]
            rect psc [expr {$x - 2.98}] [expr {$cy - 0.08}] [expr {$x - 2.82}] [expr {$cy + 0.08}]
            rect psc [expr {$x + 2.82}] [expr {$cy - 0.08}] [expr {$x + 2.98}] [expr {$cy + 0.08}]
        }

        # Join the ring to the emitter strap
        foreach cx [list [expr {$x - 0.35}] [expr {$x + 0.15}]] {
            rect via1 $cx [expr {$y - 2.98}] [expr {$cx + 0.2}] [expr {$y - 2.78}]
            rect via1 $cx [expr {$y + 3.23}] [expr {$cx + 0.2}] [expr {$y + 3.43}]
        }

        # Join base and collector beside the emitter
        rect metal1 [expr {$x + 0.9}] [expr {$y - 1.25}] [expr {$x + 1.75}] [expr {$y - 1.01}]
        rect metal1 [expr {$x + 0.9}] [expr {$y + 1.02}] [expr {$x + 1.75}] [expr {$y + 1.26}]
        rect metal1 [expr {$x + 1.35}] [expr {$y - 1.25}] [expr {$x + 1.75}] [expr {$y + 1.26}]

        # Short a dummy's emitter to its base, or take a unit's base up to its track
        if {$kind eq "dummy"} {
            rect metal1 [expr {$x - 0.35}] [expr {$y - 1.25}] [expr {$x + 0.35}] [expr {$y + 1.26}]
        } else {
            set track [expr {$kind eq "q2" ? $y + 0.6 : $y - 0.6}]
            rect metal2 [expr {$x + 1.3}] [expr {$track - 0.3}] [expr {$x + 1.8}] [expr {$track + 0.3}]
            rect via1 [expr {$x + 1.45}] [expr {$track - 0.1}] [expr {$x + 1.65}] [expr {$track + 0.1}]
            rect via2 [expr {$x + 1.45}] [expr {$track - 0.1}] [expr {$x + 1.65}] [expr {$track + 0.1}]
        }
    }
}
puts "placed $count(q2) Q2, $count(q1) Q1 and $count(dummy) dummy units"

# Draw the emitter straps and the vss rails
puts "drawing vss"
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$origin_x + $column * $pitch_x}]
    rect metal2 [expr {$x - 0.6}] -2.0 [expr {$x + 0.6}] [expr {$top + 2.0}]
}
rect metal2 0 -2.0 $right -0.5
rect metal2 0 [expr {$top + 0.5}] $right [expr {$top + 2.0}]

# Run a vb and a q1 track over every inner row
puts "drawing vb and q1"
set vb_left -5.0
set q1_left -3.0
set vb_right [expr {$right + 5.0}]
set q1_right [expr {$right + 3.0}]
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$origin_y + $row * $pitch_y}]
    rect metal3 $vb_left [expr {$y + 0.3}] $vb_right [expr {$y + 0.9}]
    rect metal3 $q1_left [expr {$y - 0.9}] $q1_right [expr {$y - 0.3}]
    foreach x [list $vb_left [expr {$vb_right - 1.0}]] {
        rect via3 [expr {$x + 0.15}] [expr {$y + 0.5}] [expr {$x + 0.35}] [expr {$y + 0.7}]
        rect via3 [expr {$x + 0.65}] [expr {$y + 0.5}] [expr {$x + 0.85}] [expr {$y + 0.7}]
    }
    foreach x [list $q1_left [expr {$q1_right - 1.0}]] {
        rect via3 [expr {$x + 0.15}] [expr {$y - 0.7}] [expr {$x + 0.35}] [expr {$y - 0.5}]
        rect via3 [expr {$x + 0.65}] [expr {$y - 0.7}] [expr {$x + 0.85}] [expr {$y - 0.5}]
    }
}

# Collect the tracks on both sides and join each pair of sides
set first [expr {$origin_y + $pitch_y}]
set last [expr {$origin_y + ($rows - 2) * $pitch_y}]
set vb_rail [expr {$top + 3.0}]
set q1_rail -4.5
foreach x [list $vb_left [expr {$vb_right - 1.0}]] {
    rect metal4 $x [expr {$first + 0.3}] [expr {$x + 1.0}] [expr {$vb_rail + 1.5}]
    rect via3 [expr {$x + 0.15}] [expr {$vb_rail + 0.65}] [expr {$x + 0.35}] [expr {$vb_rail + 0.85}]
    rect via3 [expr {$x + 0.65}] [expr {$vb_rail + 0.65}] [expr {$x + 0.85}] [expr {$vb_rail + 0.85}]
}
foreach x [list $q1_left [expr {$q1_right - 1.0}]] {
    rect metal4 $x [expr {$q1_rail - 1.5}] [expr {$x + 1.0}] [expr {$last - 0.3}]
    rect via3 [expr {$x + 0.15}] [expr {$q1_rail - 0.85}] [expr {$x + 0.35}] [expr {$q1_rail - 0.65}]
    rect via3 [expr {$x + 0.65}] [expr {$q1_rail - 0.85}] [expr {$x + 0.85}] [expr {$q1_rail - 0.65}]
}
rect metal3 $vb_left $vb_rail $vb_right [expr {$vb_rail + 1.5}]
rect metal3 $q1_left [expr {$q1_rail - 1.5}] $q1_right $q1_rail

# Label the ports
box [um [expr {$right / 2}]] [um [expr {$vb_rail + 0.75}]] [um [expr {$right / 2}]] [um [expr {$vb_rail + 0.75}]]
label vb c metal3
box [um [expr {$right / 2}]] [um [expr {$q1_rail - 0.75}]] [um [expr {$right / 2}]] [um [expr {$q1_rail - 0.75}]]
label q1 c metal3
box [um [expr {$right / 2}]] -1.25um [um [expr {$right / 2}]] -1.25um
label vss c metal2

# Write the GDS
file mkdir build/gds
select top cell
puts "writing build/gds/pawgap_npn.gds, [box width] by [box height]"
gds write build/gds/pawgap_npn.gds
quit -noprompt
