# Drawing primitives of the layout scripts

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Place a generated device at (x, y)
proc device {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Cut of a given via type, centred
proc cut {layer x y {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tie strip: diffusion, contacts and Metal1
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}

# Tie ring of four strips
proc ring {diff cont x1 y1 x2 y2 {width 0.6}} {
    tie $diff $cont $x1 $y1 [expr {$x1 + $width}] $y2
    tie $diff $cont [expr {$x2 - $width}] $y1 $x2 $y2
    tie $diff $cont $x1 $y1 $x2 [expr {$y1 + $width}]
    tie $diff $cont $x1 [expr {$y2 - $width}] $x2 $y2
}

# Metal1 tie ring to a Metal3 line through a Metal2 pad
proc ring_drop {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.95}] [expr {$x + 0.3}] [expr {$y + 0.35}]
    cut via1 $x [expr {$y - 0.6}]
    cut via2 $x $y
}

# Port label on the top cell
proc port_label {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Vertical track on Metal3
proc track {x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal2 stub across a device row, with a Via2 onto the track at x
# The channel of a device with one row of gate contacts on top lies 0.095 um
# below its origin; the stub is centred there, half as wide as its strips.
proc stub {x1 x2 y x half} {
    set centre [expr {$y - 0.095}]
    rect m2 $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]
    cut via2 $x $centre 0.15
}

# Via2 from the gate pad of a device of width w onto the strap at x
# The pad centre lies w/2 + 0.125 um above the device origin.
proc gate_via {x y w {half 0.3}} {
    set pad [expr {$y + $w / 2.0 + 0.125}]
    rect via2 [expr {$x - $half}] [expr {$pad - 0.1}] [expr {$x + $half}] [expr {$pad + 0.1}]
}

# One row of a column of cascoded current units
# Places the unit and its cascode at y, joins the unit drain to the cascode
# source and to the track at u_x, the cascode drain to the track at c_x, and
# ties both gates to the pg and pc straps, or a dummy's gates to its own.
# The column geometry comes from the calling script's variables.
proc cascode_row {unit_instance cascode_instance y u_x c_x dummy} {
    global unit_cell cascode_cell x_unit x_cascode w stub_half
    global unit_drain cascode_source cascode_drain
    global x_pg x_pc x_unit_dummy x_cascode_dummy
    device $unit_instance $unit_cell $x_unit $y
    device $cascode_instance $cascode_cell $x_cascode $y
    stub $unit_drain $cascode_source $y $u_x $stub_half
    stub $cascode_drain [expr {$c_x + 0.3}] $y $c_x $stub_half
    if {$dummy} {
        gate_via $x_unit_dummy $y $w
        gate_via $x_cascode_dummy $y $w 0.2
    } else {
        gate_via $x_pg $y $w
        gate_via $x_pc $y $w 0.2
    }
}

# Dummy gate straps and dummy drain tracks, each dropped onto the tie ring
proc dummy_drops {straps tracks y_low y_drop} {
    foreach x $straps {
        track $x $y_low [expr {$y_drop + 0.25}] 0.6
    }
    foreach x $tracks {
        track $x $y_low [expr {$y_drop + 0.25}]
    }
    foreach x [concat $straps $tracks] {
        ring_drop $x $y_drop
    }
}

# Label a list of ports {name layer x y ...}, numbered in order
proc port_labels {pins} {
    set index 1
    foreach {name layer x y} $pins {
        port_label $name $layer $x $y $index
        incr index
    }
}
