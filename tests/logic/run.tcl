#!/usr/bin/env tclsh
# Logic bench and reset test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root tests logic]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

# Run a command, echo its lines as they come, and return them
proc run_echoed {command {skip {}}} {
    set name [file tail [lindex $command 0]]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        fail "cannot start $name: $channel"
    }
    set lines {}
    while {[gets $channel line] >= 0} {
        if {$skip ne "" && [string match $skip $line]} continue
        puts $line
        flush stdout
        lappend lines $line
    }
    if {[catch {close $channel} message]} {
        fail "$name failed: $message"
    }
    return $lines
}

# Take the one count that a run printed in a line of this form
proc read_count {lines pattern what} {
    set found {}
    foreach line $lines {
        if {[regexp $pattern $line -> count]} {
            lappend found $count
        }
    }
    if {[llength $found] != 1} {
        fail "expected one $what line, found [llength $found]"
    }
    return [lindex $found 0]
}

set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work
file delete [file join $work logic_bench] [file join $work reset_test]

# Use the project's ring model
set ring [file join $root model lazuli_gate_ring_model.sv]
if {![file exists $ring]} {
    fail "missing $ring"
}
puts "logic: ring model from [string range $ring [string length $root/] end]"

# Bring the gate netlist up to date with the RTL
puts "logic: make synth"
flush stdout
if {[catch {exec make -s -C $root synth >@stdout 2>@stderr} message]} {
    fail "make synth failed: $message"
}
set netlist [file join $root build synth lazuli_gate_logic.v]
foreach file [list $netlist [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}

# Self-checking bench on the RTL
puts "logic: compiling the RTL bench"
flush stdout
run_echoed [list iverilog -g2012 -o [file join $work logic_bench] \
    [file join $here logic_bench.sv] [file join $root rtl lazuli_gate_logic.sv] $ring]
set bench_lines [run_echoed [list vvp -n [file join $work logic_bench]]]
set total [read_count $bench_lines {^logic bench: (\d+) failures in \d+ cases$} "failure count"]

# Read the listed misses
set listed {}
set handle [open [file join $here known_misses]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![string is integer -strict [lindex $line 0]]} {
        fail "known_misses: no case number in '$line'"
    }
    lappend listed [lindex $line 0]
}
close $handle

# Split the failures into listed misses and the rest
set failures 0
set misses 0
set seen 0
foreach line $bench_lines {
    if {![regexp {^case (\d+): .*, (\d+) failures$} $line -> number count]} continue
    incr seen $count
    if {$number in $listed} {
        if {$count > 0} {
            incr misses
            puts "logic: case $number fails, listed in tests/logic/known_misses"
        }
    } else {
        incr failures $count
    }
}
if {$seen != $total} {
    fail "the case lines add up to $seen failures, the summary gives $total"
}

# Reset test on the gate netlist
# The cell models' edge-sensitive ifnone paths draw one warning each, so they are left out.
puts "logic: compiling the reset test"
flush stdout
run_echoed [list iverilog -g2012 -o [file join $work reset_test] [file join $here reset_test.sv] \
    $ring $netlist [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]] \
    {*sorry: ifnone with an edge-sensitive path is not supported.}
set reset_lines [run_echoed [list vvp -n [file join $work reset_test]]]
set unknown [read_count $reset_lines {^reset test: (\d+) unknown output bits$} "unknown-bit count"]

puts "failures = $failures"
puts "listed_misses = $misses"
puts "x_outputs = $unknown"
