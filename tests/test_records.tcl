# Model records tests

source [file join $::root tcl records.tcl]

proc write_file {name text} {
    file mkdir $::scratch
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# va - vb falling by 0.13 mV a code from +2.639 mV at code 0, so that it
# crosses zero between codes 20 and 21 (at 20.3).
proc ramp {} {
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [expr {(20.3 - $code) * 0.13e-3}]
    }
    return $offsets
}

case "search ends on the last code with va above vb" {
    # The trials run 16, 24, 20, 22, 21 and keep 16 and 20 (both above 0), so
    # the code is 20. Keeping a bit while va is below vb would end on 0.
    check_equal [records::search [ramp] 0.0] 20 "code"
}

case "search follows the comparator threshold" {
    # A threshold of +0.2 mV moves the crossing to 20.3 - 0.2 / 0.13 = 18.76,
    # so the code is 18; -0.2 mV moves it to 21.84 and the code to 21.
    check_equal [records::search [ramp] 0.2e-3] 18 "threshold above zero"
    check_equal [records::search [ramp] -0.2e-3] 21 "threshold below zero"
}

case "search runs to either rail" {
    check_equal [records::search [lrepeat 32 1e-3] 0.0] 31 "va always above vb"
    check_equal [records::search [lrepeat 32 -1e-3] 0.0] 0 "va always below vb"
}

case "search replays the model's own clamp" {
    # With no offset the clamp is zero at code 16 and falls with the code, so the
    # search keeps bit 4 and clears the rest.
    set parameters [model::parameters]
    set offsets [records::clamp_offsets $parameters 27]
    check_equal [llength $offsets] 32 "codes"
    check [expr {[lindex $offsets 0] > 0 && [lindex $offsets 31] < 0}] "va - vb falls with the code"
    check_equal [records::search $offsets -1e-9] 16 "code"
    set shifted [records::clamp_offsets [dict replace $parameters vos 0.5e-3] 27]
    check [expr {[records::search $shifted 0.0] > 16}] "a positive offset needs a higher code"
}

case "search rejects garbled inputs" {
    check_error "search: offsets is empty" {records::search {} 0.0}
    check_error "search: 31 offsets, a power of two is needed" [list records::search [lrange [ramp] 0 end-1] 0.0]
    check_error "search: offsets point 3 is \"x\"*" {records::search {1 2 3 x} 0.0}
    check_error "search: threshold is \"NaN\"*" [list records::search [ramp] NaN]
}

case "summary of a known set" {
    # {1 2 3 4}: mean 2.5, sample sigma sqrt(5 / 3) = 1.290994, point
    # 2.5 + 2.5 * 1.290994 = 5.727486. Two values lie over 2.5.
    set stats [records::summary {1 2 3 4} 2.5]
    check_near [dict get $stats mean] 2.5 1e-12 "mean"
    check_near [dict get $stats sigma] 1.290994 1e-6 "sigma"
    check_near [dict get $stats point] 5.727486 1e-6 "2.5-sigma point"
    check_equal [dict get $stats over] 2 "count over"
    check_equal [dict get $stats over_indices] {2 3} "samples over"
}

case "summary takes the magnitude of a negative mean" {
    # {-1 -2 -3}: mean -2, sigma 1, point 2 + 2.5 = 4.5 (0.5 with the signed mean).
    set stats [records::summary {-1 -2 -3} 2.5]
    check_near [dict get $stats mean] -2.0 1e-12 "mean"
    check_near [dict get $stats sigma] 1.0 1e-12 "sigma"
    check_near [dict get $stats point] 4.5 1e-12 "2.5-sigma point"
    check_equal [dict get $stats over] 1 "count over"
}

case "summary picks the worst by magnitude in either order" {
    set stats [records::summary {-3.0 1.0 2.0} 10]
    check_equal [dict get $stats worst] -3.0 "worst first"
    check_equal [dict get $stats worst_index] 0 "index first"
    set stats [records::summary {2.0 1.0 -3.0} 10]
    check_equal [dict get $stats worst] -3.0 "worst last"
    check_equal [dict get $stats worst_index] 2 "index last"
    set stats [records::summary {0.5 2.5 -1.0} 10]
    check_equal [dict get $stats worst] 2.5 "worst positive"
    check_equal [dict get $stats over] 0 "none over"
}

case "summary rejects garbled inputs" {
    check_error "summary: values is empty" {records::summary {} 1}
    check_error "summary: values has too few points (1, at least 2 needed)" {records::summary {1.0} 1}
    check_error "summary: values point 1 is \"nan\"*" {records::summary {1.0 nan 2.0} 1}
    check_error "summary: limit is \"two\"*" {records::summary {1.0 2.0} two}
}

