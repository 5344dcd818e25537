# Trim procedure arithmetic and secant slope tests

source [file join $::root tcl measure.tcl]
source [file join $::root tcl procedure.tcl]

# 0.999 V at -40 C and 1.001 V at 105 C: 0.002 / (1.000 * 145) * 1e6 = 13.7931 ppm/C.
# A slope over the end value or over 146 C gives 13.779 or 13.699.
case "secant slope of a known rise, given in either order" {
    check_near [measure::secant_slope -40 0.999 105 1.001] 13.7931 0.0005 "rising"
    check_near [measure::secant_slope 105 1.001 -40 0.999] 13.7931 0.0005 "reversed"
    check_near [measure::secant_slope -40 1.001 105 0.999] -13.7931 0.0005 "falling"
}

case "secant slope refuses a garbled or degenerate input" {
    check_error "*not a finite number*" {measure::secant_slope -40 abc 105 1.0}
    check_error "*not a finite number*" {measure::secant_slope -40 0.99 105 nan}
    check_error "*both points lie at*" {measure::secant_slope 27 0.99 27 1.0}
    check_error "*mean of zero*" {measure::secant_slope -40 -1 105 1}
}

# With a gain of 620 ppm/C and a spread of 0.0065, code 40 lies
# 620 ln(1.26 / 1.208) = 26.1303 ppm/C above code 32. Half the gain would give
# code 48, and a change of the other sign code 24.
case "code for a known change about code 32, in both directions" {
    check_equal [procedure::code_for 26.1303 620 0.0065] 40 "up"
    check_equal [procedure::code_for 0 620 0.0065] 32 "none"
    check_equal [procedure::code_for -26.1303 620 0.0065] 24 "down"
    check_equal [procedure::code_for 26.1303 310 0.0065] 48 "half the gain"
    check_equal [procedure::code_for 5000 620 0.0065] 63 "above the range"
    check_equal [procedure::code_for -5000 620 0.0065] 0 "below the range"
}

case "code for refuses a garbled input" {
    check_error "*change*not a finite number*" {procedure::code_for x 620 0.0065}
    check_error "*must be positive*" {procedure::code_for 1 0 0.0065}
    check_error "*must be positive*" {procedure::code_for 1 620 -0.0065}
}

# With the design values set to a slope of 2 ppm/C, a gain of 620 ppm/C and a
# spread of 0.0065, Vref 1.0 V at 27 C and 0.99811784 V at 105 C is a secant
# slope of -24.1303 ppm/C, 26.1303 below the design value, so the procedure moves to code 40.
# The two reads swapped give +24.2 ppm/C, and code 25.
case "slope code from the two reads of a part" {
    set procedure::design_slope 2.0
    set procedure::slope_gain 620.0
    set procedure::slope_spread 0.0065
    check_equal [procedure::slope_code 1.0 0.9981178377] 40 "reads in order"
    check_equal [procedure::slope_code 0.9981178377 1.0] 25 "reads swapped"
    check_equal [procedure::slope_code 1.0 [expr {1.0 + 2.0e-6 * 78}]] 32 "design slope"
}

# With a gain of 0.1546 V and a spread of 0.0047, 1.00777159 V at 27 C sits
# 0.1546 ln(1.094 / 1.1504) = -7.7716 mV from code 32 to code 20, so the
# single-temperature variant moves to code 20.
case "level code from the 27 C read alone" {
    set procedure::design_vref 1.0
    set procedure::vref_gain 0.1546
    set procedure::vref_spread 0.0047
    check_equal [procedure::level_code 1.0077715880] 20 "high part"
    check_equal [procedure::level_code 1.0] 32 "nominal part"
    check [expr {[procedure::level_code 0.99] > 32}] "a low part needs a higher code"
}

case "slope and level code refuse a garbled read" {
    check_error "*not a positive number*" {procedure::slope_code "" 1.0}
    check_error "*not a positive number*" {procedure::slope_code 1.0 -0.5}
    check_error "*not a positive number*" {procedure::level_code inf}
}

# Replace the solver by a clamp whose va - vb falls linearly with the code and
# crosses zero at the given code, and count the points solved
proc fake_clamp {crossing {step 0.107e-3}} {
    set ::solved {}
    set ::kept {}
    proc ::procedure::set_code {code} {}
    proc ::procedure::point {code} [string map [list @CROSSING@ $crossing @STEP@ $step] {
        if {![dict exists $::kept $code]} {
            lappend ::solved $code
            set difference [expr {(@CROSSING@ - $code) * @STEP@}]
            dict set ::kept $code [dict create va [expr {0.6 + $difference}] vb 0.6 vref [expr {1.0 + $code * 1e-4}]]
        }
        return [dict get $::kept $code]
    }]
}

# Replay the five trials of the FSM on the same clamp
proc replay {} {
    set code 0
    foreach bit {16 8 4 2 1} {
        set values [procedure::point [expr {$code | $bit}]]
        if {[dict get $values va] > [dict get $values vb]} {
            incr code $bit
        }
    }
    return $code
}

# va - vb crosses zero at 17.4, so code 17 is the last with va above vb. Code 16
# is solved first and gives the untrimmed vref, 1.0016 V.
case "walk ends on the last code with va above vb" {
    fake_clamp 17.4
    lassign [procedure::search] code untrimmed va vb vref
    check_equal $code 17 "code"
    check_near $untrimmed 1.0016 1e-9 "untrimmed vref at code 16"
    check_near $vref 1.0017 1e-9 "vref at the code"
    check [expr {$va > $vb}] "va above vb at the code"
    check [expr {[llength $::solved] <= 3}] "at most three points solved, got $::solved"
}

# With the step taken twice as large as the clamp's, the first guess lands far
# off, and the walk still ends where the five trials end.
case "walk agrees with the five trials of the FSM, wherever the crossing lies" {
    foreach crossing {-3.0 0.2 0.9 5.5 15.99 16.01 22.7 30.5 31.2 40.0} {
        foreach step {0.107e-3 0.214e-3 0.05e-3} {
            fake_clamp $crossing $step
            set expected [replay]
            fake_clamp $crossing $step
            check_equal [lindex [procedure::search] 0] $expected "crossing $crossing, step $step"
        }
    }
}

case "walk from an earlier code solves its neighbour only" {
    fake_clamp 9.3
    check_equal [lindex [procedure::search_again 9] 0] 9 "code kept"
    check_equal $::solved {9 10} "points solved"
    fake_clamp 12.6
    check_equal [lindex [procedure::search_again 9] 0] 12 "code moved up"
    fake_clamp 4.2
    check_equal [lindex [procedure::search_again 9] 0] 4 "code moved down"
}

case "walk refuses a garbled clamp voltage" {
    proc ::procedure::set_code {code} {}
    proc ::procedure::point {code} {
        return [dict create va 0.6x vb 0.6 vref 1.0]
    }
    check_error "*va is \"0.6x\", not a finite number*" {procedure::search}
    proc ::procedure::point {code} {
        return [dict create va 0.6 vb nan vref 1.0]
    }
    check_error "*vb is \"nan\", not a finite number*" {procedure::search_again 3}
}
