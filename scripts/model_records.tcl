# Model records over mismatch samples

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl records.tcl]
source [file join $root tcl rawfile.tcl]

# One fixed seed a corner, so that every run draws the same samples
set seeds {tt 1101 ss_cold 1102 ff_hot 1103}

set tref 27.0
set load 10e6
set limit_vref_pct 2.0
set limit_drift_ppm 40.0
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
set only [split [dict get $options -only] ,]
foreach name $only {
    if {[lsearch -exact -index 0 $rows $name] < 0} {
        fail "-only: $name is not in the mismatch table"
    }
}
if {[catch {records::corner_supplies [dict get $options -limits]} supplies]} {
    fail $supplies
}
set names [lmap row $rows {lindex $row 0}]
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

    # Draw every sample and replay the search at 27 C
    expr {srand($seed)}
    set drawn {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set deviates {}
        foreach name $names {
            set deviate [records::normal]
            lappend deviates [expr {[llength $only] == 0 || $name in $only ? $deviate : 0.0}]
        }
        if {[catch {
            lassign [records::apply $nominal $rows $corner $deviates] parameters threshold
            set offsets [records::clamp_offsets $parameters $tref]
            set code [records::search $offsets $threshold]
        } message]} {
            fail "$corner sample $sample: $message"
        }
        lappend drawn [dict create parameters $parameters threshold $threshold code $code \
            residual [lindex $offsets $code]]
    }

    # Simulate every sample at its code and at code 16 in one deck
    set folder [file join $out $corner]
    file mkdir $folder
    file delete -force [file join $folder reference.raw] [file join $folder sweep.raw]
    set deck "* pawgap model records at $corner\nVvdd vdd 0 $vdd\n"
    set sample 0
    foreach record $drawn {
        incr sample
        append deck [model::card sample$sample [dict get $record parameters] 12] "\n"
        append deck "Ntrimmed$sample trimmed$sample vdd 0 sample$sample code=[dict get $record code]\n"
        append deck "Rtrimmed$sample trimmed$sample 0 $load\n"
        append deck "Nraw$sample raw$sample vdd 0 sample$sample code=16\n"
        append deck "Rraw$sample raw$sample 0 $load\n"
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

    # Compare the first samples with the Tcl equations, which the search used
    set largest 0.0
    for {set sample 1} {$sample <= $checked} {incr sample} {
        set record [lindex $drawn $sample-1]
        foreach {name code} [list trimmed$sample [dict get $record code] raw$sample 16] {
            foreach t $axis value [vector $sweep v($name)] {
                set expected [model::vref [dict get $record parameters] $t $vdd $code]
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
    set columns {}
    for {set sample 1} {$sample <= [llength $drawn]} {incr sample} {
        dict set table trimmed$sample [vector $sweep v(trimmed$sample)]
        lappend columns trimmed$sample
    }
    if {[catch {records::drifts $table $columns} drifts]} {
        fail "$corner: $drifts"
    }
    if {[catch {lmap column $columns {measure::slope $axis [dict get $table $column]}} slopes]} {
        fail "$corner: $slopes"
    }
    set errors {}
    set raw_errors {}
    set sample 0
    foreach record $drawn {
        incr sample
        set vref [lindex [vector $reference v(trimmed$sample)] 0]
        set raw [lindex [vector $reference v(raw$sample)] 0]
        lappend errors [expr {($vref - 1.0) * 100.0}]
        lappend raw_errors [expr {($raw - 1.0) * 100.0}]
    }

    # Write the per-sample table
    set channel [open [file join $out $corner.csv] w]
    puts $channel "# Generated by scripts/model_records.tcl from the Verilog-A model: corner $corner, seed $seed, $vdd V, [llength $drawn] samples"
    puts $channel [join [concat sample code vref_err_pct raw_err_pct drift_ppm slope_ppm residual_mv threshold_mv [lsearch -all -inline -not -exact $names comparator]] ,]
    set sample 0
    foreach record $drawn error $errors raw $raw_errors drift $drifts slope $slopes {
        incr sample
        set fields [list $sample [dict get $record code] [format %.5f $error] [format %.5f $raw] [format %.4f $drift] [format %.4f $slope] \
            [format %.5f [expr {[dict get $record residual] * 1e3}]] [format %.5f [expr {[dict get $record threshold] * 1e3}]]]
        foreach name [lsearch -all -inline -not -exact $names comparator] {
            lappend fields [format %.8g [dict get $record parameters $name]]
        }
        puts $channel [join $fields ,]
    }
    close $channel

    # Summarise the corner
    set trimmed [records::summary $errors $limit_vref_pct]
    set untrimmed [records::summary $raw_errors $limit_vref_pct]
    set drift [records::summary $drifts $limit_drift_ppm]
    set slope [records::summary $slopes 1e9]
    set residuals [records::summary [lmap record $drawn {expr {[dict get $record residual] * 1e3}}] 1e9]
    set codes [lmap record $drawn {dict get $record code}]
    set sorted [lsort -integer $codes]
    set rails [llength [lsearch -all -regexp $codes {^(0|31)$}]]
    set lines [list \
        "# Generated by scripts/model_records.tcl from the Verilog-A model" \
        "corner = $corner" "seed = $seed" "vdd = $vdd" "samples = [llength $drawn]" \
        "parameters = $path" "drawn = [expr {[llength $only] ? [join $only ,] : [join $names ,]}]" \
        [format "check_mv = %.3g" $largest]]
    foreach {label stats unit} [list vref_err $trimmed pct raw_err $untrimmed pct drift $drift ppm slope $slope ppm residual $residuals mv] {
        lappend lines [format "%s_mean_%s = %.4f" $label $unit [dict get $stats mean]]
        lappend lines [format "%s_sigma_%s = %.4f" $label $unit [dict get $stats sigma]]
        lappend lines [format "%s_worst_%s = %.4f" $label $unit [dict get $stats worst]]
        lappend lines "${label}_worst_sample = [expr {[dict get $stats worst_index] + 1}]"
        lappend lines [format "%s_point_%s = %.4f" $label $unit [dict get $stats point]]
    }
    lappend lines "vref_err_over = [dict get $trimmed over]"
    lappend lines "vref_err_over_samples = [lmap index [dict get $trimmed over_indices] {expr {$index + 1}}]"
    lappend lines "raw_err_over = [dict get $untrimmed over]"
    lappend lines "drift_over = [dict get $drift over]"
    lappend lines "drift_over_samples = [lmap index [dict get $drift over_indices] {expr {$index + 1}}]"
    lappend lines "code_range = [lindex $sorted 0] [lindex $sorted end]"
    lappend lines "code_at_rail = $rails"
    set channel [open [file join $out $corner.summary] w]
    puts $channel [join $lines \n]
    close $channel
    foreach line [lrange $lines 1 end] {
        puts "$corner: $line"
    }
}
progress "finished"
