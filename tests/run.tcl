# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set missed {}

# Read known misses
set known {}
set known_file [file join $root tests known_misses]
if {[file exists $known_file]} {
    set handle [open $known_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $handle
}

proc record {name ok detail} {
    global passed failed missed known
    if {$ok} {
        incr passed
        puts "ok   $name"
    } elseif {$name in $known} {
        lappend missed $name
        puts "miss $name: $detail (listed in tests/known_misses)"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Compare a number within an absolute tolerance
proc expect_near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "error: $value"
        return
    }
    if {![string is double -strict $value]} {
        record $name 0 "not a number: $value"
        return
    }
    record $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected +- $tolerance"
}

# Require an error whose message matches a pattern
proc expect_error {name script {pattern *}} {
    if {[catch {uplevel 1 $script} message]} {
        record $name [string match -nocase $pattern $message] "error '$message' does not match '$pattern'"
    } else {
        record $name 0 "no error, returned '$message'"
    }
}

# Compare a value exactly
proc expect_equal {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "error: $value"
        return
    }
    record $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
}

# Run every test file
foreach file [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    puts "# [file tail $file]"
    source $file
}

if {[llength $missed]} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
