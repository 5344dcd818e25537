# Processor time of the ngspice runs by configuration and bench

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cpu_times.tcl NGSPICE_LOG"
    exit 1
}
set path [lindex $argv 0]
if {[catch {open $path} channel]} {
    puts stderr "cpu_times: $path: missing"
    exit 1
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[llength $lines] == 0} {
    puts stderr "cpu_times: $path holds no run"
    exit 1
}

# Group each run by the folder names around spec/, the configuration and the bench
set total 0.0
set cpu [dict create]
set runs [dict create]
foreach line $lines {
    if {![regexp {^(\S+) (\S+) (.+)$} $line -> user system folder]
            || ![string is double -strict $user] || ![string is double -strict $system]} {
        puts stderr "cpu_times: unreadable line: $line"
        exit 1
    }
    set parts [file split $folder]
    set index [lsearch -exact $parts spec]
    if {$index > 0 && $index + 1 < [llength $parts]} {
        set key "[lindex $parts $index-1] [lindex $parts $index+1]"
    } else {
        set key "other [file tail $folder]"
    }
    set seconds [expr {$user + $system}]
    dict incr runs $key
    dict set cpu $key [expr {([dict exists $cpu $key] ? [dict get $cpu $key] : 0.0) + $seconds}]
    set total [expr {$total + $seconds}]
}

# Print the largest first
puts [format "%-24s %-18s %6s %10s" configuration bench runs "CPU min"]
foreach key [lsort -command {apply {{a b} {
        upvar cpu cpu
        expr {[dict get $cpu $a] < [dict get $cpu $b] ? 1 : -1}}}} [dict keys $cpu]] {
    lassign $key config bench
    puts [format "%-24s %-18s %6d %10.1f" $config $bench [dict get $runs $key] [expr {[dict get $cpu $key] / 60.0}]]
}
puts [format "%-24s %-18s %6d %10.1f" total "" [llength $lines] [expr {$total / 60.0}]]
