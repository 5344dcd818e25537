# Bench figure command tests

set cases [file join $::root build cases]

# Run figures.tcl as the benches do, returning {status figures stderr}
proc run_figures {args} {
    file mkdir $::scratch
    set log [file join $::scratch figures.err]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root tcl figures.tcl] {*}$args 2> $log} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "figures.tcl did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $log]
    set errors [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $errors]
}

case "startup figures of the synthetic transient" {
    # The generator builds the transient at dvdd = 1.2 V. Done crosses 0.6 V
    # at 18.3 us with the bits at 13. The clock rises at k + 0.45 us, so
    # k = 0..17 gives 18 cycles (19 at a 1.2 V threshold).
    # Vref is 1.002 (1 - exp(-t / 3 us)) plus 1 mV * (t - 80 us) / 20 us from
    # 80 us. The last 10 us average 1.00275 V, which is 0.275 % (the last
    # 20 us give 0.25 %). The final value is 1.003 V, and the 0.5 % band is
    # entered where 1.002 exp(-t / 3 us) = 0.004015, at 3 ln(249.564) us
    # = 16.5591 us.
    # The supply current ramps from -10 to -14 uA over the last 20 us, so idd
    # is 12 uA (13 uA over the last 10 us), and with the 0.5 uA of dvdd 12.5 uA.
    # The overshoot would peak at 3 us at 1.002 (1 - exp(-1)) + 0.5 = 1.133384 V on
    # the rising base alone, but the sample at 3.1 us is higher: 0.645470 + 0.493844
    # = 1.139314 V.
    lassign [run_figures startup [file join $cases startup.raw] -dvdd 1.2] status figures errors
    check_equal $status 0 "exit status ($errors)"
    check_equal [dict keys $figures] {vref_err_pct cal_cycles settle_us idd_ua idd_total_ua vref_peak_v trim_code} "figure names"
    check_near [dict get $figures vref_err_pct] 0.275 1e-6 "vref_err_pct"
    check_equal [dict get $figures cal_cycles] 18 "cal_cycles"
    check_near [dict get $figures settle_us] 16.5591 0.002 "settle_us"
    check_near [dict get $figures idd_ua] 12.0 1e-6 "idd_ua"
    check_near [dict get $figures idd_total_ua] 12.5 1e-6 "idd_total_ua"
    check_near [dict get $figures vref_peak_v] 1.139314 1e-5 "vref_peak_v"
    check_equal [dict get $figures trim_code] 13 "trim_code"
    check [string match "*figures: reading*" $errors] "progress on stderr"
}

case "drift figure of the synthetic sweep" {
    # v(vref) = 1 - 1e-5 (T - 30)^2 on T = -40..105 in 5 C steps (30 points).
    # The swing is 1e-5 * 75^2 = 0.05625 V. The sum of x^2 for x = -70..75 in
    # steps of 5 is 25 * (1015 + 1240) = 56375, so the mean of V is
    # 1 - 1e-5 * 56375 / 30 = 0.9812083. Drift = 0.05625 / (0.9812083 * 145)
    # * 1e6 = 395.3605 ppm/C.
    lassign [run_figures drift [file join $cases drift.raw]] status figures errors
    check_equal $status 0 "exit status ($errors)"
    check_near [dict get $figures drift_ppm] 395.3605 0.001 "drift_ppm"
}

case "figures exits 1 on a truncated file and names it" {
    lassign [run_figures drift [file join $cases truncated_binary.raw]] status figures errors
    check_equal $status 1 "exit status"
    check_equal [dict size $figures] 0 "no figures printed"
    check [string match "*truncated_binary.raw: 7 of 11 points present*" $errors] "message: $errors"
}

case "figures exits 1 on a missing file" {
    lassign [run_figures startup [file join $cases nothere.raw] -dvdd 1.2] status figures errors
    check_equal $status 1 "exit status"
    check [string match "*nothere.raw: file not found*" $errors] "message: $errors"
}

case "startup figures need -dvdd" {
    lassign [run_figures startup [file join $cases startup.raw]] status figures errors
    check_equal $status 1 "exit status"
    check [string match "*startup needs -dvdd*" $errors] "message: $errors"
}

case "startup figures of a file without the startup vectors fail" {
    lassign [run_figures startup [file join $cases drift.raw] -dvdd 1.2] status figures errors
    check_equal $status 1 "exit status"
    check [string match "*drift.raw: missing vectors time, v(done), v(clk)*" $errors] "message: $errors"
}

case "figures rejects an unknown figure set and a bad option" {
    lassign [run_figures psrr [file join $cases drift.raw]] status figures errors
    check_equal $status 1 "unknown set exit status"
    check [string match "*unknown figure set \"psrr\"*" $errors] "message: $errors"
    lassign [run_figures startup [file join $cases startup.raw] -dvdd high] status figures errors
    check_equal $status 1 "bad -dvdd exit status"
    check [string match "*-dvdd \"high\" is not a positive voltage*" $errors] "message: $errors"
}
