# Raw file reader tests

source [file join $::root tcl rawfile.tcl]

set cases [file join $::root build cases]

case "small real plot reads the same from ASCII and binary" {
    # The generator writes t = i us, v(a) = 0.5 i, i(vx) = -1e-6 i^2 for i = 0..10.
    foreach format {ascii binary} {
        set raw [rawfile::read [file join $cases small_$format.raw]]
        check_equal [dict get $raw names] {time v(a) i(vx)} "$format names"
        check_equal [dict get $raw points] 11 "$format points"
        check_equal [dict get $raw flags] real "$format flags"
        check_equal [llength [rawfile::vector $raw v(a)]] 11 "$format length"
        check_near [lindex [rawfile::vector $raw time] 7] 7e-6 1e-20 "$format time 7"
        check_near [lindex [rawfile::vector $raw v(a)] 7] 3.5 1e-15 "$format v(a) 7"
        check_near [lindex [rawfile::vector $raw i(vx)] 9] -81e-6 1e-19 "$format i(vx) 9"
    }
}

case "complex plot reads the same from ASCII and binary" {
    # v(out) = 1 / (1 + j f / 1 kHz), so at 1 kHz it is 0.5 - 0.5j.
    foreach format {ascii binary} {
        set raw [rawfile::read [file join $cases ac_$format.raw]]
        check_equal [dict get $raw flags] complex "$format flags"
        lassign [lindex [rawfile::vector $raw frequency] 2] frequency imaginary
        check_near $frequency 1000.0 1e-12 "$format frequency"
        check_near $imaginary 0.0 0.0 "$format frequency imaginary part"
        lassign [lindex [rawfile::vector $raw v(out)] 2] real imaginary
        check_near $real 0.5 1e-15 "$format real part"
        check_near $imaginary -0.5 1e-15 "$format imaginary part"
    }
}

case "truncated binary raw file fails naming the file" {
    check_error "truncated_binary.raw: 7 of 11 points present" \
        {rawfile::read [file join $cases truncated_binary.raw]}
}

case "truncated ASCII raw file fails naming the file" {
    check_error "truncated_ascii.raw: 7 of 11 points present" \
        {rawfile::read [file join $cases truncated_ascii.raw]}
}

case "garbled header count fails" {
    check_error "bad_header.raw: header \"No. Variables:\" is \"3x\", not a positive count" \
        {rawfile::read [file join $cases bad_header.raw]}
}

case "non-numeric value fails naming the vector" {
    check_error "bad_value.raw: v(a) at point 4 is \"2.5Q*\", not a number" \
        {rawfile::read [file join $cases bad_value.raw]}
}

case "file that is not a raw file fails" {
    check_error "not_raw.raw: not an ngspice raw file*" \
        {rawfile::read [file join $cases not_raw.raw]}
}

case "missing raw file fails" {
    check_error "nothere.raw: file not found*" \
        {rawfile::read [file join $cases nothere.raw]}
}

case "empty raw file fails" {
    check_error "empty.raw: file is empty" \
        {rawfile::read [file join $cases empty.raw]}
}

case "lookup of an absent vector fails listing the present ones" {
    set raw [rawfile::read [file join $cases small_ascii.raw]]
    check_error "small_ascii.raw: no vector v(vref) (present: time, v(a), i(vx))" \
        {rawfile::vector $raw v(vref)}
}

case "binary raw file with trailing bytes fails" {
    file mkdir $::scratch
    set channel [open [file join $cases small_binary.raw] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $::scratch trailing.raw]
    set channel [open $path wb]
    puts -nonewline $channel "${bytes}junk"
    close $channel
    check_error "trailing.raw: 4 unexpected bytes after the last of 11 points" {rawfile::read $path}
}

case "binary raw file holding NaN fails" {
    # Point 3 of i(vx) is overwritten with a NaN.
    file mkdir $::scratch
    set channel [open [file join $cases small_binary.raw] rb]
    set bytes [read $channel]
    close $channel
    set offset [expr {[string first "Binary:\n" $bytes] + 8 + (3 * 3 + 2) * 8}]
    set bytes [string replace $bytes $offset [expr {$offset + 7}] [binary format q NaN]]
    set path [file join $::scratch nan.raw]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    check_error "nan.raw: i(vx) at point 3 is NaN" {rawfile::read $path}
}