# Two samples on the drift bench's grid. The first is 1 - 1e-5 (T - 30)^2 with
# its maximum at 30 C and its minimum of 1 - 1e-5 * 75^2 = 0.94375 at 105 C.
# The second is a ramp from 0.999 to 1.001, whose box drift is
# 0.002 / (1.0 * 145) * 1e6 = 13.7931 ppm/C.
proc sweep_table {} {
    set temperatures {}
    set curve {}
    set ramp {}
    for {set t -40} {$t <= 105} {incr t 5} {
        lappend temperatures $t
        lappend curve [expr {1.0 - 1e-5 * ($t - 30) ** 2}]
        lappend ramp [expr {0.999 + 0.002 * ($t + 40) / 145.0}]
    }
    set mean [expr {[tcl::mathop::+ {*}$curve] / [llength $curve]}]
    set expected [expr {(1.0 - 0.94375) / ($mean * 145.0) * 1e6}]
    return [list [dict create temperature $temperatures first $curve second $ramp] $expected]
}

case "drifts of every sample in column order" {
    lassign [sweep_table] table expected
    set drifts [records::drifts $table {first second}]
    check_near [lindex $drifts 0] $expected 1e-6 "parabola"
    check_near [lindex $drifts 1] 13.7931 1e-4 "ramp"
    set drifts [records::drifts $table {second first}]
    check_near [lindex $drifts 0] 13.7931 1e-4 "ramp first"
    check_near [lindex $drifts 1] $expected 1e-6 "parabola second"
}

case "drifts of a sweep run from hot to cold" {
    lassign [sweep_table] table expected
    dict for {name values} $table {
        dict set table $name [lreverse $values]
    }
    check_near [lindex [records::drifts $table first] 0] $expected 1e-6 "parabola reversed"
}

case "drifts reject missing and garbled columns" {
    lassign [sweep_table] table expected
    check_error "drifts: no column third" [list records::drifts $table third]
    check_error "drifts: no temperature column" {records::drifts {first {1 2}} first}
    dict set table second [lreplace [dict get $table second] 4 4 abc]
    check_error "drifts: second: box_drift: voltage point 4 is \"abc\"*" [list records::drifts $table second]
    dict set table second {1.0 1.0}
    check_error "drifts: second: box_drift: temperature has 30 points but voltage has 2" [list records::drifts $table second]
}

set table_text "# test table
parameter kind tt ss_cold ff_hot source
k relative 0.01 0.02 0.03 mirror run
vos absolute 2e-4 3e-4 4e-4 mirror run
comparator absolute 1e-4 1e-4 2e-4 comp run at tt
"

case "mismatch table read and applied" {
    set rows [records::read_mismatch [write_file mismatch.txt $table_text] {tt ff_hot}]
    check_equal [lmap row $rows {lindex $row 0}] {k vos comparator} "names"
    check_equal [lindex $rows 2 3] "comp run at tt" "source"
    set nominal [model::parameters {k 3.0 vos 1e-4}]

    # k 3 * (1 + 0.03 * 2) = 3.18 and vos 1e-4 + 4e-4 * -1 = -3e-4 at ff_hot
    lassign [records::apply $nominal $rows ff_hot {2.0 -1.0 0.5}] parameters threshold
    check_near [dict get $parameters k] 3.18 1e-12 "relative"
    check_near [dict get $parameters vos] -3e-4 1e-15 "absolute"
    check_near $threshold 1e-4 1e-15 "comparator"
    check_near [dict get $parameters gain] [dict get $nominal gain] 0 "untouched"
    lassign [records::apply $nominal $rows tt {-1.0 1.0 -2.0}] parameters threshold
    check_near [dict get $parameters k] 2.97 1e-12 "relative at tt"
    check_near $threshold -2e-4 1e-15 "comparator at tt"
}

case "normal deviates repeat from a seed" {
    expr {srand(1101)}
    set first [lmap index {1 2 3} {records::normal}]
    expr {srand(1101)}
    set second [lmap index {1 2 3} {records::normal}]
    check_equal $first $second "same seed"

    # The mean of 20000 deviates lies within 0.03 of 0 and their sigma within
    # 0.03 of 1 (about four standard errors).
    expr {srand(7)}
    set values [lmap index [lrepeat 20000 0] {records::normal}]
    set stats [records::summary $values 100]
    check_near [dict get $stats mean] 0.0 0.03 "mean"
    check_near [dict get $stats sigma] 1.0 0.03 "sigma"
}

