# Tcl test runner

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set broken {}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pawgap-tests-[pid]]

# Run one case inside the file's own interpreter
# A case passes only when its body ends normally after at least one check,
# so an empty or short-circuited body is counted as failed.
proc run_case {child file name body} {
    global passed failed checks
    set checks 0
    set code [catch {$child eval $body} message]
    if {$code == 1} {
        incr failed
        puts "FAIL $name: $message"
    } elseif {$code != 0 && $code != 2} {
        incr failed
        puts "FAIL $name: body ended with return code $code"
    } elseif {$checks == 0} {
        incr failed
        puts "FAIL $name: no checks ran"
    } else {
        incr passed
        puts "ok   $name ($checks checks)"
    }
    flush stdout
}

# Checks, each counted
proc check {condition text} {
    incr ::checks
    if {!$condition} {
        error "check failed: $text"
    }
}

proc check_equal {actual expected {text ""}} {
    incr ::checks
    if {$actual ne $expected} {
        error "check failed: $text expected \"$expected\", got \"$actual\""
    }
}

proc check_near {actual expected tolerance {text ""}} {
    incr ::checks
    if {![string is double -strict $actual]} {
        error "check failed: $text expected $expected, got \"$actual\""
    }
    if {abs($actual - $expected) > $tolerance} {
        error "check failed: $text expected $expected +- $tolerance, got $actual"
    }
}

proc check_error {child pattern script} {
    incr ::checks
    if {![catch {$child eval $script} message]} {
        error "check failed: expected an error matching \"$pattern\", got result \"[string range $message 0 80]\""
    }
    if {![string match -nocase $pattern $message]} {
        error "check failed: expected an error matching \"$pattern\", got \"$message\""
    }
    return $message
}

# Load every test file in a fresh interpreter
# Write the synthetic raw files that the cases read
puts "writing the synthetic raw files into build/cases"
if {[catch {exec tclsh [file join $root tests cases make_cases.tcl] [file join $root build cases] 2>@1} message]} {
    puts "error: tests/cases/make_cases.tcl failed: $message"
    exit 1
}

set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files found in [file join $root tests]"
    puts "0 passed, 0 failed"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    flush stdout
    set before [expr {$passed + $failed}]
    set child [interp create]
    $child eval [list set ::root $root]
    $child eval [list set ::scratch $scratch]
    $child hide exit
    $child alias case run_case $child $file
    $child alias check check
    $child alias check_equal check_equal
    $child alias check_near check_near
    $child alias check_error check_error $child
    if {[catch {$child eval [list source $file]} message]} {
        puts "LOAD ERROR [file tail $file]: $message"
        lappend broken [file tail $file]
    } elseif {$passed + $failed == $before} {
        puts "LOAD ERROR [file tail $file]: no cases defined"
        lappend broken [file tail $file]
    }
    interp delete $child
}

file delete -force $scratch
if {[llength $broken] > 0} {
    puts "files that could not be loaded: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] > 0 ? 1 : 0}]
