# Routed FSM build for d_cosim

source [file join $::root tcl bench.tcl]
source [file join $::root tcl rawfile.tcl]
source [file join $::root tcl measure.tcl]

# Copy the flow scripts and their inputs into a scratch tree of their own
# flow/gates.sh finds the routed netlist beside the scripts, so each case
# plants its own netlist and stamp there and never reads build/flow.
proc scratch_tree {name} {
    set tree [file join $::scratch gates $name]
    file delete -force $tree
    foreach folder {flow rtl} {
        file mkdir [file join $tree $folder]
        foreach path [glob -directory [file join $::root $folder] *] {
            file copy $path [file join $tree $folder]
        }
    }
    file mkdir [file join $tree build flow pawgap_cal results ihp-sg13g2 pawgap_cal base]
    return $tree
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Plant a routed netlist and, unless told otherwise, the stamp of a finished run
proc plant {tree netlist {stamp current}} {
    set flow [file join $tree build flow pawgap_cal]
    if {$netlist ne ""} {
        write_file [file join $flow results ihp-sg13g2 pawgap_cal base 6_final.v] $netlist
    }
    switch -- $stamp {
        current {
            write_file [file join $flow inputs.sha256] [exec bash [file join $tree flow run.sh] --stamp]\n
        }
        stale {
            write_file [file join $flow inputs.sha256] [string repeat 0 64]\n
        }
    }
}

# Run flow/gates.sh cosim from the tree, returning {status output}
proc cosim_build {tree folder} {
    set status 0
    if {[catch {exec bash [file join $tree flow gates.sh] cosim $folder 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "flow/gates.sh did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# The RTL stands in for the routed netlist, because both define module pawgap_cal
proc rtl_netlist {} {
    return [read_file [file join $::root rtl pawgap_cal.sv]]
}

case "replace_once swaps exactly one occurrence" {
    check_equal [bench::replace_once "a.vvp b.vvp" b.vvp c.vvp] "a.vvp c.vvp" "one occurrence"
    check_equal [bench::replace_once {x[1] x1} {x[1]} y] "y x1" "brackets taken literally"
    check_error {*occurs 0 times*} {bench::replace_once "a.vvp" b.vvp c.vvp}
    check_error {*occurs 2 times*} {bench::replace_once "b.vvp b.vvp" b.vvp c.vvp}
    check_equal [bench::replace_once "a.b axb" a.b c] "c axb" "dot taken literally"
}

case "gates.sh fails without a routed netlist" {
    set tree [scratch_tree missing]
    plant $tree ""
    lassign [cosim_build $tree [file join $tree out]] status output
    check [expr {$status != 0}] "exit status"
    check [string match "*no routed netlist*" $output] "message ($output)"
    check [expr {![file exists [file join $tree out pawgap_cal_gates.vvp]]}] "no build left"
}

case "gates.sh fails on a routed netlist from other inputs" {
    set tree [scratch_tree stale]
    plant $tree [rtl_netlist] stale
    lassign [cosim_build $tree [file join $tree out]] status output
    check [expr {$status != 0}] "stale stamp: exit status"
    check [string match "*does not match*" $output] "stale stamp: message ($output)"

    set tree [scratch_tree unfinished]
    plant $tree [rtl_netlist] none
    lassign [cosim_build $tree [file join $tree out]] status output
    check [expr {$status != 0}] "no stamp: exit status"
    check [string match "*does not match*" $output] "no stamp: message ($output)"
}

case "gates.sh fails on a garbled routed netlist" {
    set tree [scratch_tree renamed]
    plant $tree [string map {"module pawgap_cal " "module other_fsm "} [rtl_netlist]]
    lassign [cosim_build $tree [file join $tree out]] status output
    check [expr {$status != 0}] "no module: exit status"
    check [string match "*no single module pawgap_cal*" $output] "no module: message ($output)"

    set tree [scratch_tree truncated]
    set text [rtl_netlist]
    plant $tree [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [cosim_build $tree [file join $tree out]] status output
    check [expr {$status != 0}] "truncated: exit status"
    check [string match "*did not compile*" $output] "truncated: message ($output)"
    check [expr {![file exists [file join $tree out pawgap_cal_gates.vvp]]}] "truncated: no build left"
}

case "gates.sh usage errors fail" {
    set tree [scratch_tree usage]
    foreach arguments {{cosim} {nokit} {logic extra}} {
        set failed [catch {exec bash [file join $tree flow gates.sh] {*}$arguments 2>@1} output]
        check $failed "$arguments: exit status"
        check [string match "*usage:*" $output] "$arguments: message ($output)"
    }
}

case "wrapped FSM calibrates through d_cosim" {
    # The clock rises at 0.5 us + k us and rst_n at 2.2 us, so the first
    # synchroniser edge is at 2.5 us and edge n at 1.5 + n us. Bit 4 is
    # decided at edge 23 (24.5 us) and bit 1 at edge 35 (36.5 us), where comp
    # is high, so the code is 10010 = 18 (9 with the bits reversed). Done
    # rises at edge 50, 51.5 us, plus the 1 ps of the wrapper and 1 ns of edge.
    # The fuses read 101100 = 44 at the two capture edges and 010011 = 19 from
    # 10 us, so slope must still read 44 (13 with the bits reversed) at done.
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set tree [scratch_tree cosim]
    plant $tree [rtl_netlist]
    set folder [file join $tree out]
    lassign [cosim_build $tree $folder] status output
    check_equal $status 0 "build ($output)"
    set vvp [file join $folder pawgap_cal_gates.vvp]
    check [file isfile $vvp] "build written"

    set raw [file join $folder cosim.raw]
    set deck [read_file [file join $::root tests cases gates_cosim.cir]]
    set deck [bench::replace_once $deck @VVP@ $vvp]
    set deck [bench::replace_once $deck @RAW@ $raw]
    write_file [file join $folder cosim.cir] $deck
    set ::env(OMP_NUM_THREADS) 1
    exec ngspice -b [file join $folder cosim.cir] > [file join $folder cosim.log] 2>@1

    set data [rawfile::read $raw]
    set time [rawfile::vector $data time]
    set bits {}
    foreach name {v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)} {
        lappend bits [rawfile::vector $data $name]
    }
    lassign [measure::trim_code $time [rawfile::vector $data v(done)] $bits 0.6] code done_time
    check_equal $code 18 "trim code"
    check_near [expr {$done_time * 1e6}] 51.5 0.01 "done edge in us"
    check_equal [measure::cycle_count $time [rawfile::vector $data v(clk)] 0.6 2.2e-6 $done_time] 50 "edges from the release to done"

    set slope_bits {}
    foreach name {v(slope5) v(slope4) v(slope3) v(slope2) v(slope1) v(slope0)} {
        lappend slope_bits [rawfile::vector $data $name]
    }
    lassign [measure::trim_code $time [rawfile::vector $data v(done)] $slope_bits 0.6] slope
    check_equal $slope 44 "slope code at done"
    foreach bits $slope_bits {
        check [expr {[measure::value_at $time $bits 2.0e-6] < 0.6}] "slope cleared before the release"
    }
}

case "ngspice logs of a d_cosim build that did not load are errors" {
    # Taken from an ngspice 45 run of gates_cosim.cir with a missing build,
    # which exited with status 0. Such a run can also hang, so no test runs it.
    set unloaded {
        {/tmp/out/missing.vvp: Unable to open input file.}
        {Note: No compatibility mode selected!}
        {Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0.}
    }
    check_equal [bench::ngspice_error $unloaded] {/tmp/out/missing.vvp: Unable to open input file.} "missing build"
    check_equal [bench::ngspice_error [lrange $unloaded 1 end]] [lindex $unloaded 2] "port count"
    check_equal [bench::ngspice_error {{Note: Starting dynamic gmin stepping} {Warning: singular matrix:  check node n.x1} {}}] "" "clean log"
    check_equal [bench::ngspice_error {{doAnalyses: TRAN:  Timestep too small; time = 1e-05}}] {doAnalyses: TRAN:  Timestep too small; time = 1e-05} "solver"
}
