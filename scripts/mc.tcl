#!/usr/bin/env tclsh
# Mismatch run of the trim search at typical

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh scripts/mc.tcl FIRST_SEED COUNT"
    exit 2
}
lassign $argv first count
set root [pwd]
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set groups all
if {[info exists env(PAWGAP_MISMATCH)]} {
    set groups [string map {, _} $env(PAWGAP_MISMATCH)]
}
set folder [file join $root build mc $groups]
file mkdir $folder

# Gather the core cells into one netlist
set netlist [file join $folder cells.spice]
set sink [open $netlist w]
foreach cell {mirror npn res trim lvshift start ready} {
    set path [file join $root build netlist pawgap_$cell.spice]
    if {![file readable $path]} {
        puts stderr "mc: $path missing, run make netlist"
        exit 1
    }
    set source [open $path]
    puts $sink [read $source]
    close $source
}
close $sink

# Give ngspice the kit's start-up file
file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit [file join $folder .spiceinit]
set env(SPICE_USERINIT_DIR) $folder
set env(PDK) ihp-sg13g2

set table [open [file join $folder results.csv] w]
puts $table "seed,trim_code,clamp_offset_mv,vref_v,vref_raw_err_pct,vref_err_pct"
set worst 0.0
set failed 0
for {set seed $first} {$seed < $first + $count} {incr seed} {
    set run [file join $folder seed_$seed]
    file mkdir $run
    set header [file join $run header.spice]
    set out [open $header w]
    puts $out "* tt sample seed $seed"
    puts $out ".lib $models/cornerMOSlv.lib mos_tt_mismatch"
    puts $out ".lib $models/cornerMOShv.lib mos_tt_mismatch"
    puts $out ".lib $models/cornerRES.lib res_typ_mismatch"
    puts $out ".lib $models/cornerCAP.lib cap_typ_mismatch"
    puts $out ".lib $models/cornerHBT.lib hbt_typ_mismatch"
    puts $out ".option seed=$seed method=gear reltol=1e-4 num_threads=1"
    puts $out ".temp 27\n.param vdd=3.3\n.param dvdd=1.2"
    close $out
    set env(SIGNOFF_DIR) $run
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DVDD) 1.2

    # Run the bench and keep its figures
    puts stderr "mc: seed $seed"
    if {[catch {exec tclsh [file join $root benches trim.tcl] 2>@stderr} output]} {
        puts stderr "mc: seed $seed failed: $output"
        incr failed
        continue
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set row $seed
    foreach name {trim_code clamp_offset_mv vref_v vref_raw_err_pct vref_err_pct} {
        if {![dict exists $figures $name]} {
            puts stderr "mc: seed $seed printed no $name"
            exit 1
        }
        append row ,[dict get $figures $name]
    }
    puts $table $row
    flush $table
    set worst [expr {max($worst, [dict get $figures vref_err_pct])}]
}
close $table
puts "mc: results in build/mc/$groups/results.csv"
puts [format "worst vref_err_pct = %.4f" $worst]
puts "failed samples = $failed"
exit [expr {$failed > 0}]
