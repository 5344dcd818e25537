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

# Trim and slope codes of the fit and of the held-out sweeps
# The fit runs along the diagonal of the two codes, and the held-out sweeps sit
# off it, so that they test how the two trims combine.
set fit_cases {{0 0} {16 32} {31 63}}
set held_cases {{8 48} {23 16}}
set cases [concat $fit_cases $held_cases]
set temperatures {}
for {set t -40} {$t <= 105} {incr t 5} {
    lappend temperatures $t
}
set sweep "dc temp -40 105 5"

proc fail {message} {
    bench::fail model $message
}

# Compare temperature axes as numbers, because ngspice prints them with its own digits
proc same_axis {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6} {
            return 0
        }
    }
    return 1
}

proc case_name {case} {
    return [join $case _]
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
set segments {r0h XR0h rhigh r0s XR0s rsil r1h XR1h rhigh r1s XR1s rsil routh XRouth rhigh routs XRouts rsil rth XRtah rhigh rts XRtas rsil}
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
# the one it sees there. A second sweep runs Q1 at four times the current,
# which tells the collector-substrate leakage from the emission.
set npn_q2 3e-6
set npn_q1 1e-6
set npn_q1_high 4e-6
set currents {r0h 1u r0s 1u r1h 2u r1s 2u routh 8.5u routs 8.5u rth 2.5u rts 2.5u}
set deck "* pawgap model blocks\n.include $header\n.include $cells\n"
append deck "Iq2 0 vb $npn_q2\nIq1 0 q1 $npn_q1\nXnpn vb q1 0 pawgap_npn\n"
foreach {parameter device material} $segments {
    lassign $size($parameter) width length
    append deck "I$parameter 0 $parameter [dict get $currents $parameter]\n"
    append deck "X$parameter $parameter 0 0 $material w=$width l=$length b=0 m=1\n"
}
append deck ".control\nset wr_singlescale\nset wr_vecnames\n$sweep\n"
append deck "wrdata [file join $folder blocks.txt] v(vb) v(q1) [lmap {p d m} $segments {string cat v( $p )}]\n"
append deck "alter iq1 dc = $npn_q1_high\n$sweep\n"
append deck "wrdata [file join $folder npn_high.txt] v(vb) v(q1)\n"
append deck ".endc\n.end"
bench::run model_blocks $folder $deck
set blocks [table $folder blocks.txt]
set path [file join $folder blocks.txt]
set celsius [column $blocks temp-sweep $path]
if {[llength $celsius] != [llength $temperatures]} {
    fail "block sweep gave [llength $celsius] points, [llength $temperatures] expected"
}
set npn_table [table $folder npn_high.txt]
if {![same_axis [column $npn_table temp-sweep [file join $folder npn_high.txt]] $celsius]} {
    fail "[file join $folder npn_high.txt]: temperatures differ from the block sweep"
}
bench::progress model "simulated the npn array and the resistor segments"

# Fit the emission and leakage on dVBE, then VBE at the junction current, then the resistors
set parameters [model::parameters [list tref $tref q1_units $units(q1) q2_units $units(q2) i_r $npn_q2]]
set vbe [column $blocks v(vb) $path]
set curves {}
foreach {table q1_current name} [list $blocks $npn_q1 blocks.txt $npn_table $npn_q1_high npn_high.txt] {
    set path [file join $folder $name]
    set dvbe [lmap a [column $table v(vb) $path] b [column $table v(q1) $path] {expr {$a - $b}}]
    lappend curves [list $npn_q2 $q1_current $dvbe]
}
set path [file join $folder blocks.txt]
if {[catch {model::fit_emission $celsius $curves $tref $units(q1) $units(q2)} emission]} {
    fail $emission
}
set parameters [dict merge $parameters $emission]
dict with emission {}
set junction {}
foreach t $celsius value $vbe {
    set vt [expr {$model::boltzmann * ($t + $model::kelvin) / $model::charge}]
    set through [expr {$npn_q2 - $units(q2) * [model::leakage $leak $leak_energy $t $tref]}]
    lappend junction [expr {$value - ($nf + $tnf * ($t - $tref)) * $vt * log($through / $npn_q2)}]
}
if {[catch {model::fit_vbe $celsius $junction $tref} npn]} {
    fail $npn
}
set parameters [dict merge $parameters $npn]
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
    dict set parameters tc1$material [expr {[tcl::mathop::+ {*}$tc1($material)] / [llength $tc1($material)]}]
    dict set parameters tc2$material [expr {[tcl::mathop::+ {*}$tc2($material)] / [llength $tc2($material)]}]
}
bench::progress model [format "npn: EG %.4f V, XTI %.3f, VBE %.4f V at %.0f C, NF %.4f and %.1f ppm/C" \
    [dict get $parameters eg] [dict get $parameters xti] [dict get $parameters vbe_r] $tref $nf [expr {$tnf * 1e6}]]
