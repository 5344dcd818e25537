# Model records over mismatch samples

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl records.tcl]
source [file join $root tcl rawfile.tcl]

# One fixed seed a corner, so that every run draws the same samples
set seeds {tt 1101 ss_cold 1102 ff_hot 1103}

# Mismatch groups for the shares of the residual; every row of the table must be in one
set groups {
    npn {q1_area q2_area}
    resistors {r0h r0s r1h r1s routh routs}
    mirror {k_mismatch}
    clamp {vos unit}
    slope {us slope_weight0 slope_weight1 slope_weight2 slope_weight3 slope_weight4 slope_weight5}
    comparator {comparator}
}

set tref 27.0
set load 10e6
set limits_vref_pct {1.0 2.0}
set limits_drift_ppm {12.0 40.0}
set checked 10
set check_limit_mv 0.01

proc fail {message} {
    puts stderr "model_records: error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "model_records: $message"
}

# Read the command line
set usage "usage: tclsh scripts/model_records.tcl ?-samples N? ?-params FOLDER? ?-osdi FILE? ?-mismatch FILE? ?-only NAMES? ?-out FOLDER? ?CORNER ...?"
set options [dict create \
    -samples 1000 \
    -params [file join $root build model] \
    -osdi [file join $root build model pawgap.osdi] \
    -mismatch [file join $root model mismatch.txt] \
    -limits [file join $root signoff pawgap.limits.toml] \
    -only "" \
    -out [file join $root build records]]
set corners {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {[string match -* $argument]} {
        if {![dict exists $options $argument] || $index + 1 >= [llength $argv]} {
            fail "bad option \"$argument\"\n$usage"
        }
        incr index
        dict set options $argument [lindex $argv $index]
    } else {
        lappend corners $argument
    }
}
if {[llength $corners] == 0} {
    set corners [dict keys $seeds]
}
set samples [dict get $options -samples]
if {![string is integer -strict $samples] || $samples < $checked} {
    fail "-samples \"$samples\" is not a whole number of at least $checked"
}
foreach corner $corners {
    if {![dict exists $seeds $corner]} {
        fail "no seed for corner \"$corner\" (has [join [dict keys $seeds] {, }])"
    }
}
set osdi [file normalize [dict get $options -osdi]]
if {![file readable $osdi]} {
    fail "$osdi: missing (make build/model/pawgap.osdi)"
}
set out [file normalize [dict get $options -out]]
file mkdir $out

# Read the mismatch table and the corner supplies
if {[catch {records::read_mismatch [dict get $options -mismatch] $corners} rows]} {
    fail $rows
}
set names [lmap row $rows {lindex $row 0}]
set only [split [dict get $options -only] ,]
foreach name $only {
    if {$name ni $names} {
        fail "-only: $name is not in the mismatch table"
    }
}
foreach name $names {
    set grouped 0
    dict for {group members} $groups {
        if {$name in $members} {
            set grouped 1
        }
    }
    if {!$grouped} {
        fail "$name of the mismatch table is in no group"
    }
}
if {[catch {records::corner_supplies [dict get $options -limits]} supplies]} {
    fail $supplies
}
progress "mismatch drawn on [join $names {, }][expr {[llength $only] ? ", kept for [join $only {, }] only" : ""}]"

# Temperatures of the drift bench
set temperatures {}
for {set t -40} {$t <= 105} {incr t 5} {
    lappend temperatures $t
}

proc vector {plot name} {
    set vectors [dict get $plot vectors]
    if {![dict exists $vectors $name]} {
        fail "[dict get $plot file]: no vector $name"
    }
    return [dict get $vectors $name]
}

# Deviates of one sample with every row outside a set of names held at zero
proc masked {names deviates keep} {
    return [lmap name $names deviate $deviates {expr {$name in $keep ? $deviate : 0.0}}]
}

