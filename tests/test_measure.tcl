# Measurement procedure tests

source [file join $::root tcl measure.tcl]

# Sample a formula of t on a uniform grid
proc grid {count step formula} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr $formula]
    }
    return [list $times $values]
}

case "box drift of a parabola with a known ppm/C" {
    # V = 1 - 1e-5 (T - 20)^2 on T = -40..105 in 1 C steps (146 points).
    # max = 1 at 20 C, min = 1 - 1e-5 * 85^2 = 0.92775 at 105 C, so the
    # swing is 0.07225 V. The sum of x^2 for x = -60..85 is
    # 73810 + 208335 = 282145, so the mean of V is 1 - 1e-5 * 282145 / 146
    # = 0.980675. Drift = 0.07225 / (0.980675 * 145) * 1e6 = 508.0948 ppm/C.
    # A max or min denominator gives 498.28 or 537.07, a span of 146 C 504.6.
    set temperatures {}
    set voltages {}
    for {set t -40} {$t <= 105} {incr t} {
        lappend temperatures $t
        lappend voltages [expr {1.0 - 1e-5 * ($t - 20) ** 2}]
    }
    check_near [measure::box_drift $temperatures $voltages] 508.0948 0.001 "drift"
}

# Six points, min 0.990 and max 1.012, mean 6.009 / 6 = 1.0015, so the drift
# is 0.022 / (1.0015 * 145) * 1e6 = 151.4969 ppm/C in either order. Neither
# extreme sits at both ends, so end-point differences give other answers.
case "box drift with the minimum before the maximum" {
    set temperatures {-40 -10 20 50 80 105}
    set voltages {0.990 0.995 1.000 1.004 1.012 1.008}
    check_near [measure::box_drift $temperatures $voltages] 151.4969 0.001 "drift"
}

case "box drift with the maximum before the minimum" {
    set temperatures {-40 -10 20 50 80 105}
    set voltages {1.004 1.012 1.008 1.000 0.990 0.995}
    check_near [measure::box_drift $temperatures $voltages] 151.4969 0.001 "drift"
}

case "box drift of a sweep run from hot to cold" {
    set temperatures {105 80 50 20 -10 -40}
    set voltages {0.995 0.990 1.000 1.008 1.012 1.004}
    check_near [measure::box_drift $temperatures $voltages] 151.4969 0.001 "drift"
}

case "box drift rejects garbled inputs" {
    check_error "box_drift: temperature is empty" {measure::box_drift {} {1.0 1.0}}
    check_error "box_drift: voltage point 1 is \"abc\"*" {measure::box_drift {0 10} {1.0 abc}}
    check_error "box_drift: temperature has 3 points but voltage has 2" {measure::box_drift {0 10 20} {1.0 1.1}}
    check_error "box_drift: temperature does not vary*" {measure::box_drift {27 27} {1.0 1.1}}
    check_error "box_drift: voltage has a mean of zero" {measure::box_drift {0 10} {-1.0 1.0}}
    check_error "box_drift: voltage point 0 is \"NaN\"*" {measure::box_drift {0 10} {NaN 1.0}}
    check_error "box_drift: temperature is not a list" {measure::box_drift "\{0 10" {1.0 1.0}}
    check_error "box_drift: voltage has too few points (1, at least 2 needed)" {measure::box_drift {0 10} {1.0}}
}

case "settling time of an exponential" {
    # v = 1 - exp(-t / 1 us) to 20 us. The final value differs from 1 by
    # e^-20, so the 0.5 % band is entered at t = ln(200) us = 5.298317 us.
    # A 1 % or 0.25 % band gives 4.605 or 5.991 us.
    lassign [grid 2001 1e-8 {1.0 - exp(-$t / 1e-6)}] times values
    check_near [measure::settling_time $times $values 0.0 0.005] 5.298317e-6 1e-9 "from 0"
    check_near [measure::settling_time $times $values 1e-6 0.005] 4.298317e-6 1e-9 "from 1 us"
}

case "settling time when the waveform leaves the band once" {
    # A step to 1.0 enters the band at 2.0995 us. A glitch to 1.02 from 6.2 to
    # 6.6 us leaves it, and the fall from 6.6 to 6.8 us crosses 1.005 at
    # 6.6 + 0.2 * 0.015 / 0.02 = 6.75 us, which is the answer.
    set times {0 2.0e-6 2.1e-6 6.0e-6 6.2e-6 6.6e-6 6.8e-6 10e-6}
    set values {0 0 1.0 1.0 1.02 1.02 1.0 1.0}
    check_near [measure::settling_time $times $values 0.0 0.005] 6.75e-6 1e-12 "after the glitch"
}

case "settling time of a waveform already in the band" {
    set times {0 1e-6 2e-6 3e-6}
    set values {1.001 0.999 1.002 1.0}
    check_near [measure::settling_time $times $values 0.0 0.005] 0.0 0.0 "settled at start"
}

