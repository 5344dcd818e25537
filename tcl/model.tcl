# Behavioural model of pawgap

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15

    # Parameters in the order of model/pawgap.va, with the values of the fit at tt
    variable defaults {
        tref 27
        eg 0.9787 xti 4.352 vbe_r 0.6027 i_r 3e-6 nf 1.0234 tnf 1.70e-4 leak 8.1e-14 leak_energy 0.66
        q1_units 256 q2_units 32 q1_area 1.0 q2_area 1.0
        r0h 72.45e3 r0s 0.798e3 r1h 323.2e3 r1s 70.00e3 routh 114.6e3 routs 24.81e3 rth 9.78e3 rts 4.47e3
        tc1h -2.3e-3 tc2h 2.1e-6 tc1s 3.1e-3 tc2s 0.3e-6
        k 3 k_mismatch 0 unit 0.00304 tcu -1.333e-3 tcu2 3.99e-6 trim_units 31
        us 0.005451 tcus -5.52e-4 tcus2 1.56e-6
        slope_weight0 1 slope_weight1 2 slope_weight2 4 slope_weight3 8 slope_weight4 16 slope_weight5 32
        vos 0.026e-3 kstep 1.004 pstep 0.0
        gain 0.9964 dvbe 4.09e-3
        line 0.22e-3 vdd_r 3.3 vmin 1.8 vwidth 0.01
    }
}