case "mismatch table rejects missing and garbled input" {
    check_error "read_mismatch: *missing" [list records::read_mismatch [file join $::scratch none.txt] tt]
    set path [write_file empty.txt "# nothing\n"]
    check_error "read_mismatch: *no header line" [list records::read_mismatch $path tt]
    set path [write_file header.txt "parameter kind tt source\n"]
    check_error "read_mismatch: *no rows" [list records::read_mismatch $path tt]
    check_error "read_mismatch: *no column for corner ff_hot (has tt)" [list records::read_mismatch $path ff_hot]
    set path [write_file bad.txt "name kind tt source\nk relative 0.01 run\n"]
    check_error "read_mismatch: *line 1 is not a header*" [list records::read_mismatch $path tt]
    set path [write_file short.txt "parameter kind tt ss_cold source\nk relative 0.01 run\n"]
    check_error "read_mismatch: *line 2 has 4 fields, at least 5 needed" [list records::read_mismatch $path tt]
    set path [write_file sigma.txt "parameter kind tt source\nk relative 1e-2x run\n"]
    check_error "read_mismatch: *sigma \"1e-2x\" at tt*" [list records::read_mismatch $path tt]
    set path [write_file negative.txt "parameter kind tt source\nk relative -0.01 run\n"]
    check_error "read_mismatch: *sigma \"-0.01\" at tt*" [list records::read_mismatch $path tt]
    set path [write_file unknown.txt "parameter kind tt source\nnokit relative 0.01 run\n"]
    check_error "read_mismatch: *\"nokit\" is not a drawn model parameter*" [list records::read_mismatch $path tt]
    set path [write_file count.txt "parameter kind tt source\nq1_units relative 0.01 run\n"]
    check_error "read_mismatch: *\"q1_units\" is not a drawn model parameter*" [list records::read_mismatch $path tt]
    set path [write_file twice.txt "parameter kind tt source\nk relative 0.01 run\nk relative 0.02 run\n"]
    check_error "read_mismatch: *k is given twice" [list records::read_mismatch $path tt]
    set path [write_file kind.txt "parameter kind tt source\nk percent 0.01 run\n"]
    check_error "read_mismatch: *kind \"percent\"*" [list records::read_mismatch $path tt]
    set path [write_file comparator.txt "parameter kind tt source\ncomparator relative 0.01 run\n"]
    check_error "read_mismatch: *drawn as an absolute value in volts" [list records::read_mismatch $path tt]
    set rows [records::read_mismatch [write_file mismatch.txt $table_text] tt]
    check_error "apply: 2 deviates for 3 rows" [list records::apply [model::parameters] $rows tt {1 2}]
    check_error "apply: deviate of vos is \"x\"*" [list records::apply [model::parameters] $rows tt {1 x 2}]
    check_error "apply: no sigma of k at corner nokit" [list records::apply [model::parameters] $rows nokit {1 1 1}]
}

case "corner supplies read from a limits file" {
    set path [write_file limits.toml "kind = \"models\"\n\n\[\[corner\]\]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n\n\[\[corner\]\]\nname = \"ss_cold\"\nprocess = \"ss\"\nvdd = 2.4\n\n\[\[spec\]\]\nname = \"x\"\nvdd = 9\n"]
    check_equal [records::corner_supplies $path] {tt 3.3 ss_cold 2.4} "supplies"
    check_error "corner_supplies: *missing" [list records::corner_supplies [file join $::scratch none.toml]]
    set path [write_file nocorner.toml "kind = \"models\"\n"]
    check_error "corner_supplies: *no corner tables" [list records::corner_supplies $path]
    set path [write_file novdd.toml "\[\[corner\]\]\nname = \"tt\"\ntemp = 27\n"]
    check_error "corner_supplies: *corner tt has no supply" [list records::corner_supplies $path]
}

case "clamp offsets follow I(M1) as the slope code moves it" {
    # The trim step is u I(M1) Rt, so at one code the offset less vos scales
    # with I(M1), as Vref does at the same temperature.
    set parameters [model::parameters]
    set vos [dict get $parameters vos]
    set low [lindex [records::clamp_offsets $parameters 27 0] 0]
    set high [lindex [records::clamp_offsets $parameters 27 63] 0]
    set ratio [expr {[model::vref $parameters 27 3.3 0 63] / [model::vref $parameters 27 3.3 0 0]}]
    check_near [expr {($high - $vos) / ($low - $vos)}] $ratio 1e-9 "offset against Vref"
    check [expr {$ratio > 1.02}] "slope code 63 raises I(M1) ($ratio)"
    check_near [lindex [records::clamp_offsets $parameters 27 63] 16] $vos 1e-15 "code 16"
}

