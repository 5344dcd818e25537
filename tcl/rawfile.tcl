# ngspice raw file reader

namespace eval rawfile {}

# Read the first plot of an ngspice raw file, ASCII or binary. The result is a
# dict with keys file, title, plotname, flags (real or complex), points, names
# and vectors (name to list). A complex value is a two-element list {re im}.
proc rawfile::read {path} {
    set label [file tail $path]

    # Load the whole file as bytes
    if {![file exists $path]} {
        error "$label: file not found ($path)"
    }
    if {[catch {open $path rb} channel]} {
        error "$label: cannot open: $channel"
    }
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "$label: file is empty"
    }

    # Split off the header
    set header [dict create]
    set names {}
    set format ""
    set position 0
    set line_number 0
    set in_variables 0
    while {$position < [string length $bytes]} {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            break
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]
        incr line_number

        if {$line eq "Values:" || $line eq "Binary:"} {
            set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {$in_variables} {
            set fields [split [string trim $line] "\t "]
            set fields [lsearch -all -inline -not -exact $fields ""]
            if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} {
                error "$label: header line $line_number is not a variable entry: \"$line\""
            }
            if {[lindex $fields 0] != [llength $names]} {
                error "$label: variable index [lindex $fields 0] out of order on header line $line_number"
            }
            lappend names [lindex $fields 1]
            continue
        }
        if {$line eq "Variables:"} {
            set in_variables 1
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        set colon [string first ":" $line]
        if {$colon < 1} {
            if {$line_number == 1} {
                error "$label: not an ngspice raw file (first line \"[string range $line 0 40]\")"
            }
            error "$label: garbled header line $line_number: \"[string range $line 0 60]\""
        }
        dict set header [string range $line 0 [expr {$colon - 1}]] \
            [string trim [string range $line [expr {$colon + 1}] end]]
    }
    if {$format eq ""} {
        error "$label: no Values: or Binary: line in the header"
    }

    # Check the header fields
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$label: header has no \"$key:\" line"
        }
    }
    set variable_count [dict get $header {No. Variables}]
    set point_count [dict get $header {No. Points}]
    foreach {key value} [list {No. Variables} $variable_count {No. Points} $point_count] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$label: header \"$key:\" is \"$value\", not a positive count"
        }
    }
    if {[llength $names] != $variable_count} {
        error "$label: header lists [llength $names] variables but \"No. Variables:\" says $variable_count"
    }
    if {[llength [lsort -unique $names]] != $variable_count} {
        error "$label: header repeats a variable name"
    }
    set flags [string tolower [dict get $header Flags]]
    if {"complex" in $flags} {
        set kind complex
    } elseif {"real" in $flags} {
        set kind real
    } else {
        error "$label: header flags \"$flags\" are neither real nor complex"
    }

    # Decode the values, point by point
    if {$format eq "binary"} {
        set columns [read_binary $label $bytes $position $kind $names $point_count]
    } else {
        set columns [read_ascii $label [string range $bytes $position end] $kind $names $point_count]
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [dict create file $label \
        title [expr {[dict exists $header Title] ? [dict get $header Title] : ""}] \
        plotname [expr {[dict exists $header Plotname] ? [dict get $header Plotname] : ""}] \
        flags $kind points $point_count names $names vectors $vectors]
}

proc rawfile::read_binary {label bytes offset kind names point_count} {
    set variable_count [llength $names]
    set width [expr {$kind eq "complex" ? 2 : 1}]
    set per_point [expr {$variable_count * $width}]
    set available [expr {([string length $bytes] - $offset) / 8}]
    set present [expr {$available / $per_point}]
    if {$present < $point_count} {
        error "$label: $present of $point_count points present"
    }

    # Allow a following plot, refuse other trailing bytes
    set tail [expr {$offset + 8 * $per_point * $point_count}]
    if {$tail < [string length $bytes] && [string range $bytes $tail [expr {$tail + 5}]] ne "Title:"} {
        error "$label: [expr {[string length $bytes] - $tail}] unexpected bytes after the last of $point_count points"
    }

    binary scan $bytes @${offset}q[expr {$per_point * $point_count}] flat
    check_finite $label $flat $names $width
    return [distribute $flat $variable_count $width]
}

proc rawfile::read_ascii {label text kind names point_count} {
    set variable_count [llength $names]
    set tokens [regexp -all -inline {\S+} $text]
    set index 0
    set flat {}
    set total [llength $tokens]
    for {set point 0} {$point < $point_count} {incr point} {
        if {$index + $variable_count + 1 > $total} {
            error "$label: $point of $point_count points present"
        }
        set number [lindex $tokens $index]
        if {$number ne $point} {
            error "$label: point $point has index \"[string range $number 0 30]\""
        }
        incr index
        for {set variable 0} {$variable < $variable_count} {incr variable} {
            set token [lindex $tokens $index]
            incr index
            if {$kind eq "complex"} {
                set parts [split $token ","]
                if {[llength $parts] != 2} {
                    error "$label: [lindex $names $variable] at point $point is \"[string range $token 0 30]\", not a complex value"
                }
            } else {
                set parts [list $token]
            }
            foreach part $parts {
                if {![string is double -strict $part]} {
                    error "$label: [lindex $names $variable] at point $point is \"[string range $token 0 30]\", not a number"
                }
                lappend flat $part
            }
        }
    }
    if {$index < $total && [lindex $tokens $index] ne "Title:"} {
        error "$label: unexpected data \"[string range [lindex $tokens $index] 0 30]\" after the last of $point_count points"
    }

    set width [expr {$kind eq "complex" ? 2 : 1}]
    check_finite $label $flat $names $width
    return [distribute $flat $variable_count $width]
}

# Refuse NaN and Inf values
proc rawfile::check_finite {label flat names width} {
    set variable_count [llength $names]
    if {![regexp -nocase {nan|inf} $flat]} {
        return
    }
    set position [lsearch -regexp -nocase $flat {nan|inf}]
    set point [expr {$position / ($variable_count * $width)}]
    set variable [expr {($position / $width) % $variable_count}]
    error "$label: [lindex $names $variable] at point $point is [lindex $flat $position]"
}

proc rawfile::distribute {flat variable_count width} {
    set columns [lrepeat $variable_count {}]
    set step [expr {$variable_count * $width}]
    for {set variable 0} {$variable < $variable_count} {incr variable} {
        set column {}
        if {$width == 1} {
            for {set position $variable} {$position < [llength $flat]} {incr position $step} {
                lappend column [lindex $flat $position]
            }
        } else {
            for {set position [expr {2 * $variable}]} {$position < [llength $flat]} {incr position $step} {
                lappend column [lrange $flat $position [expr {$position + 1}]]
            }
        }
        lset columns $variable $column
    }
    return $columns
}

proc rawfile::names {raw} {
    return [dict get $raw names]
}

# Fetch one vector by name
proc rawfile::vector {raw name} {
    if {![dict exists $raw vectors $name]} {
        error "[dict get $raw file]: no vector $name (present: [join [dict get $raw names] {, }])"
    }
    return [dict get $raw vectors $name]
}