case "settling time rejects garbled inputs" {
    check_error "settling_time: time point 1 is \"x\"*" {measure::settling_time {0 x 2} {1 1 1} 0 0.005}
    check_error "settling_time: time goes backwards at point 2*" {measure::settling_time {0 2 1} {1 1 1} 0 0.005}
    check_error "settling_time: time has 3 points but value has 2" {measure::settling_time {0 1 2} {1 1} 0 0.005}
    check_error "settling_time: final value is zero*" {measure::settling_time {0 1 2} {1 0.5 0} 0 0.005}
    check_error "settling_time: band 5 is not a fraction*" {measure::settling_time {0 1 2} {1 1 1} 0 5}
    check_error "settling_time: start 3 lies outside*" {measure::settling_time {0 1 2} {1 1 1} 3 0.005}
    check_error "settling_time: value is empty" {measure::settling_time {0 1 2} {} 0 0.005}
}

# Done and trim bits at dvdd = 1.2 V on a 0.1 us grid to 10 us. Done ramps
# from sample 40 to 46, so it crosses 0.6 V at sample 43 (4.3 us), and falls
# from sample 70 to 76. The bits read 22 (10110) before 2 us, 13 (01101) from
# 2 us and 5 (00101) from 6 us. A falling edge reads 5, reversed bits read
# 22, and a threshold of 1.2 V or 0.3 V puts the edge at 4.6 or 4.15 us.
proc trim_waves {done_formula} {
    set times {}
    set done {}
    set bits [lrepeat 5 {}]
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-7}]
        lappend done [expr $done_formula]
        set code [expr {$i < 20 ? 22 : ($i < 60 ? 13 : 5)}]
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lset bits [expr {4 - $bit}] end+1 [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
    }
    return [list $times $done $bits]
}

set normal_done {$i <= 40 ? 0.0 : ($i <= 46 ? 0.2 * ($i - 40) : ($i <= 70 ? 1.2 : ($i <= 76 ? 0.2 * (76 - $i) : 0.0)))}

case "trim code 13 at the rising edge of done" {
    lassign [trim_waves $normal_done] times done bits
    lassign [measure::trim_code $times $done $bits 0.6] code edge
    check_equal $code 13 "code"
    check_near $edge 4.3e-6 1e-12 "edge time"
}

case "trim code skips a done that starts high" {
    # Done is high for the first 0.4 us and falls before the real edge.
    lassign [trim_waves {$i < 5 ? 1.2 : ($i <= 40 ? 0.0 : ($i <= 46 ? 0.2 * ($i - 40) : 1.2))}] times done bits
    lassign [measure::trim_code $times $done $bits 0.6] code edge
    check_equal $code 13 "code"
    check_near $edge 4.3e-6 1e-12 "edge time"
}

case "trim code rejects a bit switching with done" {
    # Bit trim0 is made to ramp together with done.
    lassign [trim_waves $normal_done] times done bits
    lset bits 4 $done
    check_error "trim_code: trim0 is mid-transition at the done edge*" {measure::trim_code $times $done $bits 0.6}
}

case "trim code rejects garbled inputs" {
    lassign [trim_waves $normal_done] times done bits
    check_error "trim_code: done never rises through 0.6 V*" {measure::trim_code $times [lrepeat 101 0.0] $bits 0.6}
    check_error "trim_code: time has 101 points but trim2 has 3" {measure::trim_code $times $done [lreplace $bits 2 2 {0 0 0}] 0.6}
    check_error "trim_code: trim4 is empty" {measure::trim_code $times $done [lreplace $bits 0 0 {}] 0.6}
    check_error "trim_code: threshold is \"high\"*" {measure::trim_code $times $done $bits high}
    check_error "trim_code: no bit waveforms given" {measure::trim_code $times $done {} 0.6}
    check_error "trim_code: done point 7 is \"z\"*" {measure::trim_code $times [lreplace $done 7 7 z] $bits 0.6}
}

# Clock at 1 MHz on a 50 ns grid to 20 us. It rises at k + 0.475 us and
# falls at k + 0.975 us.
proc clock_waves {} {
    set times {}
    set clock {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {$i * 5e-8}]
        lappend clock [expr {$i % 20 >= 10 ? 1.2 : 0.0}]
    }
    return [list $times $clock]
}

case "cycle count on a known clock" {
    # Rising edges up to 10.7 us: k = 0..10, so 11 (falling edges give 10).
    # From 2 us: k = 2..10, so 9 (falling edges give 8).
    lassign [clock_waves] times clock
    check_equal [measure::cycle_count $times $clock 0.6 0.0 10.7e-6] 11 "from 0"
    check_equal [measure::cycle_count $times $clock 0.6 2e-6 10.7e-6] 9 "from 2 us"
    check_equal [measure::cycle_count $times $clock 0.6 0.0 [lindex $times end]] 20 "whole record"
}

case "cycle count rejects garbled inputs" {
    lassign [clock_waves] times clock
    check_error "cycle_count: clock is empty" {measure::cycle_count $times {} 0.6 0 1e-6}
    check_error "cycle_count: stop 30e-6 lies outside*" {measure::cycle_count $times $clock 0.6 0 30e-6}
    check_error "cycle_count: stop 1e-6 is before start 2e-6" {measure::cycle_count $times $clock 0.6 2e-6 1e-6}
    check_error "cycle_count: time has 400 points but clock has 401" {measure::cycle_count [lrange $times 1 end] $clock 0.6 1e-6 2e-6}
}