proc model::parameters {{overrides {}}} {
    variable defaults
    set parameters [dict create {*}$defaults]
    dict for {name value} $overrides {
        if {![dict exists $parameters $name]} {
            error "model: unknown parameter \"$name\""
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: parameter $name is \"[string range $value 0 30]\", not a finite number"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# Resistor of two materials at a temperature in C
proc model::resistor {parameters high sil celsius} {
    dict with parameters {}
    set delta [expr {$celsius - $tref}]
    set fh [expr {1.0 + $tc1h * $delta + $tc2h * $delta * $delta}]
    set fs [expr {1.0 + $tc1s * $delta + $tc2s * $delta * $delta}]
    return [expr {[dict get $parameters $high] * $fh + [dict get $parameters $sil] * $fs}]
}

# Clamp offset va - vb for a trim code and the current of M1
# Each code moves one trim unit current through Rta, so the step is u I(M1) Rt.
proc model::clamp {parameters celsius code current} {
    variable kelvin
    set rt [resistor $parameters rth rts $celsius]
    dict with parameters {}
    set ratio [expr {($celsius + $kelvin) / ($tref + $kelvin)}]
    set half [expr {$trim_units / 2.0 + 0.5}]
    set share [expr {$unit * (1.0 + $tcu * ($celsius - $tref) + $tcu2 * ($celsius - $tref) ** 2)}]
    return [expr {$vos + $kstep * $ratio ** $pstep * $share * $current * $rt * ($half - $code)}]
}

# Slope units turned on by a slope code, with the weight of each bit
proc model::slope_units {parameters slope} {
    if {![string is integer -strict $slope] || $slope < 0 || $slope > 63} {
        error "slope_units: slope code \"$slope\" is not a whole number from 0 to 63"
    }
    set units 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($slope >> $bit) & 1} {
            set units [expr {$units + [dict get $parameters slope_weight$bit]}]
        }
    }
    return $units
}

# Slope current into Q2 against I(M1), beta, at a temperature in C
proc model::beta {parameters celsius slope} {
    dict with parameters {}
    set delta [expr {$celsius - $tref}]
    return [expr {[slope_units $parameters $slope] * $us * (1.0 + $tcus * $delta + $tcus2 * $delta * $delta)}]
}

# Core currents and Vref, as a dict, at one temperature, supply, trim code and slope code
# The output is the Norton current into Rout in parallel with the load.
proc model::core {parameters celsius vdd code {slope 32} {load 10e6}} {
    variable boltzmann
    variable charge
    variable kelvin
    set beta [beta $parameters $celsius $slope]
    dict with parameters {}
    set temperature [expr {$celsius + $kelvin}]
    set reference [expr {$tref + $kelvin}]
    set vt [expr {$boltzmann * $temperature / $charge}]
    set r0 [resistor $parameters r0h r0s $celsius]
    set r1 [resistor $parameters r1h r1s $celsius]
    set rout [resistor $parameters routh routs $celsius]
    set rt [resistor $parameters rth rts $celsius]
    set area [expr {double($q1_units) * $q1_area / ($q2_units * $q2_area)}]
    set emission [expr {$nf + $tnf * ($celsius - $tref)}]

    # Q2 carries I2 and the slope current beta I(M1), with I(M1) = I2 / (1 + 31 u)
    set share [expr {$unit * (1.0 + $tcu * ($celsius - $tref) + $tcu2 * ($celsius - $tref) ** 2)}]
    set gain_q2 [expr {1.0 + $beta / (1.0 + $trim_units * $share)}]
    set unit_leak [leakage $leak $leak_energy $celsius $tref]
    set step [expr {$kstep * ($temperature / $reference) ** $pstep * $share * $rt * ($trim_units / 2.0 + 0.5 - $code)}]

    # Solve the branch current, the clamp offset and dVBE together; the leakage bypasses both junctions
    set i2 $i_r
    set delta [expr {$emission * $vt * log(3.0 * $area * $gain_q2)}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set offset [expr {$vos + $step * $i2 / (1.0 + $trim_units * $share)}]
        set q2 [expr {$gain_q2 * $i2 - $q2_units * $unit_leak}]
        set vbe [expr {$eg + ($vbe_r - $eg) * $temperature / $reference
            - $xti * $vt * log($temperature / $reference)
            + $emission * $vt * log($q2 / ($i_r * $q2_area)) + $dvbe}]
        set i1 [expr {($delta + $offset) / $r0}]
        set i2 [expr {($vbe + $offset) / $r1 + $i1}]
        set q2 [expr {$gain_q2 * $i2 - $q2_units * $unit_leak}]
        set delta [expr {0.5 * $delta + 0.5 * $emission * $vt * log($area * $q2 / ($i1 - $q1_units * $unit_leak))}]
    }

    # Output current, supply term and headroom
    set supply [expr {(1.0 + $line * ($vdd - $vdd_r)) / (1.0 + exp(($vmin - $vdd) / $vwidth))}]
    set i_m1 [expr {$i2 / (1.0 + $trim_units * $share)}]
    set iout [expr {$gain * $k * (1.0 + $k_mismatch * $reference / $temperature) * $i_m1 * $supply}]
    set vref [expr {$iout * $rout * $load / ($rout + $load)}]
    set idd [expr {(2.0 + $k + 2.0 * $trim_units * $share + $beta) * $i_m1 * $supply}]
    return [dict create vref $vref vbe $vbe dvbe $delta i1 $i1 i2 $i2 iout $iout idd $idd beta $beta \
        r0 $r0 r1 $r1 rout $rout clamp $offset]
}

proc model::vref {parameters celsius vdd code {slope 32}} {
    return [dict get [core $parameters $celsius $vdd $code $slope] vref]
}

# Input checks, shared with the waveform measurements
proc model::numbers {caller name values {minimum 1}} {
    return [measure::series $caller $name $values $minimum]
}

# Solve a square system by Gauss elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "solve: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} {
                continue
            }
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Least-squares coefficients of y on the columns of rows
# Each column is scaled to unit size first, so that volts and ohms can share a fit.
proc model::linear_fit {rows values} {
    set count [numbers linear_fit values $values 1]
    if {[llength $rows] != $count} {
        error "linear_fit: [llength $rows] rows for $count values"
    }
    set width [llength [lindex $rows 0]]
    if {$width == 0 || $count < $width} {
        error "linear_fit: $count points for $width coefficients"
    }
    set scales [lrepeat $width 0.0]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "linear_fit: rows of unequal length"
        }
        numbers linear_fit row $row $width
        set index 0
        foreach x $row {
            lset scales $index [expr {max([lindex $scales $index], abs($x))}]
            incr index
        }
    }
    set scales [lmap scale $scales {expr {$scale > 0 ? $scale : 1.0}}]
    set normal {}
    set right {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / [lindex $scales $i] / [lindex $scales $j]}]
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows y $values {
            set sum [expr {$sum + [lindex $row $i] * $y}]
        }
        lappend right [expr {$sum / [lindex $scales $i]}]
    }
    set result {}
    foreach coefficient [solve $normal $right] scale $scales {
        lappend result [expr {$coefficient / $scale}]
    }
    return $result
}