bench::progress model [format "npn leakage: %.3g A a unit at 105 C, %.2f eV" \
    [model::leakage $leak $leak_energy 105.0 $tref] $leak_energy]
bench::progress model [format "resistors: rhigh %.0f ppm/C, rsil %.0f ppm/C, R0 rsil share %.2f %%" \
    [expr {[dict get $parameters tc1h] * 1e6}] [expr {[dict get $parameters tc1s] * 1e6}] \
    [expr {100.0 * [dict get $parameters r0s] / ([dict get $parameters r0s] + [dict get $parameters r0h])}]]

# Find M1, the output units, the trim units and the slope units by their nets
if {[catch {netlist::devices $cells pawgap_mirror} devices]} {
    fail $devices
}
set found(branch) [lmap name [netlist::mos $devices sg13_hv_pmos d1 pg vdd] {string cat xmirror. $name}]
set found(output) [lmap name [netlist::mos $devices sg13_hv_pmos d3 pg vdd] {string cat xmirror. $name}]
foreach {group cell} {trim pawgap_trim slope pawgap_slope} {
    if {[catch {netlist::devices $cells $cell} devices]} {
        fail $devices
    }
    set found($group) {}
    foreach device $devices {
        lassign $device name nets kind
        if {$kind eq "sg13_hv_pmos" && [lindex $nets 1] eq "pg" && "vdd" in [list [lindex $nets 0] [lindex $nets 2]]} {
            lappend found($group) x$group.$name
        }
    }
}
set slope_total [model::slope_units $parameters 63]
foreach {name count} [list branch 1 output 1 trim [expr {2 * [dict get $parameters trim_units]}] slope [expr {int($slope_total)}]] {
    if {[llength $found($name)] < $count} {
        fail "found [llength $found($name)] $name devices, at least $count expected"
    }
}
bench::progress model "mirror: M1 from [llength $found(branch)] devices, output from [llength $found(output)], trim units [llength $found(trim)], slope units [llength $found(slope)]"

# Simulate the core at every pair of codes over temperature, and at both supply
# ends, one deck a pair so that the sweeps run side by side
set high $env(SIGNOFF_DVDD)
set head "* pawgap core for the model\n.include $header\n.include $cells\n"
append head [bench::source_text $root benches/dc_rig.spice]
append head "\nVvdd vdd 0 {vdd}\n.control\nset wr_singlescale\nset wr_vecnames\n"
set saved {v(vref) v(va) v(vb)}
foreach name {branch output trim slope} {
    foreach device $found($name) {
        lappend saved "@n.xcore.$device.nsg13_hv_pmos\[ids\]"
    }
}
set decks [list model_line "$head[join [list "save v(vref)" "dc vvdd 2.4 3.6 1.2" "wrdata [file join $folder line.txt] v(vref)" .endc .end] \n]"]
foreach case $cases {
    lassign $case code slope
    set deck "$head"
    append deck "save [join $saved]\n"
    foreach bit {4 3 2 1 0} {
        append deck "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? $high : 0}]\n"
    }
    foreach bit {5 4 3 2 1 0} {
        append deck "alter vslope$bit dc = [expr {($slope >> $bit) & 1 ? $high : 0}]\n"
    }
    append deck "$sweep\n"
    foreach name {branch output trim slope} {
        append deck "let $name = 0\n"
        foreach device $found($name) {
            append deck "let $name = $name + abs(@n.xcore.$device.nsg13_hv_pmos\[ids\])\n"
        }
    }
    append deck "wrdata [file join $folder core_[case_name $case].txt] v(vref) v(va) v(vb) branch output trim slope\n"
    append deck ".endc\n.end"
    lappend decks model_core_[case_name $case] $deck
}

