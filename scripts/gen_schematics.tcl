#!/usr/bin/env tclsh
# Schematic writer for the trim and slope arrays

set pin_offsets {
    pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
}

set symbols {
    hv_pmos {sg13g2_pr/sg13_hv_pmos.sym pmos {model=sg13_hv_pmos spiceprefix=X ng=1 m=1}}
}

# Write one cell: devices in columns of four, ports at the right
proc write_cell {path title devices ports} {
    global pin_offsets symbols
    set out [open $path w]
    puts $out "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $out "T {regular array typed out by scripts/gen_schematics.tcl, edit that file} -40 -220 0 0 0.25 0.25 {}"
    puts $out "T {$title} -40 -180 0 0 0.4 0.4 {}"
    set index 0
    set label 0
    foreach device $devices {
        lassign $device kind name props nets comment
        lassign [dict get $symbols $kind] symbol shape defaults
        set x [expr {($index % 4) * 400}]
        set y [expr {($index / 4) * 260}]
        incr index
        puts $out "C {$symbol} $x $y 0 0 {name=$name $props $defaults}"
        if {$comment ne ""} {
            puts $out "T {$comment} [expr {$x + 40}] [expr {$y - 70}] 0 0 0.2 0.2 {}"
        }
        foreach {pin offset} [dict get $pin_offsets $shape] net $nets {
            lassign $offset dx dy
            set flip [expr {$dx < 0 ? 0 : 1}]
            puts $out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] lab=$net}"
        }
    }
    set y -100
    set number 0
    foreach port $ports {
        puts $out "C {iopin.sym} 1800 $y 0 0 {name=p[incr number] lab=$port}"
        incr y 20
    }
    close $out
    puts "wrote $path"
}

# Trim DAC
set devices {}
foreach bit {4 3 2 1 0} {
    set top [expr {(1 << $bit) - 1}]
    lappend devices [list hv_pmos Mu$bit\[$top:0\] {w=0.5u l=40u} [list u$bit pg vdd vdd] \
        [expr {$bit == 4 ? "unit 1/270 of M1, about 10 nA, one LSB about 0.11 mV on Rt" : ""}]]
    lappend devices [list hv_pmos Mc$bit\[$top:0\] {w=0.5u l=5u} [list s$bit pc u$bit vdd] \
        [expr {$bit == 4 ? "cascode from pc holds the unit drain in either position" : ""}]]
    lappend devices [list hv_pmos Msa$bit {w=0.5u l=0.5u} [list sa t${bit}_b s$bit vdd] \
        [expr {$bit == 4 ? "bit 1 steers through Rta, which lowers va" : ""}]]
    lappend devices [list hv_pmos Msb$bit {w=0.5u l=0.5u} [list va t$bit s$bit vdd] \
        [expr {$bit == 4 ? "minimum switch keeps charge injection low" : ""}]]
}
lappend devices {hv_pmos Mub1[15:0] {w=0.5u l=40u} {ub1 pg vdd vdd} "branch B: 16 units through Rtb"}
lappend devices {hv_pmos Mcb1[15:0] {w=0.5u l=5u} {sb pc ub1 vdd} ""}
lappend devices {hv_pmos Mub2[14:0] {w=0.5u l=40u} {ub2 pg vdd vdd} "branch B: 15 units into vb"}
lappend devices {hv_pmos Mcb2[14:0] {w=0.5u l=5u} {vb pc ub2 vdd} ""}
write_cell xschem/pawgap_trim.sch "5-bit steered trim current" $devices \
    {t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b sa sb va vb pg pc vdd vss}

# Slope DAC
set devices {}
foreach bit {5 4 3 2 1 0} {
    set top [expr {(1 << $bit) - 1}]
    lappend devices [list hv_pmos Mu$bit\[$top:0\] {w=1u l=39.5u} [list u$bit pg vdd vdd] \
        [expr {$bit == 5 ? "unit about 1/184 of M1, about 3.6 ppm/C of slope at code 0; 39.5 um2, so that the 63 units add only 2500 um2 of gate to pg" : ""}]]
    lappend devices [list hv_pmos Mc$bit\[$top:0\] {w=1u l=5u} [list c$bit pc u$bit vdd] \
        [expr {$bit == 5 ? "cascode at the current density of M1c, so the unit sees the drain voltage of M1" : ""}]]
    lappend devices [list hv_pmos Ms$bit {w=1u l=1u} [list vb s${bit}_b c$bit vdd] \
        [expr {$bit == 5 ? "bit 1 adds its units to Q2; bit 0 leaves them without current" : ""}]]
}
write_cell xschem/pawgap_slope.sch "6-bit slope current into Q2" $devices \
    {s5_b s4_b s3_b s2_b s1_b s0_b vb pg pc vdd vss}
