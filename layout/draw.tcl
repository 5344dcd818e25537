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
