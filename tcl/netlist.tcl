# Device lookup in SPICE netlists

namespace eval netlist {}

# Read the instance lines of one subcircuit as {name nets model}
proc netlist::devices {path cell} {
    if {![file readable $path]} {
        error "devices: $path: missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines
    regsub -all {\n\+} $text { } text

    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match {[xm]*} $first]} {
            continue
        }

        # The model is the last word before the first parameter
        set end [lsearch -glob $words *=*]
        if {$end < 0} {
            set end [llength $words]
        }
        if {$end < 3} {
            error "devices: $path: cannot read the instance line \"$line\""
        }
        lappend devices [list $first [lrange $words 1 $end-2] [lindex $words $end-1]]
    }
    if {!$found} {
        error "devices: $path: no subcircuit $cell"
    }
    if {$inside} {
        error "devices: $path: subcircuit $cell has no .ends"
    }
    return $devices
}

# Pick the MOS devices with the given gate whose drain and source are the given pair
# Drain and source are taken in either order, because an extraction cannot tell them apart.
proc netlist::mos {devices model drain gate source} {
    set picked {}
    foreach device $devices {
        lassign $device name nets kind
        if {$kind ne $model || [llength $nets] != 4} {
            continue
        }
        lassign $nets d g s
        if {$g eq $gate && (($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain))} {
            lappend picked $name
        }
    }
    return $picked
}

# List the MOS devices whose terminals are not all on one net
proc netlist::active_mos {devices} {
    set picked {}
    foreach device $devices {
        lassign $device name nets kind
        if {![string match sg13_*mos $kind] || [llength $nets] != 4} {
            continue
        }
        if {[llength [lsort -unique [lrange $nets 0 2]]] > 1} {
            lappend picked [list $name $kind]
        }
    }
    return $picked
}
