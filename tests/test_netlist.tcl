# Netlist lookup tests

source [file join $::root tcl netlist.tcl]
set path [file join $::root tests cases mirror_netlists.spice]

case "devices of a schematic and an extracted cell" {
    set schematic [netlist::devices $path clamp_schematic]
    check_equal [llength $schematic] 3 "schematic count"
    check_equal [lindex $schematic 0] {xm5 {da ng va vss} sg13_hv_nmos} "schematic M5"
    check_equal [lindex $schematic 2] {xrb {ng vss vss} rhigh} "schematic resistor"
    set extracted [netlist::devices $path clamp_extracted]
    check_equal [llength $extracted] 6 "extracted count"
    check_equal [lindex $extracted 0] {x0 {db ng vb vss} sg13_hv_nmos} "continued line"
}

case "clamp devices found by their nets in either order" {
    set schematic [netlist::devices $path clamp_schematic]
    check_equal [netlist::mos $schematic sg13_hv_nmos da ng va] {xm5} "schematic M5"
    set extracted [netlist::devices $path clamp_extracted]
    check_equal [netlist::mos $extracted sg13_hv_nmos da ng va] {x1 x2} "extracted M5 fingers"
    check_equal [netlist::mos $extracted sg13_hv_nmos va ng da] {x1 x2} "drain and source swapped"
    check_equal [netlist::mos $extracted sg13_hv_pmos da ng va] {} "wrong model"
}

case "dummies left out of the active devices" {
    set extracted [netlist::devices $path clamp_extracted]
    check_equal [netlist::active_mos $extracted] {{x0 sg13_hv_nmos} {x1 sg13_hv_nmos} {x2 sg13_hv_nmos} {x4 sg13_hv_nmos}} "active"
}

case "netlist lookup rejects missing and garbled input" {
    check_error "devices: */nowhere.spice: missing" {netlist::devices [file join $::root tests cases nowhere.spice] clamp_schematic}
    check_error "devices: *: no subcircuit nokit_cell" {netlist::devices $path nokit_cell}
    check_error "devices: *: subcircuit clamp_open has no .ends" {netlist::devices $path clamp_open}
}