case "procedure replays the tester's arithmetic" {
    set parameters [model::parameters]
    set trim [records::trim $parameters 0.0 3.3]
    set offsets [records::clamp_offsets $parameters 27 32]
    check_equal [dict get $trim calibrated] [records::search $offsets 0.0] "calibration code"
    set low [model::vref $parameters 27 3.3 [dict get $trim calibrated] 32]
    set high [model::vref $parameters 105 3.3 [dict get $trim calibrated] 32]
    check_near [dict get $trim low] $low 1e-12 "read at 27 C"
    check_near [dict get $trim high] $high 1e-12 "read at 105 C"
    check_equal [dict get $trim fused] [procedure::slope_code $low $high] "slope code from both reads"
    check_equal [dict get $trim level] [procedure::level_code $low] "slope code from the 27 C read"
    check_equal [dict get $trim code] [records::search [records::clamp_offsets $parameters 27 [dict get $trim fused]] 0.0] "trim code again"
}

case "procedure moves the slope code against a tilt of either sign" {
    # A larger Q1 array raises the PTAT term, so the secant slope rises and the
    # procedure takes a lower slope code; a smaller one takes a higher code.
    set nominal [dict get [records::trim [model::parameters] 0.0 3.3] fused]
    set steeper [dict get [records::trim [model::parameters {q1_area 1.03}] 0.0 3.3] fused]
    set flatter [dict get [records::trim [model::parameters {q1_area 0.97}] 0.0 3.3] fused]
    check [expr {$steeper < $nominal && $nominal < $flatter}] "codes $steeper, $nominal, $flatter"
    set trim [records::trim [model::parameters {q1_area 1.03}] 0.0 3.3]
    set before [records::secant [model::parameters {q1_area 1.03}] 3.3 [dict get $trim calibrated] 32 27 105]
    set after [records::secant [model::parameters {q1_area 1.03}] 3.3 [dict get $trim code] [dict get $trim fused] 27 105]
    check [expr {abs($after - 2.0) < 3.0 && abs($before - 2.0) > 10.0}] "secant from $before to $after ppm/C against 2"
}

case "slope DAC steps are positive and find a short top bit at the carry" {
    set steps [records::dac_steps [model::parameters] 3.3 16]
    check_equal [llength $steps] 63 "steps"
    lassign [records::smallest $steps] least where
    check [expr {$least > 2.0 && $least < 4.0}] "smallest nominal step $least ppm/C"
    set short [records::dac_steps [model::parameters {slope_weight5 30.5}] 3.3 16]
    lassign [records::smallest $short] least where
    check_equal $where 31 "carry from 31 to 32"
    check [expr {$least < 0}] "step at the carry $least ppm/C"
    # A bit 0 of a fifth of a unit makes every step that turns it on a fifth as
    # large; the secant per unit falls with the code, so the last such step is least.
    set weak [records::dac_steps [model::parameters {slope_weight0 0.2}] 3.3 16]
    check_near [expr {[lindex $weak 0] / [lindex $steps 0]}] 0.2 0.002 "step from 0 to 1"
    lassign [records::smallest $weak] least where
    check_equal $where 62 "step from 62 to 63"
}

case "smallest picks the least value in either order" {
    check_equal [records::smallest {3.0 -1.0 2.0}] {-1.0 1} "middle"
    check_equal [records::smallest {-1.0 2.0 3.0}] {-1.0 0} "first"
    check_equal [records::smallest {3.0 2.0 -1.0}] {-1.0 2} "last"
    check_equal [records::smallest {0.5 0.25}] {0.25 1} "two"
    check_equal [records::smallest {0.25 0.5}] {0.25 0} "two reversed"
}

case "procedure and steps reject garbled inputs" {
    check_error "smallest: values is empty" {records::smallest {}}
    check_error "smallest: values point 1 is \"x\"*" {records::smallest {1 x}}
    check_error "trim: threshold is \"nan\"*" {records::trim [model::parameters] nan 3.3}
    check_error "trim: supply is \"x\"*" {records::trim [model::parameters] 0.0 x}
    check_error "slope_units: slope code \"64\"*" {records::secant [model::parameters] 3.3 16 64}
    check_error "*slope_weight5*" {records::dac_steps [dict remove [model::parameters] slope_weight5] 3.3 16}
}
