# Model records over mismatch samples

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] procedure.tcl]

namespace eval records {
    variable kinds {relative absolute}

    # Parameters that hold counts or settings rather than a drawn quantity
    variable fixed {tref q1_units q2_units trim_units vdd_r vmin vwidth}
}

# Normal deviate by the Box-Muller method on Tcl's own generator
proc records::normal {} {
    set radius [expr {sqrt(-2.0 * log(rand()))}]
    return [expr {$radius * cos(2.0 * acos(-1.0) * rand())}]
}

# Mismatch table: a header line naming the corner columns, then one row a
# parameter with its kind, one sigma at each corner and the source of the figures
proc records::read_mismatch {path corners} {
    variable kinds
    variable fixed
    if {![file readable $path]} {
        error "read_mismatch: $path: missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {[lrange $words 0 1] ne {parameter kind} || [lindex $words end] ne "source" || [llength $words] < 4} {
                error "read_mismatch: $path: line $number is not a header \"parameter kind CORNER ... source\""
            }
            set header [lrange $words 2 end-1]
            foreach corner $corners {
                if {$corner ni $header} {
                    error "read_mismatch: $path: no column for corner $corner (has [join $header {, }])"
                }
            }
            continue
        }

        # Check one row
        set width [llength $header]
        if {[llength $words] < $width + 3} {
            error "read_mismatch: $path: line $number has [llength $words] fields, at least [expr {$width + 3}] needed"
        }
        set name [lindex $words 0]
        set kind [lindex $words 1]
        if {$name ne "comparator" && (![dict exists $model::defaults $name] || $name in $fixed)} {
            error "read_mismatch: $path: line $number: \"$name\" is not a drawn model parameter or comparator"
        }
        if {[lsearch -exact -index 0 $rows $name] >= 0} {
            error "read_mismatch: $path: line $number: $name is given twice"
        }
        if {$kind ni $kinds} {
            error "read_mismatch: $path: line $number: kind \"$kind\" is not one of [join $kinds {, }]"
        }
        if {$name eq "comparator" && $kind ne "absolute"} {
            error "read_mismatch: $path: line $number: the comparator threshold is drawn as an absolute value in volts"
        }
        set sigmas [dict create]
        foreach corner $header value [lrange $words 2 [expr {$width + 1}]] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
                error "read_mismatch: $path: line $number: sigma \"$value\" at $corner is not a finite number of at least 0"
            }
            dict set sigmas $corner $value
        }
        set source [join [lrange $words [expr {$width + 2}] end]]
        lappend rows [list $name $kind $sigmas $source]
    }
    if {$header eq ""} {
        error "read_mismatch: $path: no header line"
    }
    if {[llength $rows] == 0} {
        error "read_mismatch: $path: no rows"
    }
    return $rows
}

# Apply one deviate a row to the nominal parameters, as {parameters threshold}
proc records::apply {parameters rows corner deviates} {
    if {[llength $deviates] != [llength $rows]} {
        error "apply: [llength $deviates] deviates for [llength $rows] rows"
    }
    set threshold 0.0
    foreach row $rows deviate $deviates {
        lassign $row name kind sigmas
        measure::number apply "deviate of $name" $deviate
        if {![dict exists $sigmas $corner]} {
            error "apply: no sigma of $name at corner $corner"
        }
        set sigma [dict get $sigmas $corner]
        if {$name eq "comparator"} {
            set threshold [expr {$threshold + $sigma * $deviate}]
            continue
        }
        set value [dict get $parameters $name]
        if {$kind eq "relative"} {
            set value [expr {$value * (1.0 + $sigma * $deviate)}]
        } else {
            set value [expr {$value + $sigma * $deviate}]
        }
        dict set parameters $name $value
    }
    return [list $parameters $threshold]
}

# Successive approximation from the top bit, as the FSM runs it
# offsets holds va - vb at every code, and a bit is kept while va - vb stays
# above the comparator's threshold. The first trial is the middle code.
proc records::search {offsets threshold} {
    set count [measure::series search offsets $offsets 2]
    measure::number search threshold $threshold
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {(1 << $bits) != $count} {
        error "search: $count offsets, a power of two is needed"
    }
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[lindex $offsets $trial] > $threshold} {
            set code $trial
        }
    }
    return $code
}

# Clamp offsets of the model at every trim code, one temperature and one slope code
# The trim step follows I(M1), so each offset comes from a solve of the core.
proc records::clamp_offsets {parameters celsius {slope 32}} {
    set count [expr {int([dict get $parameters trim_units]) + 1}]
    set vdd [dict get $parameters vdd_r]
    set offsets {}
    for {set code 0} {$code < $count} {incr code} {
        lappend offsets [dict get [model::core $parameters $celsius $vdd $code $slope] clamp]
    }
    return $offsets
}