# Procedure, Vref error at tref and drift of one sample from the Tcl equations
proc replay {parameters threshold vdd} {
    global tref temperatures
    set trim [records::trim $parameters $threshold $vdd]
    set code [dict get $trim code]
    set fused [dict get $trim fused]
    set sweep [lmap t $temperatures {model::vref $parameters $t $vdd $code $fused}]
    dict set trim vref_err [expr {([model::vref $parameters $tref $vdd $code $fused] - 1.0) * 100.0}]
    dict set trim cal_err [expr {([dict get $trim low] - 1.0) * 100.0}]
    dict set trim drift [measure::box_drift $temperatures $sweep]
    dict set trim slope [measure::slope $temperatures $sweep]
    return $trim
}

proc sigma {values} {
    return [dict get [records::summary $values 1e9] sigma]
}

foreach corner $corners {
    set seed [dict get $seeds $corner]
    if {![dict exists $supplies $corner]} {
        fail "no supply for corner $corner in [dict get $options -limits]"
    }
    set vdd [dict get $supplies $corner]
    set path [file join [dict get $options -params] $corner.params]
    if {[catch {model::read_parameters $path} nominal]} {
        fail "$corner: $nominal (make model CORNER=$corner)"
    }
    progress "$corner: $samples samples from seed $seed at $vdd V, parameters from $path"

    # Nominal part through the procedure
    if {[catch {replay $nominal 0.0 $vdd} typical]} {
        fail "$corner nominal: $typical"
    }
    progress [format "%s: nominal part: trim code %d, slope code %d, Vref %+.3f %%, drift %.2f ppm/C" $corner \
        [dict get $typical code] [dict get $typical fused] [dict get $typical vref_err] [dict get $typical drift]]

    # Draw every sample and replay the procedure and the slope DAC steps
    expr {srand($seed)}
    set drawn {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set deviates [lmap name $names {records::normal}]
        if {[llength $only]} {
            set deviates [masked $names $deviates $only]
        }
        if {[catch {
            lassign [records::apply $nominal $rows $corner $deviates] parameters threshold
            set trim [records::trim $parameters $threshold $vdd]
            set steps [records::dac_steps $parameters $vdd [dict get $trim code]]
        } message]} {
            fail "$corner sample $sample: $message"
        }
        lappend drawn [dict merge $trim [dict create parameters $parameters threshold $threshold deviates $deviates \
            step_low [lindex $steps 0] step_mid [lindex $steps 31] step_high [lindex $steps 62] \
            step_least [lindex [records::smallest $steps] 0]]]
        if {$sample % 250 == 0} {
            progress "$corner: $sample samples drawn and trimmed"
        }
    }

    # Simulate every sample after both trims, after the single-temperature variant
    # and after calibration alone, in one deck
    set folder [file join $out $corner]
    file mkdir $folder
    file delete -force [file join $folder reference.raw] [file join $folder sweep.raw]
    set deck "* pawgap model records at $corner\nVvdd vdd 0 $vdd\n"
    set sample 0
    foreach record $drawn {
        incr sample
        append deck [model::card sample$sample [dict get $record parameters] 12] "\n"
        foreach {name code slope} [list fused [dict get $record code] [dict get $record fused] \
            single [dict get $record single] [dict get $record level] calibrated [dict get $record calibrated] 32] {
            append deck "N$name$sample $name$sample vdd 0 sample$sample code=$code slope=$slope\n"
            append deck "R$name$sample $name$sample 0 $load\n"
        }
    }
    append deck ".control\npre_osdi $osdi\n"
    append deck "dc temp $tref $tref 1\nwrite [file join $folder reference.raw]\n"
    append deck "dc temp [lindex $temperatures 0] [lindex $temperatures end] 5\nwrite [file join $folder sweep.raw]\n"
    append deck ".endc\n.end"
    progress "$corner: simulating [llength $drawn] samples in ngspice"
    bench::run records_$corner $folder $deck
    if {[catch {
        set reference [rawfile::read [file join $folder reference.raw]]
        set sweep [rawfile::read [file join $folder sweep.raw]]
    } message]} {
        fail "$corner: $message"
    }
    set axis [vector $sweep temp-sweep]
    if {[llength $axis] != [llength $temperatures]} {
        fail "$corner: the sweep has [llength $axis] points, [llength $temperatures] expected"
    }

    # Compare the first samples with the Tcl equations, which the procedure used
    set largest 0.0
    for {set sample 1} {$sample <= $checked} {incr sample} {
        set record [lindex $drawn $sample-1]
        foreach {name code slope} [list fused [dict get $record code] [dict get $record fused] \
            single [dict get $record single] [dict get $record level] calibrated [dict get $record calibrated] 32] {
            foreach t $axis value [vector $sweep v($name$sample)] {
                set expected [model::vref [dict get $record parameters] $t $vdd $code $slope]
                set largest [expr {max($largest, abs($expected - $value) * 1e3)}]
            }
        }
    }
    progress [format "%s: Tcl equations against ngspice on %d samples, largest difference %.2g mV" $corner $checked $largest]
    if {$largest > $check_limit_mv} {
        fail "$corner: the Tcl equations differ from ngspice by [format %.3g $largest] mV, over $check_limit_mv mV"
    }

    # Measure every sample
    set table [dict create temperature $axis]
    foreach name {fused single calibrated} {
        set columns($name) {}
        for {set sample 1} {$sample <= [llength $drawn]} {incr sample} {
            dict set table $name$sample [vector $sweep v($name$sample)]
            lappend columns($name) $name$sample
        }
        if {[catch {records::drifts $table $columns($name)} drifts($name)]} {
            fail "$corner: $drifts($name)"
        }
        set errors($name) [lmap column $columns($name) {expr {([lindex [vector $reference v($column)] 0] - 1.0) * 100.0}}]
    }
    if {[catch {lmap column $columns(fused) {measure::slope $axis [dict get $table $column]}} slopes]} {
        fail "$corner: $slopes"
    }

    # Share of each mismatch group, each drawn alone through the same procedure
    set shares {}
    if {[llength $only] == 0} {
        dict for {group members} $groups {
            set vref_errors {}
            set cal_errors {}
            set group_slopes {}
            set group_drifts {}
            foreach record $drawn {
                set deviates [masked $names [dict get $record deviates] $members]
                if {[catch {
                    lassign [records::apply $nominal $rows $corner $deviates] parameters threshold
                    set result [replay $parameters $threshold $vdd]
                } message]} {
                    fail "$corner, $group alone: $message"
                }
                lappend vref_errors [dict get $result vref_err]
                lappend cal_errors [dict get $result cal_err]
                lappend group_slopes [dict get $result slope]
                lappend group_drifts [dict get $result drift]
            }
            dict set shares $group [dict create vref [sigma $vref_errors] calibrated [sigma $cal_errors] \
                slope [sigma $group_slopes] drift [dict get [records::summary $group_drifts 1e9] mean]]
            progress [format "%s: %s alone: Vref sigma %.3f %% after calibration, %.3f %% after both trims, slope sigma %.2f ppm/C" \
                $corner $group [dict get $shares $group calibrated] [dict get $shares $group vref] [dict get $shares $group slope]]
        }
    }

    # Write the per-sample table
    set channel [open [file join $out $corner.csv] w]
    puts $channel "# Generated by scripts/model_records.tcl from the Verilog-A model: corner $corner, seed $seed, $vdd V, [llength $drawn] samples"
    set drawn_names [lsearch -all -inline -not -exact $names comparator]
    puts $channel [join [concat sample calibrated low_v high_v slope_code code vref_err_pct drift_ppm slope_ppm \
        level_code single_code single_err_pct single_drift_ppm cal_err_pct cal_drift_ppm \
        step_low_ppm step_mid_ppm step_high_ppm step_least_ppm residual_mv threshold_mv $drawn_names] ,]
    set sample 0
    foreach record $drawn {
        set fields [list [expr {$sample + 1}] [dict get $record calibrated] \
            [format %.7f [dict get $record low]] [format %.7f [dict get $record high]] [dict get $record fused] [dict get $record code] \
            [format %.5f [lindex $errors(fused) $sample]] [format %.4f [lindex $drifts(fused) $sample]] [format %.4f [lindex $slopes $sample]] \
            [dict get $record level] [dict get $record single] \
            [format %.5f [lindex $errors(single) $sample]] [format %.4f [lindex $drifts(single) $sample]] \
            [format %.5f [lindex $errors(calibrated) $sample]] [format %.4f [lindex $drifts(calibrated) $sample]]]
        foreach name {step_low step_mid step_high step_least} {
            lappend fields [format %.4f [dict get $record $name]]
        }
        lappend fields [format %.5f [expr {[dict get $record residual] * 1e3}]] [format %.5f [expr {[dict get $record threshold] * 1e3}]]
        foreach name $drawn_names {
            lappend fields [format %.8g [dict get $record parameters $name]]
        }
        puts $channel [join $fields ,]
        incr sample
    }
    close $channel

    # Summarise the corner
    set lines [list \
        "# Generated by scripts/model_records.tcl from the Verilog-A model" \
        "corner = $corner" "seed = $seed" "vdd = $vdd" "samples = [llength $drawn]" \
        "parameters = $path" "drawn = [expr {[llength $only] ? [join $only ,] : [join $names ,]}]" \
        [format "check_mv = %.3g" $largest] \
        "nominal_codes = [dict get $typical code] [dict get $typical fused] [dict get $typical level]" \
        [format "nominal_vref_err_pct = %.4f" [dict get $typical vref_err]] \
        [format "nominal_drift_ppm = %.4f" [dict get $typical drift]]]
    foreach {name label} {fused "" single single_ calibrated cal_} {
        foreach limit $limits_vref_pct {
            set stats [records::summary $errors($name) $limit]
            set tag [string map {. _} [format %g $limit]]
            lappend lines "${label}vref_err_over_$tag = [dict get $stats over]"
        }
        foreach limit $limits_drift_ppm {
            set stats [records::summary $drifts($name) $limit]
            lappend lines "${label}drift_over_[format %g $limit] = [dict get $stats over]"
        }
        foreach {kind values unit} [list vref_err $errors($name) pct drift $drifts($name) ppm] {
            set stats [records::summary $values 1e9]
            lappend lines [format "%s%s_mean_%s = %.4f" $label $kind $unit [dict get $stats mean]]
            lappend lines [format "%s%s_sigma_%s = %.4f" $label $kind $unit [dict get $stats sigma]]
            lappend lines [format "%s%s_worst_%s = %.4f" $label $kind $unit [dict get $stats worst]]
            lappend lines "${label}${kind}_worst_sample = [expr {[dict get $stats worst_index] + 1}]"
        }
    }
    set stats [records::summary $slopes 1e9]
    lappend lines [format "slope_mean_ppm = %.4f" [dict get $stats mean]]
    lappend lines [format "slope_sigma_ppm = %.4f" [dict get $stats sigma]]
    foreach name {step_low step_mid step_high step_least} {
        lassign [records::smallest [lmap record $drawn {dict get $record $name}]] least where
        lappend lines [format "%s_min_ppm = %.4f" $name $least]
        lappend lines "${name}_min_sample = [expr {$where + 1}]"
    }
    lappend lines "non_monotonic = [llength [lsearch -all -exact [lmap record $drawn {expr {[dict get $record step_least] <= 0}}] 1]]"
    foreach name {calibrated fused level code single} {
        set sorted [lsort -integer [lmap record $drawn {dict get $record $name}]]
        lappend lines "${name}_range = [lindex $sorted 0] [lindex $sorted end]"
    }
    set codes [lmap record $drawn {dict get $record fused}]
    lappend lines "slope_code_at_rail = [llength [lsearch -all -regexp $codes {^(0|63)$}]]"
    set residuals [records::summary [lmap record $drawn {expr {[dict get $record residual] * 1e3}}] 1e9]
    lappend lines [format "residual_sigma_mv = %.4f" [dict get $residuals sigma]]
    lappend lines [format "residual_worst_mv = %.4f" [dict get $residuals worst]]
    dict for {group share} $shares {
        foreach {key unit} {calibrated pct vref pct slope ppm drift ppm} {
            set label [dict get {calibrated cal_vref_sigma vref vref_sigma slope slope_sigma drift drift_mean} $key]
            lappend lines [format "group_%s_%s_%s = %.4f" $group $label $unit [dict get $share $key]]
        }
    }
    set channel [open [file join $out $corner.summary] w]
    puts $channel [join $lines \n]
    close $channel
    foreach line [lrange $lines 1 end] {
        puts "$corner: $line"
    }
}
progress "finished"
