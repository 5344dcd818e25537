# Model fit and comparison tests

source [file join $::root tcl model.tcl]

set kelvin 273.15
set vt_per_kelvin [expr {1.380649e-23 / 1.602176634e-19}]

# VBE of Eq. 4 at constant current on -40..105 C
proc vbe_curve {eg vbe_r xti} {
    global kelvin vt_per_kelvin
    set temperatures {}
    set values {}
    for {set t -40} {$t <= 105} {incr t 5} {
        set ratio [expr {($t + $kelvin) / (27.0 + $kelvin)}]
        lappend temperatures $t
        lappend values [expr {$eg + ($vbe_r - $eg) * $ratio - $xti * $vt_per_kelvin * ($t + $kelvin) * log($ratio)}]
    }
    return [list $temperatures $values]
}

proc write_file {name text} {
    file mkdir $::scratch
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

case "VBE fit recovers the bandgap voltage and the T ln T term" {
    lassign [vbe_curve 1.12 0.62 3.5] temperatures values
    set fitted [model::fit_vbe $temperatures $values 27]
    check_near [dict get $fitted eg] 1.12 1e-6 "eg"
    check_near [dict get $fitted vbe_r] 0.62 1e-6 "vbe_r"
    check_near [dict get $fitted xti] 3.5 1e-4 "xti"
}

case "VBE fit tells a negative T ln T term from a positive one" {
    lassign [vbe_curve 1.12 0.62 -3.5] temperatures values
    set fitted [model::fit_vbe $temperatures $values 27]
    check_near [dict get $fitted xti] -3.5 1e-4 "xti"
    check_near [dict get $fitted eg] 1.12 1e-6 "eg"
}

case "quadratic fit recovers a resistor and its coefficients" {
    set temperatures {}
    set values {}
    foreach t {-40 -10 20 50 80 105} {
        lappend temperatures $t
        lappend values [expr {57e3 * (1 - 2.3e-3 * ($t - 27) + 2.1e-6 * ($t - 27) ** 2)}]
    }
    set fitted [model::fit_quadratic $temperatures $values 27]
    check_near [dict get $fitted r] 57e3 1e-3 "resistance"
    check_near [dict get $fitted tc1] -2.3e-3 1e-9 "tc1"
    check_near [dict get $fitted tc2] 2.1e-6 1e-11 "tc2"
}

case "Gauss-Newton recovers gain and VBE offset of a synthetic core" {
    set truth [model::parameters {gain 1.02 dvbe 0.003}]
    set points {}
    foreach code {0 16 31} {
        foreach t {-40 -10 20 50 80 105} {
            lappend points [list $code $t [model::vref $truth $t 3.3 $code]]
        }
    }
    proc residuals {points parameters} {
        set result {}
        foreach point $points {
            lassign $point code t value
            lappend result [expr {([model::vref $parameters $t 3.3 $code] - $value) * 1e3}]
        }
        return $result
    }
    set start [model::parameters {gain 0.9 dvbe -0.002}]
    set fitted [model::fit [list residuals $points] $start {gain dvbe}]
    check_near [dict get $fitted gain] 1.02 1e-5 "gain"
    check_near [dict get $fitted dvbe] 0.003 1e-6 "VBE offset"
}

case "model Vref moves the right way with the trim code" {
    set parameters [model::parameters]
    set low [model::vref $parameters 27 3.3 0]
    set middle [model::vref $parameters 27 3.3 16]
    set high [model::vref $parameters 27 3.3 31]
    check [expr {$low > $middle && $middle > $high}] "Vref falls as the code rises ($low, $middle, $high)"
    check_near [model::clamp $parameters 27 16] 0.0 1e-15 "no clamp offset at code 16"
}

case "mirror mismatch scales Vref as 1/T" {
    # k_mismatch of 1 % raises Vref by exactly 1 % at 27 C and by
    # 1 % * 300.15 / 378.15 = 0.79373 % at 105 C, because it moves only the output.
    set nominal [model::parameters]
    set drawn [model::parameters {k_mismatch 0.01}]
    check_near [expr {[model::vref $drawn 27 3.3 16] / [model::vref $nominal 27 3.3 16]}] 1.01 1e-12 "at 27 C"
    check_near [expr {[model::vref $drawn 105 3.3 16] / [model::vref $nominal 105 3.3 16]}] 1.0079373 1e-7 "at 105 C"
    check_near [expr {[model::vref $drawn -40 3.3 16] / [model::vref $nominal -40 3.3 16]}] 1.0128737 1e-7 "at -40 C"
}

case "array areas act as unit counts and as the VBE current" {
    # Doubling the Q1 area is 512 units, and a Q2 area of 1.2 is the same as
    # a VBE reference current 1.2 times higher with Q1 also 1.2 times larger.
    set twice [model::parameters {q1_area 2.0}]
    set units [model::parameters {q1_units 512}]
    check_near [model::vref $twice 60 3.3 16] [model::vref $units 60 3.3 16] 1e-12 "Q1 area"
    set larger [model::parameters {q2_area 1.2}]
    set current [model::parameters [list i_r 3.6e-6 q1_area [expr {1.0 / 1.2}]]]
    check_near [model::vref $larger -20 3.3 16] [model::vref $current -20 3.3 16] 1e-12 "Q2 area"
    check [expr {[model::vref $larger 27 3.3 16] < [model::vref [model::parameters] 27 3.3 16]}] "a larger Q2 lowers Vref"
}

case "largest difference found at the cold end" {
    set model {1.0000 1.0010 1.0020 1.0030}
    set core {1.0030 1.0015 1.0022 1.0031}
    lassign [model::largest_difference $model $core] difference where
    check_near $difference 0.003 1e-12 "difference"
    check_equal $where 0 "index"
}

case "largest difference found at the hot end" {
    set model {1.0030 1.0015 1.0022 1.0031}
    set core {1.0030 1.0010 1.0020 0.9990}
    lassign [model::largest_difference $model $core] difference where
    check_near $difference 0.0041 1e-12 "difference"
    check_equal $where 3 "index"
}

case "largest difference takes either sign" {
    lassign [model::largest_difference {1.0 1.0} {1.002 0.997}] difference where
    check_near $difference 0.003 1e-12 "difference"
    check_equal $where 1 "index"
}

case "wrdata table read by column" {
    set path [write_file table.txt " temp-sweep v(vref) v(va)\n-4.0e+01 9.95e-01 7.07e-01\n1.05e+02 9.93e-01 4.76e-01\n"]
    set table [model::read_table $path]
    check_equal [model::column $table temp-sweep $path] {-4.0e+01 1.05e+02} "temperatures"
    check_equal [model::column $table v(va) $path] {7.07e-01 4.76e-01} "va"
}

case "parameter file written and read back" {
    set path [file join $::scratch model.params]
    file mkdir $::scratch
    set parameters [model::parameters {gain 1.01 eg 1.12}]
    model::write_parameters $path $parameters {"Generated by test_model.tcl"}
    set read [model::read_parameters $path]
    check_near [dict get $read gain] 1.01 1e-12 "gain"
    check_near [dict get $read eg] 1.12 1e-12 "eg"
    check_equal [dict size $read] [dict size $parameters] "parameter count"
}

case "missing and garbled inputs fail" {
    check_error "read_table: *missing" [list model::read_table [file join $::scratch none.txt]]
    set path [write_file empty.txt ""]
    check_error "read_table: *no data" [list model::read_table $path]
    set path [write_file short.txt " temp-sweep v(vref)\n-40 0.99\n-35\n"]
    check_error "read_table: *line 3 has 1 values for 2 columns" [list model::read_table $path]
    set path [write_file nan.txt " temp-sweep v(vref)\n-40 nan\n"]
    check_error "read_table: *not a finite number" [list model::read_table $path]
    set path [write_file table.txt " temp-sweep v(vref)\n-40 0.99\n"]
    check_error "column: *no column v(va)*" [list model::column [model::read_table $path] v(va) $path]
    check_error "largest_difference: first has 2 points but second has 1" {model::largest_difference {1 2} {1}}
    check_error "largest_difference: second point 1 is \"x\"*" {model::largest_difference {1 2} {1 x}}
    check_error "largest_difference: first is empty" {model::largest_difference {} {}}
    check_error "fit_vbe: vbe point 2 is \"abc\"*" {model::fit_vbe {-40 27 105} {0.7 0.6 abc} 27}
    check_error "fit_quadratic: temperature has 4 points but value has 3" {model::fit_quadratic {-40 0 27 105} {1 2 3} 27}
    check_error "model: unknown parameter \"nokit\"" {model::parameters {nokit 1}}
    check_error "model: parameter gain is \"inf\"*" {model::parameters {gain inf}}
    set path [write_file bad.params "gain\n"]
    check_error "read_parameters: *line 1 is not a name and a value" [list model::read_parameters $path]
}