case "window mean of a ramp and a step" {
    # v = 2 + 0.3 t/us, so the mean over 2.5..7.5 us is 2 + 0.3 * 5 = 3.5.
    lassign [grid 11 1e-6 {2.0 + 0.3 * $t / 1e-6}] times values
    check_near [measure::window_mean $times $values 2.5e-6 7.5e-6] 3.5 1e-12 "ramp"

    # A step from 1 to 3 ramped over 4 to 4.001 us gives
    # (1 * 4 + 2 * 0.001 + 3 * 5.999) / 10 = 2.1999.
    set times {0 4e-6 4.001e-6 10e-6}
    set values {1 1 3 3}
    check_near [measure::window_mean $times $values 0 10e-6] 2.1999 1e-9 "step"
}

case "window mean rejects garbled inputs" {
    check_error "window_mean: window start -1 lies outside*" {measure::window_mean {0 1 2} {1 1 1} -1 2}
    check_error "window_mean: window end 1 is not after window start 1" {measure::window_mean {0 1 2} {1 1 1} 1 1}
    check_error "window_mean: value point 2 is \"-\"*" {measure::window_mean {0 1 2} {1 1 -} 0 2}
    check_error "window_mean: time does not advance*" {measure::window_mean {1 1 1} {1 1 1} 1 1}
}

case "slope of a straight line with a known ppm/C" {
    # V = 1 + 20e-6 (T - 32.5) on T = -40..105: the mean is 1, so the slope is 20 ppm/C.
    # A fit that used the end points or the first point as the reference would also give 20,
    # so a bowed curve is added: V + 1e-6 (T - 32.5)^2 keeps the slope at 20 by symmetry.
    set temperatures {}
    set line {}
    set bowed {}
    for {set t -40} {$t <= 105} {incr t 5} {
        lappend temperatures $t
        lappend line [expr {1.0 + 20e-6 * ($t - 32.5)}]
        lappend bowed [expr {1.0 + 20e-6 * ($t - 32.5) + 1e-6 * ($t - 32.5) ** 2}]
    }
    check_near [measure::slope $temperatures $line] 20.0 1e-6 "line"
    set mean [expr {[tcl::mathop::+ {*}$bowed] / double([llength $bowed])}]
    check_near [measure::slope $temperatures $bowed] [expr {20.0 / $mean}] 1e-6 "bowed"
}

case "slope keeps its sign in both sweep orders" {
    set rising {}
    set falling {}
    for {set t -40} {$t <= 105} {incr t 5} {
        lappend rising $t
        set falling [linsert $falling 0 $t]
    }
    set down {}
    foreach t $rising {
        lappend down [expr {2.0 - 60e-6 * $t}]
    }
    set expected [expr {-60e-6 / (2.0 - 60e-6 * 32.5) * 1e6}]
    check_near [measure::slope $rising $down] $expected 1e-6 "cold to hot"
    check_near [measure::slope $falling [lreverse $down]] $expected 1e-6 "hot to cold"
}

case "slope rejects garbled inputs" {
    check_error "slope: temperature is empty" {measure::slope {} {1.0 1.0}}
    check_error "slope: voltage point 1 is \"x\"*" {measure::slope {0 10} {1.0 x}}
    check_error "slope: temperature has 3 points but voltage has 2" {measure::slope {0 10 20} {1.0 1.1}}
    check_error "slope: temperature does not vary*" {measure::slope {27 27} {1.0 1.1}}
    check_error "slope: voltage has a mean of zero" {measure::slope {0 10} {-1.0 1.0}}
}

case "peak of a start-up overshoot" {
    # An overshoot to 1.5 V at 3 us on the way to 1.0 V; before 1 us the supply ramp reads 2 V.
    set times {0 0.5e-6 1e-6 2e-6 3e-6 4e-6 6e-6 10e-6}
    set values {0 2.0 0.2 1.2 1.5 1.1 1.0 1.0}
    check_near [measure::peak $times $values 1e-6] 1.5 1e-12 "overshoot"
    check_near [measure::peak $times $values 0] 2.0 1e-12 "from the start"
    check_near [measure::peak $times $values 3.5e-6] 1.3 1e-12 "interpolated start"
}

case "peak finds the highest value in both orders" {
    set times {0 1 2 3 4}
    check_near [measure::peak $times {1.0 1.4 1.1 1.2 1.0} 0] 1.4 1e-12 "early peak"
    check_near [measure::peak $times {1.0 1.2 1.1 1.4 1.0} 0] 1.4 1e-12 "late peak"
}

case "peak rejects garbled inputs" {
    check_error "peak: value is empty" {measure::peak {0 1} {} 0}
    check_error "peak: value point 1 is \"nan\"*" {measure::peak {0 1} {1 nan} 0}
    check_error "peak: start 5 lies outside*" {measure::peak {0 1 2} {1 1 1} 5}
    check_error "peak: time has 3 points but value has 2" {measure::peak {0 1 2} {1 1} 0}
}