# Nonlinear least squares by damped Gauss-Newton
# residuals is a command prefix that takes a parameter dict and returns the
# residual list; names are the parameters that move.
proc model::fit {residuals start names {passes 40}} {
    set parameters $start
    set current [{*}$residuals $parameters]
    set cost [tcl::mathop::+ 0.0 {*}[lmap r $current {expr {$r * $r}}]]
    set damping 1e-3
    for {set pass 0} {$pass < $passes} {incr pass} {
        set columns {}
        foreach name $names {
            set value [dict get $parameters $name]
            set step [expr {abs($value) > 1e-9 ? 1e-6 * abs($value) : 1e-9}]
            set moved [dict replace $parameters $name [expr {$value + $step}]]
            lappend columns [lmap a [{*}$residuals $moved] b $current {expr {($a - $b) / $step}}]
        }
        set rows {}
        set count [llength $current]
        for {set i 0} {$i < $count} {incr i} {
            lappend rows [lmap column $columns {lindex $column $i}]
        }
        set improved 0
        while {$damping < 1e6} {
            set damped $rows
            foreach name $names {
                lappend damped [lmap other $names {expr {$other eq $name ? sqrt($damping) * 1.0 : 0.0}}]
            }
            set targets [concat [lmap r $current {expr {-$r}}] [lrepeat [llength $names] 0.0]]
            if {[catch {linear_fit $damped $targets} steps]} {
                set damping [expr {$damping * 10}]
                continue
            }
            set trial $parameters
            foreach name $names step $steps {
                dict set trial $name [expr {[dict get $trial $name] + $step}]
            }
            if {[catch {{*}$residuals $trial} next]} {
                set damping [expr {$damping * 10}]
                continue
            }
            set next_cost [tcl::mathop::+ 0.0 {*}[lmap r $next {expr {$r * $r}}]]
            if {$next_cost <= $cost} {
                set parameters $trial
                set current $next
                set change [expr {$cost - $next_cost}]
                set cost $next_cost
                set damping [expr {max($damping / 10, 1e-12)}]
                set improved 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved || $change <= 1e-12 * $cost} {
            break
        }
    }
    return $parameters
}

# Largest absolute difference of two curves, as {difference index}
proc model::largest_difference {first second} {
    set count [numbers largest_difference first $first 1]
    numbers largest_difference second $second 1
    if {[llength $second] != $count} {
        error "largest_difference: first has $count points but second has [llength $second]"
    }
    set largest -1.0
    set where -1
    set index 0
    foreach a $first b $second {
        if {abs($a - $b) > $largest} {
            set largest [expr {abs($a - $b)}]
            set where $index
        }
        incr index
    }
    return [list $largest $where]
}

# Bandgap voltage, VBE at tref and T ln T term of a VBE sweep at constant current
proc model::fit_vbe {celsius vbe tref} {
    variable boltzmann
    variable charge
    variable kelvin
    set count [numbers fit_vbe temperature $celsius 3]
    numbers fit_vbe vbe $vbe 3
    if {[llength $vbe] != $count} {
        error "fit_vbe: temperature has $count points but vbe has [llength $vbe]"
    }
    set reference [expr {$tref + $kelvin}]
    set rows {}
    foreach t $celsius {
        set ratio [expr {($t + $kelvin) / $reference}]
        set vt [expr {$boltzmann * ($t + $kelvin) / $charge}]
        lappend rows [list [expr {1.0 - $ratio}] $ratio [expr {-$vt * log($ratio)}]]
    }
    lassign [linear_fit $rows $vbe] eg vbe_r xti
    return [dict create eg $eg vbe_r $vbe_r xti $xti]
}

# Collector-substrate leakage of one npn unit, Arrhenius in temperature
proc model::leakage {leak energy celsius tref} {
    variable boltzmann
    variable charge
    variable kelvin
    set activation [expr {$energy * $charge / $boltzmann}]
    return [expr {$leak * exp($activation * (1.0 / ($tref + $kelvin) - 1.0 / ($celsius + $kelvin)))}]
}

# Emission coefficient, its slope, and the unit leakage from dVBE sweeps
# Each curve is {Q2 current, Q1 current, dVBE at every temperature}. The leakage
# flows past the junctions, so it shows only as an excess of dVBE that grows at
# the hot end and falls with the Q1 current; two Q1 currents tell it from NF.
proc model::fit_emission {celsius curves tref q1_units q2_units} {
    variable boltzmann
    variable charge
    variable kelvin
    set count [numbers fit_emission temperature $celsius 4]
    if {[llength $curves] < 2} {
        error "fit_emission: [llength $curves] curves, two Q1 currents are needed"
    }
    set currents {}
    foreach curve $curves {
        if {[llength $curve] != 3} {
            error "fit_emission: a curve is not a Q2 current, a Q1 current and a dVBE list"
        }
        lassign $curve q2 q1 values
        foreach name {q2 q1} {
            measure::number fit_emission "$name current" [set $name]
            if {[set $name] <= 0} {
                error "fit_emission: $name current [set $name] is not positive"
            }
        }
        numbers fit_emission dvbe $values 4
        if {[llength $values] != $count} {
            error "fit_emission: temperature has $count points but dvbe has [llength $values]"
        }
        lappend currents $q1
    }
    if {[llength [lsort -unique -real $currents]] < 2} {
        error "fit_emission: every curve has the same Q1 current"
    }

    # Start from NF alone, fitted on the first curve
    set area [expr {double($q1_units) / $q2_units}]
    lassign [lindex $curves 0] q2 q1 values
    set rows {}
    set ratios {}
    foreach t $celsius value $values {
        set vt [expr {$boltzmann * ($t + $kelvin) / $charge}]
        lappend rows [list 1.0 [expr {$t - $tref}]]
        lappend ratios [expr {$value / ($vt * log($area * $q2 / $q1))}]
    }
    lassign [linear_fit $rows $ratios] nf tnf

    # Fit the leakage at the hottest point, where it is largest, then refer it to tref
    set hottest [tcl::mathfunc::max {*}$celsius]
    set start [dict create nf $nf tnf $tnf hot 1e-14 energy 1.2]
    set residuals [list model::emission_residuals $celsius $curves $tref $hottest $q1_units $q2_units]
    set fitted [fit $residuals $start {nf tnf hot energy} 60]

    # Without a leakage to see, refit the emission alone on every curve
    if {[dict get $fitted hot] <= 0} {
        set fitted [fit $residuals [dict replace $start hot 0.0] {nf tnf}]
    }
    dict with fitted {}
    return [dict create nf $nf tnf $tnf leak [leakage $hot $energy $tref $hottest] leak_energy $energy]
}

proc model::emission_residuals {celsius curves tref hottest q1_units q2_units parameters} {
    variable boltzmann
    variable charge
    variable kelvin
    dict with parameters {}
    set area [expr {double($q1_units) / $q2_units}]
    set residuals {}
    foreach curve $curves {
        lassign $curve q2 q1 values
        foreach t $celsius value $values {
            set vt [expr {$boltzmann * ($t + $kelvin) / $charge}]
            set unit [leakage $hot $energy $t $hottest]
            set junction1 [expr {$q1 - $q1_units * $unit}]
            set junction2 [expr {$q2 - $q2_units * $unit}]
            if {$junction1 <= 0 || $junction2 <= 0} {
                error "emission_residuals: leakage exceeds the array current"
            }
            set model [expr {($nf + $tnf * ($t - $tref)) * $vt * log($area * $junction2 / $junction1)}]
            lappend residuals [expr {($model - $value) * 1e3}]
        }
    }
    return $residuals
}

# Value at tref and its first- and second-order temperature coefficients
proc model::fit_quadratic {celsius values tref} {
    set count [numbers fit_quadratic temperature $celsius 3]
    numbers fit_quadratic value $values 3
    if {[llength $values] != $count} {
        error "fit_quadratic: temperature has $count points but value has [llength $values]"
    }
    set rows [lmap t $celsius {list 1.0 [expr {$t - $tref}] [expr {($t - $tref) ** 2}]}]
    lassign [linear_fit $rows $values] r a b
    if {$r <= 0} {
        error "fit_quadratic: value at $tref C is not positive ($r)"
    }
    return [dict create r $r tc1 [expr {$a / $r}] tc2 [expr {$b / $r}]]
}

# Columns of an ngspice wrdata file, by vector name
proc model::read_table {path} {
    if {![file readable $path]} {
        error "read_table: $path: missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "read_table: $path: no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [lsearch -glob $names {*[0-9].[0-9]*e*}] >= 0} {
        error "read_table: $path: no header line"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "read_table: $path: line $number has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "read_table: $path: line $number: \"[string range $value 0 30]\" is not a finite number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc model::column {table name path} {
    if {![dict exists $table $name]} {
        error "column: $path: no column $name (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Parameter file: one name and value a line
proc model::write_parameters {path parameters header} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    dict for {name value} $parameters {
        puts $channel [format "%s %.10g" $name $value]
    }
    close $channel
}

# .model card of the compiled model for a parameter dict; counts go in as integers
proc model::card {name parameters {digits 10}} {
    set card ".model $name pawgap"
    dict for {key value} $parameters {
        if {$key in {q1_units q2_units trim_units}} {
            append card " $key=[expr {int($value)}]"
        } else {
            append card [format " %s=%.${digits}g" $key $value]
        }
    }
    return $card
}

proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "read_parameters: $path: missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set overrides [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value]} {
            error "read_parameters: $path: line $number is not a name and a value"
        }
        dict set overrides $name $value
    }
    return [parameters $overrides]
}
