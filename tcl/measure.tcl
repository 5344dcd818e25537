# Waveform measurements

namespace eval measure {}

# Input checks
proc measure::series {caller name values {minimum 1}} {
    if {[catch {llength $values} count]} {
        error "$caller: $name is not a list"
    }
    if {$count == 0} {
        error "$caller: $name is empty"
    }
    if {$count < $minimum} {
        error "$caller: $name has too few points ($count, at least $minimum needed)"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$caller: $name point $index is \"[string range $value 0 30]\", not a finite number"
        }
        incr index
    }
    return $count
}

proc measure::number {caller name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$caller: $name is \"[string range $value 0 30]\", not a finite number"
    }
}

proc measure::same_length {caller first_name first second_name second} {
    if {[llength $first] != [llength $second]} {
        error "$caller: $first_name has [llength $first] points but $second_name has [llength $second]"
    }
}

# Check that a time axis is numeric and never goes backwards
proc measure::axis {caller name values {minimum 2}} {
    series $caller $name $values $minimum
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value < $previous} {
            error "$caller: $name goes backwards at point $index ($previous to $value)"
        }
        set previous $value
        incr index
    }
    if {[lindex $values end] <= [lindex $values 0]} {
        error "$caller: $name does not advance ([lindex $values 0] to [lindex $values end])"
    }
}

proc measure::within {caller name value times} {
    number $caller $name $value
    if {$value < [lindex $times 0] || $value > [lindex $times end]} {
        error "$caller: $name $value lies outside the time axis ([lindex $times 0] to [lindex $times end])"
    }
}

# Linear interpolation on a checked axis
proc measure::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time at which a segment crosses a level
proc measure::crossing {t0 v0 t1 v1 level} {
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Box drift in ppm/C over the whole sweep
proc measure::box_drift {temperatures voltages} {
    set caller box_drift
    series $caller temperature $temperatures 2
    series $caller voltage $voltages 2
    same_length $caller temperature $temperatures voltage $voltages

    set sorted [lsort -real $temperatures]
    set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    if {$span <= 0} {
        error "$caller: temperature does not vary (all [lindex $sorted 0])"
    }

    set sorted [lsort -real $voltages]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set mean [expr {[tcl::mathop::+ {*}$voltages] / double([llength $voltages])}]
    if {$mean == 0} {
        error "$caller: voltage has a mean of zero"
    }
    return [expr {($high - $low) / (abs($mean) * $span) * 1e6}]
}

# Time after start from which the waveform stays within a relative band of its
# last value, in seconds counted from start. The entry point is interpolated
# between the last sample outside the band and the next one.
proc measure::settling_time {times values start band} {
    set caller settling_time
    axis $caller time $times
    series $caller value $values
    same_length $caller time $times value $values
    within $caller start $start $times
    number $caller band $band
    if {$band <= 0 || $band >= 1} {
        error "$caller: band $band is not a fraction between 0 and 1"
    }

    set final [lindex $values end]
    if {$final == 0} {
        error "$caller: final value is zero, so a relative band is undefined"
    }
    set limit [expr {$band * abs($final)}]

    # Find the last sample outside the band
    set first [lsearch -sorted -real -bisect $times $start]
    set outside -1
    for {set index [expr {[llength $values] - 1}]} {$index >= $first && $index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $limit} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    set v0 [lindex $values $outside]
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    set entry [crossing [lindex $times $outside] $v0 \
        [lindex $times $outside+1] [lindex $values $outside+1] $edge]
    return [expr {max($entry - $start, 0.0)}]
}

# Rising crossings of a level as a list of times
proc measure::rising_edges {times values level} {
    set edges {}
    set previous [lindex $values 0]
    set count [llength $values]
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $values $index]
        if {$previous < $level && $value >= $level} {
            lappend edges [crossing [lindex $times $index-1] $previous \
                [lindex $times $index] $value $level]
        }
        set previous $value
    }
    return $edges
}

