# Drift over the model records before and after the slope trim

set root [file dirname [file dirname [file normalize [info script]]]]
set records [file join $root build records]
set work [file join $root build datasheet]
set image [file join $root doc img datasheet_drift_samples.png]
file mkdir $work

# Collect the drift after the clamp search and after both trims
set before {}
set after {}
foreach corner {tt ss_cold ff_hot} {
    set path [file join $records $corner.csv]
    if {[catch {open $path} channel]} {
        puts stderr "records_plot: $path: missing, run make model-records first"
        exit 1
    }
    set header {}
    while {[gets $channel line] >= 0} {
        if {[string match "#*" $line]} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            set index_before [lsearch -exact $header cal_drift_ppm]
            set index_after [lsearch -exact $header drift_ppm]
            if {$index_before < 0 || $index_after < 0} {
                puts stderr "records_plot: $path has no cal_drift_ppm or drift_ppm column"
                exit 1
            }
            continue
        }
        foreach {index list} [list $index_before before $index_after after] {
            set value [lindex $fields $index]
            if {![string is double -strict $value]} {
                puts stderr "records_plot: $path: unreadable value '$value'"
                exit 1
            }
            lappend $list $value
        }
    }
    close $channel
}
puts "records_plot: [llength $after] samples"

# Write the columns and draw the histogram
foreach name {before after} {
    set channel [open [file join $work drift_$name.dat] w]
    puts $channel [join [set $name] \n]
    close $channel
}
set plot [open [file join $work drift_samples.gp] w]
puts $plot "set terminal pngcairo size 640,400 font ',10'
set output '$image'
cd '$work'
set grid
set key top right
set xlabel 'Box drift, -40 C to 105 C (ppm/C)'
set ylabel 'Samples'
set style fill transparent solid 0.5
set boxwidth 2
set xrange \[0:80\]
bin(x) = 2 * floor(x / 2) + 1
plot 'drift_before.dat' using (bin(\$1)):(1) smooth frequency with boxes title 'clamp trim only', 'drift_after.dat' using (bin(\$1)):(1) smooth frequency with boxes title 'after the slope trim'
"
close $plot
if {[catch {exec gnuplot [file join $work drift_samples.gp] 2>@1} message]} {
    puts stderr "records_plot: gnuplot: $message"
    exit 1
}
puts "records_plot: wrote $image"