# Run every deck at once, or PAWGAP_JOBS at a time on a shared machine
set jobs [expr {[info exists ::env(PAWGAP_JOBS)] ? $::env(PAWGAP_JOBS) : [llength $decks] / 2}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "PAWGAP_JOBS is \"$jobs\", not a whole number of at least 1"
}
for {set first 0} {$first < [llength $decks]} {incr first [expr {2 * $jobs}]} {
    bench::run_parallel model_core $folder [lrange $decks $first [expr {$first + 2 * $jobs - 1}]]
}
bench::progress model "simulated the core at trim and slope codes [join [lmap case $cases {join $case /}] {, }] and at both supply ends"

# Read the core curves and the device currents
foreach case $cases {
    set name [case_name $case]
    set path [file join $folder core_$name.txt]
    set core [table $folder core_$name.txt]
    if {![same_axis [column $core temp-sweep $path] $celsius]} {
        fail "$path: temperatures differ from the block sweep"
    }
    set vref($name) [column $core v(vref) $path]
    set clamp($name) [lmap a [column $core v(va) $path] b [column $core v(vb) $path] {expr {$a - $b}}]
    foreach group {branch output trim slope} {
        set current($name,$group) [column $core $group $path]
    }
    foreach value $current($name,branch) {
        if {$value <= 0} {
            fail "$path: no current in M1"
        }
    }
}

# Mirror ratio, trim unit share and slope unit share from the device currents
# The trim share is read at code 16 and the slope share on every fit sweep that
# turns slope units on; off units carry no current.
set reference [case_name {16 32}]
set ratios [lmap output $current($reference,output) branch $current($reference,branch) {expr {$output / $branch}}]
dict set parameters k [lindex [model::linear_fit [lmap t $celsius {list 1.0}] $ratios] 0]
set shares [lmap trim $current($reference,trim) branch $current($reference,branch) {
    expr {$trim / (2.0 * [dict get $parameters trim_units] * $branch)}
}]
if {[catch {model::fit_quadratic $celsius $shares $tref} fitted]} {
    fail "trim unit share: $fitted"
}
dict set parameters unit [dict get $fitted r]
dict set parameters tcu [dict get $fitted tc1]
dict set parameters tcu2 [dict get $fitted tc2]
bench::progress model [format "mirror ratio %.5f, trim unit share %.5f and %.0f ppm/C" \
    [dict get $parameters k] [dict get $fitted r] [expr {[dict get $fitted tc1] * 1e6}]]
set slope_temperatures {}
set slope_shares {}
foreach case $fit_cases {
    set on [model::slope_units $parameters [lindex $case 1]]
    if {$on == 0} {
        continue
    }
    set name [case_name $case]
    lappend slope_temperatures {*}$celsius
    lappend slope_shares {*}[lmap slope $current($name,slope) branch $current($name,branch) {expr {$slope / ($on * $branch)}}]
}
if {[catch {model::fit_quadratic $slope_temperatures $slope_shares $tref} fitted]} {
    fail "slope unit share: $fitted"
}
dict set parameters us [dict get $fitted r]
dict set parameters tcus [dict get $fitted tc1]
dict set parameters tcus2 [dict get $fitted tc2]
set cold [expr {[dict get $fitted r] * (1.0 + [dict get $fitted tc1] * -67.0 + [dict get $fitted tc2] * 67.0 ** 2)}]
set hot [expr {[dict get $fitted r] * (1.0 + [dict get $fitted tc1] * 78.0 + [dict get $fitted tc2] * 78.0 ** 2)}]
bench::progress model [format "slope unit share 1/%.1f at %.0f C, %.0f ppm/C and %.2f ppm/C2, %+.2f %% from -40 C to 105 C" \
    [expr {1.0 / [dict get $fitted r]}] $tref [expr {[dict get $fitted tc1] * 1e6}] [expr {[dict get $fitted tc2] * 1e6}] \
    [expr {($hot / $cold - 1.0) * 100.0}]]

