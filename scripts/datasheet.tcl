# Datasheet of pawgap

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc progress {message} {
    puts stderr "datasheet: $message"
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rawfile.tcl]

# Name the run in the header when asked, else by its folders
set run_name ""
if {[lindex $argv 0] eq "-run"} {
    if {[llength $argv] < 2 || [string trim [lindex $argv 1]] eq ""} {
        fail "-run needs the name of the run"
    }
    set run_name [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set folders $argv
if {[llength $folders] == 0} {
    set folders [list [file join $root build signoff pawgap]]
}
if {$run_name eq ""} {
    set run_name [join [lmap folder $folders {file tail $folder}] {, }]
}
set corners {tt ss_cold ff_hot}
set work [file join $root build datasheet]
set images [file join $root doc img]
file mkdir $work $images

# Read the sign-off tables
set values [dict create]
set sources [dict create]
foreach folder $folders {
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        fail "$path: missing, run the sign-off first"
    }
    set channel [open $path]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '$header'"
    }
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value unit netlist
        if {![string is double -strict $value]} {
            continue
        }
        set corner [lindex $where 0]
        dict lappend values [list $row $corner] $value
        dict set sources $row $netlist 1
    }
    close $channel
}
progress "read [dict size $values] rows from [join $folders {, }]"

# Find one raw file of a bench at a corner
proc raw_file {bench corner name} {
    foreach folder $::folders {
        set found [lsort [glob -nocomplain -directory [file join $folder spec $bench] -- "$corner*/$name"]]
        foreach path $found {
            set run [file tail [file dirname $path]]
            if {$run eq $corner || [string match "${corner}_vdd_3.3" $run]} {
                return $path
            }
        }
        if {[llength $found] > 0} {
            return [lindex $found 0]
        }
    }
    fail "no $name of bench $bench at $corner"
}

# Write two columns for gnuplot
proc write_columns {path xs ys} {
    set channel [open $path w]
    foreach x $xs y $ys {
        puts $channel "$x $y"
    }
    close $channel
}

# Curves over temperature, supply and frequency
foreach corner $corners {
    set raw [rawfile::read [raw_file drift $corner drift.raw]]
    write_columns [file join $work drift_$corner.dat] \
        [rawfile::vector $raw temp-sweep] [rawfile::vector $raw v(vref)]

    set raw [rawfile::read [raw_file line $corner line.raw]]
    write_columns [file join $work line_$corner.dat] \
        [rawfile::vector $raw v(v-sweep)] [rawfile::vector $raw v(vref)]

    set raw [rawfile::read [raw_file psrr $corner psrr.raw]]
    set rejection {}
    foreach value [rawfile::vector $raw v(vref)] {
        lassign $value real imaginary
        lappend rejection [expr {-20.0 * log10(hypot($real, $imaginary))}]
    }
    set frequencies {}
    foreach value [rawfile::vector $raw frequency] {
        lappend frequencies [lindex $value 0]
    }
    write_columns [file join $work psrr_$corner.dat] $frequencies $rejection
}

# Start-up at typical with the trim code
set raw [rawfile::read [raw_file startup tt startup.raw]]
set channel [open [file join $work startup_tt.dat] w]
set dvdd [tcl::mathfunc::max {*}[rawfile::vector $raw v(done)] 0.1]
foreach time [rawfile::vector $raw time] vref [rawfile::vector $raw v(vref)] done [rawfile::vector $raw v(done)] \
        b4 [rawfile::vector $raw v(trim4)] b3 [rawfile::vector $raw v(trim3)] b2 [rawfile::vector $raw v(trim2)] \
        b1 [rawfile::vector $raw v(trim1)] b0 [rawfile::vector $raw v(trim0)] {
    set code 0
    foreach bit [list $b4 $b3 $b2 $b1 $b0] {
        set code [expr {2 * $code + ($bit > 0.5 * $dvdd)}]
    }
    puts $channel "[expr {$time * 1e6}] $vref $code [expr {$done > 0.5 * $dvdd}]"
}
close $channel

# Vref before and after the search over the mismatch samples
foreach {row name} {vref_untrimmed before vref_trimmed after} {
    set channel [open [file join $work histogram_$name.dat] w]
    foreach corner $corners {
        if {![dict exists $values [list $row $corner]]} {
            fail "no samples of $row at $corner"
        }
        foreach value [dict get $values [list $row $corner]] {
            puts $channel $value
        }
    }
    close $channel
}