# Trim code at the first rising edge of done, as {code time}. The bit
# waveforms are given with the MSB first.
proc measure::trim_code {times done bits threshold} {
    set caller trim_code
    axis $caller time $times
    series $caller done $done
    same_length $caller time $times done $done
    number $caller threshold $threshold
    if {$threshold <= 0} {
        error "$caller: threshold $threshold is not positive"
    }
    if {[catch {llength $bits} width] || $width == 0} {
        error "$caller: no bit waveforms given"
    }
    set weight [expr {$width - 1}]
    foreach bit $bits {
        series $caller trim$weight $bit
        same_length $caller time $times trim$weight $bit
        incr weight -1
    }

    # Find the first rising edge of done
    set edges [rising_edges $times $done $threshold]
    if {[llength $edges] == 0} {
        set sorted [lsort -real $done]
        error "$caller: done never rises through $threshold V (range [lindex $sorted 0] to [lindex $sorted end] V)"
    }
    set edge [lindex $edges 0]

    # Sample every bit at the edge
    # A bit still between 30 % and 70 % of the supply at the edge is refused,
    # because it switched together with done and its value is a guess.
    set code 0
    set weight [expr {$width - 1}]
    foreach bit $bits {
        set level [value_at $times $bit $edge]
        if {abs($level - $threshold) < 0.4 * $threshold} {
            error "$caller: trim$weight is mid-transition at the done edge ([format %.3g $level] V at [format %.6g $edge] s)"
        }
        set code [expr {2 * $code + ($level >= $threshold)}]
        incr weight -1
    }
    return [list $code $edge]
}

# Rising edges of a clock with start <= crossing time <= stop
proc measure::cycle_count {times clock threshold start stop} {
    set caller cycle_count
    axis $caller time $times
    series $caller clock $clock
    same_length $caller time $times clock $clock
    number $caller threshold $threshold
    within $caller start $start $times
    within $caller stop $stop $times
    if {$stop < $start} {
        error "$caller: stop $stop is before start $start"
    }

    set count 0
    foreach edge [rising_edges $times $clock $threshold] {
        if {$edge >= $start && $edge <= $stop} {
            incr count
        }
    }
    return $count
}

# Time average over a window, by the trapezoid rule
proc measure::window_mean {times values from to} {
    set caller window_mean
    axis $caller time $times
    series $caller value $values
    same_length $caller time $times value $values
    within $caller "window start" $from $times
    within $caller "window end" $to $times
    if {$to <= $from} {
        error "$caller: window end $to is not after window start $from"
    }

    # Integrate the interior samples plus the interpolated ends
    set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set last [lsearch -sorted -real -bisect $times $to]
    set previous_time $from
    set previous_value [value_at $times $values $from]
    set area 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Least-squares slope in ppm/C of the mean
proc measure::slope {temperatures voltages} {
    set caller slope
    set count [series $caller temperature $temperatures 2]
    series $caller voltage $voltages 2
    same_length $caller temperature $temperatures voltage $voltages

    set mean_t [expr {[tcl::mathop::+ {*}$temperatures] / double($count)}]
    set mean_v [expr {[tcl::mathop::+ {*}$voltages] / double($count)}]
    if {$mean_v == 0} {
        error "$caller: voltage has a mean of zero"
    }
    set sxx 0.0
    set sxy 0.0
    foreach t $temperatures v $voltages {
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
        set sxy [expr {$sxy + ($t - $mean_t) * ($v - $mean_v)}]
    }
    if {$sxx == 0} {
        error "$caller: temperature does not vary (all [lindex $temperatures 0])"
    }
    return [expr {$sxy / $sxx / abs($mean_v) * 1e6}]
}

# Highest value from a time on
proc measure::peak {times values from} {
    set caller peak
    axis $caller time $times
    series $caller value $values
    same_length $caller time $times value $values
    within $caller start $from $times

    set highest [value_at $times $values $from]
    foreach time $times value $values {
        if {$time >= $from && $value > $highest} {
            set highest $value
        }
    }
    return $highest
}

# Secant slope between two points in ppm/C of their mean
proc measure::secant_slope {t1 v1 t2 v2} {
    set caller secant_slope
    foreach {name value} [list "first temperature" $t1 "first voltage" $v1 "second temperature" $t2 "second voltage" $v2] {
        number $caller $name $value
    }
    if {$t2 == $t1} {
        error "$caller: both points lie at $t1 C"
    }
    set mean [expr {($v1 + $v2) / 2.0}]
    if {$mean == 0} {
        error "$caller: voltage has a mean of zero"
    }
    return [expr {($v2 - $v1) / (abs($mean) * ($t2 - $t1)) * 1e6}]
}