# Tester's procedure on one sample, as a dict of codes and reads
# Calibrate at the low read temperature with slope code 32, read vref there and at
# the high read temperature with the same codes, choose the slope code from both
# reads (fused) and from the low read alone (level), and search again with each.
proc records::trim {parameters threshold vdd} {
    measure::number trim threshold $threshold
    measure::number trim supply $vdd
    set low_temperature $procedure::read_low
    set high_temperature $procedure::read_high
    set calibrated [search [clamp_offsets $parameters $low_temperature 32] $threshold]
    set low [model::vref $parameters $low_temperature $vdd $calibrated 32]
    set high [model::vref $parameters $high_temperature $vdd $calibrated 32]
    set fused [procedure::slope_code $low $high]
    set level [procedure::level_code $low]
    set offsets [clamp_offsets $parameters $low_temperature $fused]
    set code [search $offsets $threshold]
    set single [search [clamp_offsets $parameters $low_temperature $level] $threshold]
    return [dict create calibrated $calibrated low $low high $high fused $fused code $code \
        level $level single $single residual [lindex $offsets $code]]
}

# Secant slope over the drift range at one trim code and one slope code, ppm/C
proc records::secant {parameters vdd code slope {cold -40.0} {hot 105.0}} {
    set first [model::vref $parameters $cold $vdd $code $slope]
    set second [model::vref $parameters $hot $vdd $code $slope]
    return [measure::secant_slope $cold $first $hot $second]
}

# Change of the secant slope for each step of the slope code, from 0 to 1 up to 62 to 63
proc records::dac_steps {parameters vdd code} {
    set previous [secant $parameters $vdd $code 0]
    set steps {}
    for {set slope 1} {$slope < 64} {incr slope} {
        set next [secant $parameters $vdd $code $slope]
        lappend steps [expr {$next - $previous}]
        set previous $next
    }
    return $steps
}

# Smallest value of a list and its index
proc records::smallest {values} {
    measure::series smallest values $values 1
    set least [lindex $values 0]
    set where 0
    set index 0
    foreach value $values {
        if {$value < $least} {
            set least $value
            set where $index
        }
        incr index
    }
    return [list $least $where]
}

# Mean, sample sigma, worst by magnitude, abs(mean) + 2.5 sigma, and the
# samples whose magnitude is over a limit
proc records::summary {values limit} {
    set count [measure::series summary values $values 2]
    measure::number summary limit $limit
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    set worst [lindex $values 0]
    set where 0
    set over {}
    set index 0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
            set where $index
        }
        if {abs($value) > $limit} {
            lappend over $index
        }
        incr index
    }
    return [dict create count $count mean $mean sigma $sigma worst $worst worst_index $where \
        point [expr {abs($mean) + 2.5 * $sigma}] over [llength $over] over_indices $over]
}

# Box drift of every sample column of a temperature sweep, in column order
proc records::drifts {table names} {
    if {![dict exists $table temperature]} {
        error "drifts: no temperature column"
    }
    set temperatures [dict get $table temperature]
    set result {}
    foreach name $names {
        if {![dict exists $table $name]} {
            error "drifts: no column $name"
        }
        if {[catch {measure::box_drift $temperatures [dict get $table $name]} drift]} {
            error "drifts: $name: $drift"
        }
        lappend result $drift
    }
    return $result
}

# One field of each [[corner]] table of a limits file, as a dict of corner name and value;
# caller and what name the field in the errors, and positive asks for a value above zero
proc records::corner_field {caller path field what {positive 0}} {
    if {![file readable $path]} {
        error "$caller: $path: missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set start [expr {[lindex $block 1] + 1}]
        set rest [string range $text $start end]
        if {[regexp -indices {\n\s*\[} $rest end]} {
            set rest [string range $rest 0 [lindex $end 0]]
        }
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} $rest -> name]} {
            error "$caller: $path: a corner table has no name"
        }
        if {![regexp -line "^\\s*$field\\s*=\\s*(\\S+)\\s*\$" $rest -> value] || ![string is double -strict $value]
            || ($positive && $value <= 0)} {
            error "$caller: $path: corner $name has no $what"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "$caller: $path: no corner tables"
    }
    return $values
}

# Supply of each corner from the [[corner]] tables of a limits file
proc records::corner_supplies {path} {
    return [corner_field corner_supplies $path vdd supply 1]
}