# Supply term
set line [column [table $folder line.txt] v(vref) [file join $folder line.txt]]
if {[llength $line] != 2} {
    fail "supply sweep gave [llength $line] points, 2 expected"
}
lassign $line low top
dict set parameters line [expr {($top - $low) / 1.2 / (0.5 * ($low + $top))}]

# Split the points into fit and held out
set fit_points {}
set held_points {}
foreach case $cases {
    set index 0
    foreach t $celsius {
        if {$case in $fit_cases && $index % 2 == 0} {
            lappend fit_points [list {*}$case $index $t]
        } else {
            lappend held_points [list {*}$case $index $t]
        }
        incr index
    }
}

# Fit the clamp offset and trim step on va - vb, with the current of M1 of each point
proc clamp_residuals {points parameters} {
    global clamp current
    set residuals {}
    foreach point $points {
        lassign $point code slope index t
        set branch [lindex $current(${code}_$slope,branch) $index]
        lappend residuals [expr {([model::clamp $parameters $t $code $branch] - [lindex $clamp(${code}_$slope) $index]) * 1e3}]
    }
    return $residuals
}
set parameters [model::fit [list clamp_residuals $fit_points] $parameters {vos kstep pstep}]
set step [expr {[dict get [model::core $parameters $tref $vdd 15] clamp] - [dict get $parameters vos]}]
bench::progress model [format "clamp: offset %.4f mV, step %.4f mV at %.0f C, %.3f of u I(M1) Rt" \
    [expr {[dict get $parameters vos] * 1e3}] [expr {$step * 1e3}] $tref [dict get $parameters kstep]]

# Fit the gain and VBE offset of the whole core on Vref
proc vref_residuals {points vdd parameters} {
    global vref
    set residuals {}
    foreach point $points {
        lassign $point code slope index t
        lappend residuals [expr {([model::vref $parameters $t $vdd $code $slope] - [lindex $vref(${code}_$slope) $index]) * 1e3}]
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

# Compile the Verilog-A model and simulate it at every pair of codes
set osdi [file join $folder pawgap.osdi]
if {[catch {exec openvaf [file join $root model pawgap.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
set card [model::card pawgap_fit $parameters 10]
set deck "* pawgap model at every pair of codes\n$card\nVvdd vdd 0 $vdd\n"
set vectors {}
foreach case $cases {
    lassign $case code slope
    set name [case_name $case]
    append deck "Nref$name vref$name vdd 0 pawgap_fit code=$code slope=$slope\nRload$name vref$name 0 $load\n"
    lappend vectors v(vref$name)
}
append deck ".control\npre_osdi $osdi\nset wr_singlescale\nset wr_vecnames\n$sweep\n"
append deck "wrdata [file join $folder model.txt] [join $vectors]\n.endc\n.end"
bench::run model_va $folder $deck
set path [file join $folder model.txt]
set simulated [table $folder model.txt]
if {![same_axis [column $simulated temp-sweep $path] $celsius]} {
    fail "$path: temperatures differ from the core sweep"
}
bench::progress model "simulated the Verilog-A model"

# Compare on the held-out points
foreach case $cases {
    set name [case_name $case]
    set model_vref($name) [column $simulated v(vref$name) $path]
}
foreach group {fit held} {
    set first {}
    set second {}
    foreach point [set ${group}_points] {
        lassign $point code slope index t
        lappend first [lindex $model_vref(${code}_$slope) $index]
        lappend second [lindex $vref(${code}_$slope) $index]
    }
    if {[catch {model::largest_difference $first $second} result]} {
        fail $result
    }
    lassign $result difference where
    set worst($group) [expr {$difference * 1e3}]
    set place($group) [lindex [set ${group}_points] $where]
}
lassign $place(held) code slope index t
bench::progress model [format "largest held-out difference %.4f mV at trim code %d, slope code %d and %g C" $worst(held) $code $slope $t]
puts [format "fit_err_mv = %.5f" $worst(fit)]
puts [format "err_mv = %.5f" $worst(held)]
