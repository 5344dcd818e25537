# Raw files from a real ngspice run

source [file join $::root tcl rawfile.tcl]
source [file join $::root tcl measure.tcl]

# Run the RC deck once, and fail every case when ngspice cannot run
proc simulate {} {
    set folder [file join $::scratch ngspice]
    if {[file exists [file join $folder done]]} {
        return $folder
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH, so the real raw file cases cannot run"
    }
    file mkdir $folder
    set deck [file join $::root tests cases rc_ngspice.cir]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& [file join $folder ngspice.log]} message]
    cd $here
    if {$failed} {
        error "ngspice -b failed: $message (log in $folder)"
    }
    close [open [file join $folder done] w]
    return $folder
}

# Compare two vectors point by point to a relative tolerance
proc agree {first second tolerance} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a [concat {*}$first] b [concat {*}$second] {
        if {abs($a - $b) > $tolerance * max(abs($a), abs($b), 1e-300)} {
            return 0
        }
    }
    return 1
}

case "ngspice RC transient reads alike from binary and ASCII and matches 1 - exp(-t/RC)" {
    # R = 1 kOhm, C = 1 uF, so tau = 1 ms. At 1 ms v(out) = 1 - e^-1 =
    # 0.632121 and i(v1) = -(1 - 0.632121) / 1 kOhm = -0.367879 mA. At 3 ms
    # v(out) = 1 - e^-3 = 0.950213.
    set folder [simulate]
    set binary [rawfile::read [file join $folder tran_binary.raw]]
    set ascii [rawfile::read [file join $folder tran_ascii.raw]]
    check_equal [dict get $binary names] {time v(out) i(v1)} "binary names"
    check_equal [dict get $ascii names] {time v(out) i(v1)} "ASCII names"
    check [expr {[dict get $binary points] > 100}] "more than 100 points"
    foreach name {time v(out) i(v1)} {
        check [agree [rawfile::vector $binary $name] [rawfile::vector $ascii $name] 1e-14] "$name agrees"
    }
    set time [rawfile::vector $binary time]
    set out [rawfile::vector $binary v(out)]
    set current [rawfile::vector $binary i(v1)]
    check_near [measure::value_at $time $out 1e-3] 0.632121 1e-4 "v(out) at 1 ms"
    check_near [measure::value_at $time $out 3e-3] 0.950213 1e-4 "v(out) at 3 ms"
    check_near [measure::value_at $time $current 1e-3] -0.367879e-3 1e-7 "i(v1) at 1 ms"
    check_near [measure::settling_time $time $out 0.0 0.01] [expr {-log(0.01 * [lindex $out end] + exp(-5.0)) * 1e-3}] 2e-6 "1 % settling"
}

case "ngspice RC AC response reads alike from binary and ASCII and matches 1 / (1 + jwRC)" {
    set folder [simulate]
    set binary [rawfile::read [file join $folder ac_binary.raw]]
    set ascii [rawfile::read [file join $folder ac_ascii.raw]]
    check_equal [dict get $binary flags] complex "binary flags"
    check_equal [dict get $ascii flags] complex "ASCII flags"
    foreach name {frequency v(out)} {
        check [agree [rawfile::vector $binary $name] [rawfile::vector $ascii $name] 1e-14] "$name agrees"
    }
    set pi [expr {acos(-1.0)}]
    foreach pair [rawfile::vector $binary frequency] response [rawfile::vector $binary v(out)] {
        set x [expr {2.0 * $pi * [lindex $pair 0] * 1e-3}]
        lassign $response real imaginary
        check_near $real [expr {1.0 / (1.0 + $x * $x)}] 1e-9 "real part at [lindex $pair 0] Hz"
        check_near $imaginary [expr {-$x / (1.0 + $x * $x)}] 1e-9 "imaginary part at [lindex $pair 0] Hz"
    }
}

case "ngspice temperature sweep is named temp-sweep and gives the divider drift" {
    # v(vref) = 1 / (2 + 1e-3 (T - 27)) for a 1 kOhm pair with tc1 = 1e-3 on
    # the top resistor, which falls monotonically from 1 / 1.933 at -40 C to
    # 1 / 2.078 at 105 C. The expected drift is worked out from that formula
    # at the 30 sweep points, independently of the simulated values.
    set folder [simulate]
    set sum 0.0
    for {set k 0} {$k < 30} {incr k} {
        set sum [expr {$sum + 1.0 / (2.0 + 1e-3 * (-40.0 + 5.0 * $k - 27.0))}]
    }
    set expected [expr {(1.0 / 1.933 - 1.0 / 2.078) / ($sum / 30.0 * 145.0) * 1e6}]
    foreach format {binary ascii} {
        set raw [rawfile::read [file join $folder drift_$format.raw]]
        check_equal [dict get $raw names] {temp-sweep v(vref)} "$format names"
        set temperatures [rawfile::vector $raw temp-sweep]
        check_near [lindex $temperatures 0] -40.0 1e-9 "$format first temperature"
        check_near [lindex $temperatures end] 105.0 1e-9 "$format last temperature"
        set file [file join $folder drift_$format.raw]
        set output [exec [info nameofexecutable] [file join $::root tcl figures.tcl] drift $file 2> [file join $folder figures.err]]
        check [regexp {drift_ppm = (\S+)} $output -> drift] "$format drift printed"
        check_near $drift $expected 0.01 "$format drift_ppm"
    }
}
