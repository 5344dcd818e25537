# Verilog-A model against the extracted core

set root [pwd]
source [file join $root tcl bench.tcl]
source [file join $root tcl netlist.tcl]
source [file join $root tcl model.tcl]
lassign [bench::settings model] folder header cells
foreach name {SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists ::env($name)]} {
        bench::fail model "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
set tref 27.0
set load 10e6

# Codes and temperatures of the fit; the rest are held out
set fit_codes {0 16 31}
set held_codes {8 23}
set temperatures {}
for {set t -40} {$t <= 105} {incr t 5} {
    lappend temperatures $t
}
set sweep "dc temp -40 105 5"

proc fail {message} {
    bench::fail model $message
}

proc table {folder name} {
    set path [file join $folder $name]
    if {[catch {model::read_table $path} table]} {
        fail $table
    }
    return $table
}

proc column {table name path} {
    if {[catch {model::column $table $name $path} values]} {
        fail $values
    }
    return $values
}

# Read the resistor segments and the array units of the schematic
set segments {r0h XR0h rhigh r0s XR0s rsil r1h XR1h rhigh r1s XR1s rsil routh XRouth rhigh routs XRouts rsil}
set path [file join $root build netlist pawgap_res.spice]
if {![file readable $path]} {
    fail "$path: missing (make netlist)"
}
set channel [open $path]
set text [read $channel]
close $channel
foreach {parameter device material} $segments {
    if {![regexp -line "^$device\\s+\\S+\\s+\\S+\\s+\\S+\\s+$material\\s.*\\mw=(\\S+)\\s+l=(\\S+)" $text -> width length]} {
        fail "$path: no $material segment $device"
    }
    set size($parameter) [list $width $length]
}
set path [file join $root build netlist pawgap_npn.spice]
if {[catch {netlist::devices $path pawgap_npn} devices]} {
    fail $devices
}
set units(q1) 0
set units(q2) 0
foreach device $devices {
    lassign $device name nets kind
    if {$kind eq "npn13g2" && $nets eq {q1 q1 vss vss}} {
        incr units(q1)
    } elseif {$kind eq "npn13g2" && $nets eq {vb vb vss vss}} {
        incr units(q2)
    }
}
if {$units(q1) == 0 || $units(q2) == 0} {
    fail "$path: Q1 has $units(q1) and Q2 $units(q2) units"
}
bench::progress model "schematic: Q1 $units(q1) units, Q2 $units(q2), R0 [join $size(r0h) /] rhigh and [join $size(r0s) /] rsil"

# Simulate the npn array and the resistor segments over temperature
# Each segment carries about its current in the core, so its voltage is near
# the one it sees there.
set npn_q2 3e-6
set npn_q1 1e-6
set currents {r0h 1u r0s 1u r1h 2u r1s 2u routh 8.5u routs 8.5u}
set deck "* pawgap model blocks\n.include $header\n.include $cells\n"
append deck "Iq2 0 vb $npn_q2\nIq1 0 q1 $npn_q1\nXnpn vb q1 0 pawgap_npn\n"
foreach {parameter device material} $segments {
    lassign $size($parameter) width length
    append deck "I$parameter 0 $parameter [dict get $currents $parameter]\n"
    append deck "X$parameter $parameter 0 0 $material w=$width l=$length b=0 m=1\n"
}
append deck ".control\nset wr_singlescale\nset wr_vecnames\n$sweep\n"
append deck "wrdata [file join $folder blocks.txt] v(vb) v(q1) [lmap {p d m} $segments {string cat v( $p )}]\n"
append deck ".endc\n.end"
bench::progress model "simulating the npn array and the resistor segments"
bench::run model_blocks $folder $deck
set blocks [table $folder blocks.txt]
set path [file join $folder blocks.txt]
set celsius [column $blocks temp-sweep $path]
if {[llength $celsius] != [llength $temperatures]} {
    fail "block sweep gave [llength $celsius] points, [llength $temperatures] expected"
}

# Fit VBE, dVBE and the resistors
set parameters [model::parameters [list tref $tref q1_units $units(q1) q2_units $units(q2) i_r $npn_q2]]
set vbe [column $blocks v(vb) $path]
set q1 [column $blocks v(q1) $path]
if {[catch {model::fit_vbe $celsius $vbe $tref} npn]} {
    fail $npn
}
set parameters [dict merge $parameters $npn]
set area [expr {double($units(q1)) / $units(q2)}]
set ratios {}
foreach t $celsius a $vbe b $q1 {
    set vt [expr {$model::boltzmann * ($t + $model::kelvin) / $model::charge}]
    lappend ratios [expr {($a - $b) / ($vt * log($area * $npn_q2 / $npn_q1))}]
}
lassign [model::linear_fit [lmap t $celsius {list 1.0 [expr {$t - $tref}]}] $ratios] nf tnf
dict set parameters nf $nf
dict set parameters tnf $tnf
foreach material {h s} {
    set tc1($material) {}
    set tc2($material) {}
}
foreach {parameter device material} $segments {
    set drive [string map {u e-6} [dict get $currents $parameter]]
    set resistance [lmap v [column $blocks v($parameter) $path] {expr {$v / $drive}}]
    if {[catch {model::fit_quadratic $celsius $resistance $tref} fitted]} {
        fail $fitted
    }
    dict set parameters $parameter [dict get $fitted r]
    set letter [expr {$material eq "rhigh" ? "h" : "s"}]
    lappend tc1($letter) [dict get $fitted tc1]
    lappend tc2($letter) [dict get $fitted tc2]
}
foreach material {h s} {
    dict set parameters tc1$material [expr {[tcl::mathop::+ {*}$tc1($material)] / 3.0}]
    dict set parameters tc2$material [expr {[tcl::mathop::+ {*}$tc2($material)] / 3.0}]
}
bench::progress model [format "npn: EG %.4f V, XTI %.3f, VBE %.4f V at %.0f C, NF %.4f and %.1f ppm/C" \
    [dict get $parameters eg] [dict get $parameters xti] [dict get $parameters vbe_r] $tref $nf [expr {$tnf * 1e6}]]
bench::progress model [format "resistors: rhigh %.0f ppm/C, rsil %.0f ppm/C, R0 rsil share %.2f %%" \
    [expr {[dict get $parameters tc1h] * 1e6}] [expr {[dict get $parameters tc1s] * 1e6}] \
    [expr {100.0 * [dict get $parameters r0s] / ([dict get $parameters r0s] + [dict get $parameters r0h])}]]

# Find M1, the output units and the trim units by their nets
if {[catch {netlist::devices $cells pawgap_mirror} devices]} {
    fail $devices
}
set found(branch) [lmap name [netlist::mos $devices sg13_hv_pmos d1 pg vdd] {string cat xmirror. $name}]
set found(output) [lmap name [netlist::mos $devices sg13_hv_pmos d3 pg vdd] {string cat xmirror. $name}]
if {[catch {netlist::devices $cells pawgap_trim} devices]} {
    fail $devices
}
set found(trim) {}
foreach device $devices {
    lassign $device name nets kind
    if {$kind eq "sg13_hv_pmos" && [lindex $nets 1] eq "pg" && "vdd" in [list [lindex $nets 0] [lindex $nets 2]]} {
        lappend found(trim) xtrim.$name
    }
}
foreach {name count} [list branch 1 output 1 trim [expr {2 * [dict get $parameters trim_units]}]] {
    if {[llength $found($name)] < $count} {
        fail "found [llength $found($name)] $name devices, at least $count expected"
    }
}
bench::progress model "mirror: M1 from [llength $found(branch)] devices, output from [llength $found(output)], trim units [llength $found(trim)]"

# Simulate the core at every code over temperature, and at both supply ends,
# one deck a code so that the sweeps run side by side
set high $env(SIGNOFF_DVDD)
set head "* pawgap core for the model\n.include $header\n.include $cells\n"
append head [bench::source_text $root benches/dc_rig.spice]
append head "\nVvdd vdd 0 {vdd}\n.control\nset wr_singlescale\nset wr_vecnames\n"
set saved {v(vref) v(va) v(vb)}
foreach name {branch output trim} {
    foreach device $found($name) {
        lappend saved "@n.xcore.$device.nsg13_hv_pmos\[ids\]"
    }
}
set decks [list model_line "$head[join [list "save v(vref)" "dc vvdd 2.4 3.6 1.2" "wrdata [file join $folder line.txt] v(vref)" .endc .end] \n]"]
foreach code [concat $fit_codes $held_codes] {
    set deck "$head"
    append deck "save [join $saved]\n"
    foreach bit {4 3 2 1 0} {
        append deck "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? $high : 0}]\n"
    }
    append deck "$sweep\n"
    if {$code == 16} {
        foreach name {branch output trim} {
            append deck "let $name = 0\n"
            foreach device $found($name) {
                append deck "let $name = $name + abs(@n.xcore.$device.nsg13_hv_pmos\[ids\])\n"
            }
        }
        append deck "wrdata [file join $folder mirror.txt] branch output trim\n"
    }
    append deck "wrdata [file join $folder core_$code.txt] v(vref) v(va) v(vb)\n"
    append deck ".endc\n.end"
    lappend decks model_core_$code $deck
}
bench::progress model "simulating the core at codes [join [concat $fit_codes $held_codes] {, }], side by side"
bench::run_parallel model_core $folder $decks

# Mirror ratio and trim unit share from the device currents at code 16
set path [file join $folder mirror.txt]
set mirror [table $folder mirror.txt]
if {[column $mirror temp-sweep $path] ne $celsius} {
    fail "$path: temperatures differ from the block sweep"
}
set ratios {}
set shares {}
foreach branch [column $mirror branch $path] output [column $mirror output $path] trim [column $mirror trim $path] {
    if {$branch <= 0} {
        fail "$path: no current in M1"
    }
    lappend ratios [expr {$output / $branch}]
    lappend shares [expr {$trim / (2.0 * [dict get $parameters trim_units] * $branch)}]
}
dict set parameters k [lindex [model::linear_fit [lmap t $celsius {list 1.0}] $ratios] 0]
if {[catch {model::fit_quadratic $celsius $shares $tref} fitted]} {
    fail "trim unit share: $fitted"
}
dict set parameters unit [dict get $fitted r]
dict set parameters tcu [dict get $fitted tc1]
dict set parameters tcu2 [dict get $fitted tc2]
bench::progress model [format "mirror ratio %.5f, trim unit share %.5f and %.0f ppm/C" \
    [dict get $parameters k] [dict get $fitted r] [expr {[dict get $fitted tc1] * 1e6}]]

# Supply term and the core curves
set line [column [table $folder line.txt] v(vref) [file join $folder line.txt]]
if {[llength $line] != 2} {
    fail "supply sweep gave [llength $line] points, 2 expected"
}
lassign $line low top
dict set parameters line [expr {($top - $low) / 1.2 / (0.5 * ($low + $top))}]
foreach code [concat $fit_codes $held_codes] {
    set path [file join $folder core_$code.txt]
    set core [table $folder core_$code.txt]
    if {[column $core temp-sweep $path] ne $celsius} {
        fail "$path: temperatures differ from the block sweep"
    }
    set vref($code) [column $core v(vref) $path]
    set clamp($code) [lmap a [column $core v(va) $path] b [column $core v(vb) $path] {expr {$a - $b}}]
}

# Split the points into fit and held out
set fit_points {}
set held_points {}
foreach code [concat $fit_codes $held_codes] {
    set index 0
    foreach t $celsius {
        if {$code in $fit_codes && $index % 2 == 0} {
            lappend fit_points [list $code $index $t]
        } else {
            lappend held_points [list $code $index $t]
        }
        incr index
    }
}

# Fit the clamp offset and trim step on va - vb
proc clamp_residuals {points parameters} {
    global clamp
    set residuals {}
    foreach point $points {
        lassign $point code index t
        lappend residuals [expr {([model::clamp $parameters $t $code] - [lindex $clamp($code) $index]) * 1e3}]
    }
    return $residuals
}
set parameters [model::fit [list clamp_residuals $fit_points] $parameters {vos vstep pstep}]
bench::progress model [format "clamp: offset %.4f mV, %.4f mV at code 0 and %.0f C" \
    [expr {[dict get $parameters vos] * 1e3}] [expr {[model::clamp $parameters $tref 0] * 1e3}] $tref]

# Fit the gain and VBE offset of the whole core on Vref
proc vref_residuals {points vdd parameters} {
    global vref
    set residuals {}
    foreach point $points {
        lassign $point code index t
        lappend residuals [expr {([model::vref $parameters $t $vdd $code] - [lindex $vref($code) $index]) * 1e3}]
    }
    return $residuals
}
set parameters [model::fit [list vref_residuals $fit_points $vdd] $parameters {gain dvbe}]
set fit_error [lindex [lsort -real [lmap r [vref_residuals $fit_points $vdd $parameters] {expr {abs($r)}}]] end]
bench::progress model [format "whole core: gain %.5f, VBE offset %.3f mV, largest fit residual %.4f mV" \
    [dict get $parameters gain] [expr {[dict get $parameters dvbe] * 1e3}] $fit_error]
set path [file join $folder model.params]
model::write_parameters $path $parameters [list \
    "Generated by benches/model.tcl: pawgap model parameters fitted at corner $corner" \
    "Pass them to model/pawgap.va on its .model line"]

# Compile the Verilog-A model and simulate it at every code
set osdi [file join $folder pawgap.osdi]
if {[catch {exec openvaf [file join $root model pawgap.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
set card [model::card pawgap_fit $parameters 10]
set deck "* pawgap model at every code\n$card\nVvdd vdd 0 $vdd\n"
set vectors {}
foreach code [concat $fit_codes $held_codes] {
    append deck "Nref$code vref$code vdd 0 pawgap_fit code=$code\nRload$code vref$code 0 $load\n"
    lappend vectors v(vref$code)
}
append deck ".control\npre_osdi $osdi\nset wr_singlescale\nset wr_vecnames\n$sweep\n"
append deck "wrdata [file join $folder model.txt] [join $vectors]\n.endc\n.end"
bench::progress model "simulating the Verilog-A model"
bench::run model_va $folder $deck
set path [file join $folder model.txt]
set simulated [table $folder model.txt]
if {[column $simulated temp-sweep $path] ne $celsius} {
    fail "$path: temperatures differ from the core sweep"
}

# Compare on the held-out points
foreach code [concat $fit_codes $held_codes] {
    set model_vref($code) [column $simulated v(vref$code) $path]
}
foreach group {fit held} {
    set first {}
    set second {}
    foreach point [set ${group}_points] {
        lassign $point code index t
        lappend first [lindex $model_vref($code) $index]
        lappend second [lindex $vref($code) $index]
    }
    if {[catch {model::largest_difference $first $second} result]} {
        fail $result
    }
    lassign $result difference where
    set worst($group) [expr {$difference * 1e3}]
    set place($group) [lindex [set ${group}_points] $where]
}
lassign $place(held) code index t
bench::progress model [format "largest held-out difference %.4f mV at code %d and %g C" $worst(held) $code $t]
puts [format "fit_err_mv = %.5f" $worst(fit)]
puts [format "err_mv = %.5f" $worst(held)]