# Draw the plots
set plot [open [file join $work plots.gp] w]
puts $plot "set terminal pngcairo size 640,400 font ',10'
set grid
set key bottom right
cd '$work'
set output '$images/datasheet_vref_temperature.png'
set xlabel 'Temperature (C)'
set ylabel 'Vref (V)'
plot 'drift_tt.dat' with lines lw 2 title 'tt', 'drift_ss_cold.dat' with lines lw 2 title 'ss\\_cold', 'drift_ff_hot.dat' with lines lw 2 title 'ff\\_hot'
set output '$images/datasheet_vref_supply.png'
set xlabel 'vdd (V)'
plot 'line_tt.dat' with lines lw 2 title 'tt', 'line_ss_cold.dat' with lines lw 2 title 'ss\\_cold', 'line_ff_hot.dat' with lines lw 2 title 'ff\\_hot'
set output '$images/datasheet_psrr.png'
set logscale x
set xlabel 'Frequency (Hz)'
set ylabel 'PSRR (dB)'
set key top right
plot 'psrr_tt.dat' with lines lw 2 title 'tt', 'psrr_ss_cold.dat' with lines lw 2 title 'ss\\_cold', 'psrr_ff_hot.dat' with lines lw 2 title 'ff\\_hot'
unset logscale x
set output '$images/datasheet_startup.png'
set xlabel 'Time (us)'
set ylabel 'Vref (V)'
set y2label 'Trim code'
set y2range \[0:32\]
set ytics nomirror
set y2tics 0, 4, 32
set key top right
plot 'startup_tt.dat' using 1:2 with lines lw 2 title 'vref', '' using 1:3 axes x1y2 with steps title 'code', '' using 1:(\$4 * 30) axes x1y2 with steps title 'done'
unset y2label
unset y2tics
set ytics mirror
set output '$images/datasheet_histogram.png'
set xlabel 'abs(Vref - 1 V) at 27 C (%)'
set ylabel 'Samples'
set style fill transparent solid 0.5
set boxwidth 0.1
bin(x) = 0.1 * floor(x / 0.1) + 0.05
plot 'histogram_before.dat' using (bin(\$1)):(1) smooth frequency with boxes title 'codes 16 and 32', 'histogram_after.dat' using (bin(\$1)):(1) smooth frequency with boxes title 'after both trims'
"
close $plot
if {[catch {exec gnuplot [file join $work plots.gp] 2>@1} message]} {
    fail "gnuplot: $message"
}
progress "plots written to $images"

# Range over every corner, supply and sample, and the typical value at tt
proc corner_values {row corner} {
    if {![dict exists $::values [list $row $corner]]} {
        return {}
    }
    return [dict get $::values [list $row $corner]]
}

proc median {list} {
    set sorted [lsort -real $list]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

proc format_value {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %.4g $value]
}

proc source_of {row} {
    if {![dict exists $::sources $row]} {
        return "-"
    }
    return [join [lsort [dict keys [dict get $::sources $row]]] ", "]
}

# Electrical characteristics
set table {
    {function_corners "Vref error after calibration" % "at most 2"}
    {vref_trimmed "Vref error after the search, 20 samples at 27 C" % "at most 2"}
    {vref_untrimmed "Vref error at code 16, 20 samples at 27 C" % ""}
    {drift "Temperature drift, -40 C to 105 C, box method" ppm/C "at most 40"}
    {drift_fused "Drift after both trims, 20 samples" ppm/C "at most 12"}
    {vref_fused "Vref error after both trims, 20 samples at 27 C" % "at most 1"}
    {slope_step_low "Slope step at code 0" ppm/C "1 to 4"}
    {slope_step_high "Slope step at code 63" ppm/C "1 to 4"}
    {line_regulation "Line regulation, 2.4 V to 3.6 V" mV "at most 10"}
    {psrr_1k "PSRR at 1 kHz" dB "at least 40"}
    {psrr_100k "PSRR at 100 kHz" dB "at least 30 (goal)"}
    {supply_current "Supply current from vdd, calibrated" uA "at most 20 at tt"}
    {supply_current_total "Supply current from vdd and dvdd" uA "at most 20 at tt"}
    {cal_cycles "Calibration time" cycles "at most 100"}
    {settling "Settling to 0.5 %" us "at most 150"}
    {clamp_after_cal "abs(va - vb) after calibration" mV "at most 0.35"}
    {core_startup "Core alone after a 1 ms ramp" V "0.95 to 1.05"}
    {startup_peak "Highest Vref during start-up" V "at most 1.1"}
    {comp_current_on "Comparator current, on" uA "at most 10"}
    {noise_1k "Output noise density at 1 kHz" nV/rtHz ""}
    {noise_lf "Output noise, 0.1 Hz to 10 Hz" "uV rms" ""}
    {noise_wide "Output noise, 10 Hz to 100 kHz" "uV rms" ""}
    {supply_step "Vref excursion for a 200 mV supply step, 1 us edges" mV ""}
    {comp_noise "Comparator input noise of one decision (estimate)" "uV rms" ""}
    {comp_noise_lsb "Comparator noise over one trim LSB (estimate)" "" ""}
}
set lines {}
foreach entry $table {
    lassign $entry row label unit limit
    set all {}
    foreach corner $corners {
        lappend all {*}[corner_values $row $corner]
    }
    if {[llength $all] == 0} {
        fail "no row $row in the sign-off tables"
    }
    set typical [corner_values $row tt]
    set typical [expr {[llength $typical] ? [median $typical] : ""}]
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    lappend lines "| $label | [format_value $low] | [format_value $typical] | [format_value $high] | $unit | $limit | [source_of $row] |"
}

# Write the datasheet
set template [open [file join $root doc datasheet.md.in]]
set text [read $template]
close $template
set text [string map [list @CHARACTERISTICS@ [join $lines \n] @RUN@ $run_name] $text]
set channel [open [file join $root doc datasheet.md] w]
puts -nonewline $channel $text
close $channel
progress "wrote doc/datasheet.md"
