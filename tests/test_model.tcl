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
    foreach {code slope} {0 0 16 32 31 63} {
        foreach t {-40 -10 20 50 80 105} {
            lappend points [list $code $slope $t [model::vref $truth $t 3.3 $code $slope]]
        }
    }
    proc residuals {points parameters} {
        set result {}
        foreach point $points {
            lassign $point code slope t value
            lappend result [expr {([model::vref $parameters $t 3.3 $code $slope] - $value) * 1e3}]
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
    check_near [dict get [model::core $parameters 27 3.3 16] clamp] [dict get $parameters vos] 1e-15 "only the offset at code 16"
}

# Rt at 27 C is 9.7k + 4.5k = 14.2 kohm, so with u = 0.003 and I(M1) = 2.5 uA
# one step is 0.003 * 2.5e-6 * 14200 = 0.1065 mV; kstep 1.2 makes it 0.1278 mV.
case "clamp step is one trim unit current in Rt a code" {
    set parameters [model::parameters {vos 0.1e-3 kstep 1.2 pstep 0 rth 9.7e3 rts 4.5e3 unit 0.003 tcu 0 tcu2 0}]
    check_near [model::clamp $parameters 27 0 2.5e-6] [expr {0.1e-3 + 16 * 0.1278e-3}] 1e-12 "code 0"
    check_near [model::clamp $parameters 27 31 2.5e-6] [expr {0.1e-3 - 15 * 0.1278e-3}] 1e-12 "code 31"
    check_near [model::clamp $parameters 27 16 2.5e-6] 0.1e-3 1e-15 "code 16"
    check_near [model::clamp $parameters 27 0 5e-6] [expr {0.1e-3 + 32 * 0.1278e-3}] 1e-12 "twice the current"
}

case "slope units follow the weight of each bit" {
    set parameters [model::parameters]
    check_near [model::slope_units $parameters 0] 0.0 0 "code 0"
    check_near [model::slope_units $parameters 37] 37.0 0 "code 37"
    check_near [model::slope_units $parameters 63] 63.0 0 "code 63"
    set uneven [model::parameters {slope_weight5 30.5 slope_weight0 1.25}]
    check_near [model::slope_units $uneven 31] 31.25 1e-12 "below the carry"
    check_near [model::slope_units $uneven 32] 30.5 1e-12 "above the carry"
    check [expr {[model::slope_units $uneven 32] < [model::slope_units $uneven 31]}] "a short top bit steps back at the carry"
    check_error "slope_units: slope code \"64\"*" {model::slope_units [model::parameters] 64}
    check_error "slope_units: slope code \"-1\"*" {model::slope_units [model::parameters] -1}
    check_error "slope_units: slope code \"2.5\"*" {model::slope_units [model::parameters] 2.5}
}

# beta at 105 C with us 0.005, tcus -2e-4 and tcus2 1e-6 is
# 40 * 0.005 * (1 - 0.0156 + 0.006084) = 0.1980968 at slope code 40.
case "slope code adds NF VT ln(1 + beta I(M1) / I2) to dVBE and beta I(M1) to the supply" {
    set parameters [model::parameters {us 0.005 tcus -2e-4 tcus2 1e-6 unit 0.003 tcu 0 tcu2 0 nf 1.01 tnf 0 leak 0}]
    check_near [model::beta $parameters 105 40] 0.1980968 1e-9 "beta"
    set core [model::core $parameters 105 3.3 16 40]
    set vt [expr {1.380649e-23 * (105 + 273.15) / 1.602176634e-19}]
    set gain [expr {1.0 + 0.1980968 / (1.0 + 31 * 0.003)}]
    set expected [expr {1.01 * $vt * log(8.0 * $gain * [dict get $core i2] / [dict get $core i1])}]
    check_near [dict get $core dvbe] $expected 1e-9 "dVBE"
    set i_m1 [expr {[dict get $core i2] / (1.0 + 31 * 0.003)}]
    set base [expr {(2.0 + 3.0 + 62 * 0.003) * $i_m1}]
    check_near [expr {[dict get $core idd] - $base}] [expr {0.1980968 * $i_m1}] 1e-15 "supply current of the DAC"
    set nominal [model::parameters]
    set low [model::vref $nominal 27 3.3 16 0]
    set middle [model::vref $nominal 27 3.3 16 32]
    set high [model::vref $nominal 27 3.3 16 63]
    check [expr {$low < $middle && $middle < $high}] "Vref rises with the slope code ($low, $middle, $high)"
    set cold [expr {[model::vref $nominal -40 3.3 16 63] - [model::vref $nominal -40 3.3 16 0]}]
    set hot [expr {[model::vref $nominal 105 3.3 16 63] - [model::vref $nominal 105 3.3 16 0]}]
    check [expr {$hot > 1.3 * $cold}] "the slope code adds a PTAT term ($cold V cold, $hot V hot)"
}

# Leakage with 0.65 eV doubles about every 9 C near 105 C: 3e-16 A at 27 C is
# 3e-16 * exp(0.65 / 8.617e-5 * (1 / 300.15 - 1 / 378.15)) = 5.3498e-14 A at 105 C.
case "unit leakage follows its activation energy" {
    check_near [model::leakage 3e-16 0.65 105 27] 5.3498e-14 0.0005e-14 "at 105 C"
    check_near [model::leakage 3e-16 0.65 27 27] 3e-16 1e-30 "at 27 C"
    check [expr {[model::leakage 3e-16 0.65 -40 27] < 1e-17}] "small when cold"
}

# dVBE of Q2 at 3 uA against Q1 at 1 uA and 4 uA, with the leakage bypassing both arrays
proc emission_curves {nf tnf leak energy} {
    global kelvin vt_per_kelvin
    set temperatures {}
    for {set t -40} {$t <= 105} {incr t 5} {
        lappend temperatures $t
    }
    set curves {}
    foreach q1 {1e-6 4e-6} {
        set values {}
        foreach t $temperatures {
            set vt [expr {$vt_per_kelvin * ($t + $kelvin)}]
            set unit [model::leakage $leak $energy $t 27]
            lappend values [expr {($nf + $tnf * ($t - 27)) * $vt * log(8.0 * (3e-6 - 32 * $unit) / ($q1 - 256 * $unit))}]
        }
        lappend curves [list 3e-6 $q1 $values]
    }
    return [list $temperatures $curves]
}

case "emission fit recovers NF, its slope and the leakage" {
    lassign [emission_curves 1.02 1.5e-4 3e-16 0.65] temperatures curves
    set fitted [model::fit_emission $temperatures $curves 27 256 32]
    check_near [dict get $fitted nf] 1.02 1e-6 "nf"
    check_near [dict get $fitted tnf] 1.5e-4 1e-8 "tnf"
    check_near [dict get $fitted leak] 3e-16 0.003e-16 "leakage"
    check_near [dict get $fitted leak_energy] 0.65 1e-4 "activation energy"
}

case "emission fit tells a falling NF and a larger leakage" {
    lassign [emission_curves 1.03 -1.5e-4 1e-14 0.9] temperatures curves
    set fitted [model::fit_emission $temperatures $curves 27 256 32]
    check_near [dict get $fitted tnf] -1.5e-4 1e-8 "tnf"
    check_near [dict get $fitted leak] 1e-14 0.001e-14 "leakage"
    check_near [dict get $fitted leak_energy] 0.9 1e-4 "activation energy"
}

case "emission fit without leakage gives none" {
    lassign [emission_curves 1.02 1.5e-4 0 0.65] temperatures curves
    set fitted [model::fit_emission $temperatures $curves 27 256 32]
    check_near [dict get $fitted leak] 0.0 1e-20 "leakage"
    check_near [dict get $fitted nf] 1.02 1e-6 "nf"
}

case "emission fit rejects missing and garbled curves" {
    lassign [emission_curves 1.02 1.5e-4 3e-16 0.65] temperatures curves
    check_error "fit_emission: 1 curves, two Q1 currents are needed" [list model::fit_emission $temperatures [lrange $curves 0 0] 27 256 32]
    set same [list [lindex $curves 0] [lindex $curves 0]]
    check_error "fit_emission: every curve has the same Q1 current" [list model::fit_emission $temperatures $same 27 256 32]
    set short [list [lindex $curves 0] [list 3e-6 4e-6 [lrange [lindex $curves 1 2] 0 end-1]]]
    check_error "fit_emission: temperature has 30 points but dvbe has 29" [list model::fit_emission $temperatures $short 27 256 32]
    set garbled [list [lindex $curves 0] [list 3e-6 4e-6 [lreplace [lindex $curves 1 2] 3 3 abc]]]
    check_error "fit_emission: dvbe point 3 is \"abc\"*" [list model::fit_emission $temperatures $garbled 27 256 32]
    set negative [list [lindex $curves 0] [list 3e-6 -4e-6 [lindex $curves 1 2]]]
    check_error "fit_emission: q1 current -4e-6 is not positive" [list model::fit_emission $temperatures $negative 27 256 32]
    check_error "fit_emission: a curve is not*" [list model::fit_emission $temperatures [list {3e-6 1e-6} [lindex $curves 1]] 27 256 32]
}

# The fit of the bench stacks the share curves of two slope codes on one temperature list.
case "slope share fit over two stacked codes recovers the share and its coefficients" {
    set temperatures {}
    set shares {}
    foreach code {32 63} {
        foreach t {-40 -10 20 50 80 105} {
            lappend temperatures $t
            lappend shares [expr {0.00543 * (1 - 1.9e-4 * ($t - 27) + 5e-7 * ($t - 27) ** 2)}]
        }
    }
    set fitted [model::fit_quadratic $temperatures $shares 27]
    check_near [dict get $fitted r] 0.00543 1e-9 "share"
    check_near [dict get $fitted tc1] -1.9e-4 1e-9 "first order"
    check_near [dict get $fitted tc2] 5e-7 1e-11 "second order"
}

# OpenVAF's k and q are the 1998 values, against the exact ones in Tcl, which
# leaves about 0.5 uV; a wrong term moves Vref by millivolts.
case "compiled model agrees with the Tcl equations at every pair of codes" {
    foreach tool {openvaf ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH, so the compiled model cannot be checked"
        }
    }
    set folder [file join $::scratch va]
    file mkdir $folder
    set osdi [file join $folder pawgap.osdi]
    exec openvaf [file join $::root model pawgap.va] -o $osdi >& [file join $folder openvaf.log]
    set parameters [model::parameters {us 0.0055 tcus -2e-4 tcus2 1e-7 slope_weight5 32.5 leak 1e-16 leak_energy 0.7
        kstep 1.03 pstep 0.1 vos 2e-5 k_mismatch 0.002 q2_area 1.01 line 0.01 gain 0.99 dvbe 0.004}]
    set pairs {0 0 16 32 31 63 8 48 23 17}
    set deck "* pawgap model against its equations\n[model::card check $parameters]\nVvdd vdd 0 3.0\n"
    foreach {code slope} $pairs {
        append deck "N${code}_$slope r${code}_$slope vdd 0 check code=$code slope=$slope\nR${code}_$slope r${code}_$slope 0 10meg\n"
    }
    append deck ".control\npre_osdi $osdi\nset wr_singlescale\nset wr_vecnames\ndc temp -40 105 29\n"
    append deck "wrdata [file join $folder va.txt] [join [lmap {code slope} $pairs {string cat v(r ${code}_$slope )}]]\n.endc\n.end\n"
    set channel [open [file join $folder va.sp] w]
    puts $channel $deck
    close $channel
    exec ngspice -b [file join $folder va.sp] > [file join $folder va.log] 2>@1
    set table [model::read_table [file join $folder va.txt]]
    set largest 0.0
    foreach {code slope} $pairs {
        foreach t [dict get $table temp-sweep] value [dict get $table v(r${code}_$slope)] {
            set largest [expr {max($largest, abs([model::vref $parameters $t 3.0 $code $slope] - $value))}]
        }
    }
    check [expr {$largest < 2e-6}] "largest difference [format %.3g $largest] V"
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
    # The leakage follows the unit count rather than the area, so it is left out.
    set twice [model::parameters {q1_area 2.0 leak 0}]
    set units [model::parameters {q1_units 512 leak 0}]
    check_near [model::vref $twice 60 3.3 16] [model::vref $units 60 3.3 16] 1e-12 "Q1 area"
    set larger [model::parameters {q2_area 1.2 leak 0}]
    set current [model::parameters [list i_r 3.6e-6 q1_area [expr {1.0 / 1.2}] leak 0]]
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
