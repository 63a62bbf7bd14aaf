# Ring phase linearity

source [file join $root scripts lib phase.tcl]

namespace eval ring_test {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lazuli_ring_[pid]]
    variable cases [file join $::root tests cases]
}
file mkdir $ring_test::scratch

# Stage voltages of a synthetic ring at a phase in codes
proc ring_test::row {time phase {order {0 1 2 3 4 5 6}} {stuck 0}} {
    set pi [expr {acos(-1.0)}]
    set nodes {}
    set outputs {}
    foreach k $order {
        set value [expr {0.6 + 0.6 * tanh(4.0 * cos(2.0 * $pi * $phase / 14.0 - 8.0 * $pi * $k / 7.0))}]
        lappend nodes $time $value
        lappend outputs $time [expr {($value > 0.6 && !$stuck) ? 1.2 : 0.0}]
    }
    return [join [concat $nodes $outputs] " "]
}

# Write a synthetic record: free running, then one burst of gated clocks per duty.
# The ring advances linearly within each pulse by the codes that advance gives for the duty.
proc ring_test::write_case {name frequency advance args} {
    variable scratch
    set options [dict merge {duties {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} clocks 6 warmup 1
        order {0 1 2 3 4 5 6} stuck 0 reverse 0 cut 0} $args]
    dict with options {}
    set period 10e-9
    set free 60e-9
    set rate [expr {14.0 * $frequency}]

    set lines {}
    set phase 0.0
    for {set i 0} {$i < 1200} {incr i} {
        set time [expr {$i * $free / 1200}]
        lappend lines [row $time [expr {$rate * $time}] $order $stuck]
    }
    set phase [expr {$rate * $free}]

    set windows [list "supply 1.2" "free 1e-9 [expr {$free - 1e-9}]"]
    set start $free
    foreach duty $duties {
        set width [expr {$duty * $period}]
        set gain [apply $advance $duty]
        for {set clock 0} {$clock < $clocks} {incr clock} {
            set origin [expr {$start + $clock * $period}]
            set rise [expr {$origin + 0.5 * ($period - $width)}]
            lappend lines [row $origin $phase $order $stuck]
            for {set j 0} {$j <= 20} {incr j} {
                set time [expr {$rise + $j * $width / 20}]
                lappend lines [row $time [expr {$phase + $gain * $j / 20.0}] $order $stuck]
            }
            set phase [expr {$phase + $gain}]
        }
        set first [expr {$start + $warmup * $period + 0.5 * $period}]
        set last [expr {$start + ($clocks - 1) * $period + 0.5 * $period}]
        lappend windows "duty $duty $first $last [expr {$clocks - 1 - $warmup}]"
        set start [expr {$start + $clocks * $period}]
    }
    if {$reverse} {
        set windows [concat [lrange $windows 0 1] [lreverse [lrange $windows 2 end]]]
    }
    if {$cut} {
        set lines [lrange $lines 0 end-$cut]
    }

    foreach {suffix content} [list wave.txt $lines windows.txt $windows] {
        set handle [open [file join $scratch ${name}_$suffix] w]
        puts $handle [join $content \n]
        close $handle
    }
    return [list [file join $scratch ${name}_wave.txt] [file join $scratch ${name}_windows.txt]]
}

proc ring_test::analyse {name frequency advance args} {
    return [phase::analyse {*}[write_case $name $frequency $advance {*}$args]]
}

# Known answer: a linear ring at 45 MHz gains 6.3 codes per clock at full duty
set linear {{duty} {expr {6.3 * $duty}}}
set result [ring_test::analyse linear 45e6 $linear]
expect_near "linear ring INL" {dict get $result inl_pct} 0.0 0.002
expect_near "linear ring gain" {dict get $result gain_codes} 6.3 0.003
expect_near "linear ring offset" {dict get $result offset_codes} 0.0 0.002
expect_near "linear ring at 50 % duty" {dict get [dict get $result phase] 0.5} 3.15 0.002
expect_near "free-running frequency" {dict get $result free_mhz} 45.0 0.05

# A ring at half the rate gains half the codes
set half {{duty} {expr {3.15 * $duty}}}
expect_near "half-rate ring gain" {dict get [ring_test::analyse half 22.5e6 $half] gain_codes} 3.15 0.003

# A bow of 0.2 D (1 - D) codes leaves 0.2 x 7/75 codes at the ends, 0.467 % of four codes
set bow {{duty} {expr {6.3 * $duty + 0.2 * $duty * (1.0 - $duty)}}}
set result [ring_test::analyse bow 45e6 $bow]
expect_near "bowed ring INL" {dict get $result inl_pct} 0.4667 0.002
expect_near "bowed ring gain" {dict get $result gain_codes} 6.3 0.003
expect_near "bowed ring offset" {dict get $result offset_codes} 0.0367 0.002

# The worst residual is found whichever end holds it, and whatever its sign
set early {{duty} {expr {6.3 * $duty + ($duty == 0.2 ? 0.02 : 0.0) + ($duty == 0.8 ? -0.01 : 0.0)}}}
set late {{duty} {expr {6.3 * $duty + ($duty == 0.2 ? -0.01 : 0.0) + ($duty == 0.8 ? 0.02 : 0.0)}}}
set negative {{duty} {expr {6.3 * $duty + ($duty == 0.2 ? -0.02 : 0.0) + ($duty == 0.8 ? 0.01 : 0.0)}}}
expect_near "large step at low duty" {dict get [ring_test::analyse early 45e6 $early] inl_pct} 0.3597 0.002
expect_near "large step at high duty" {dict get [ring_test::analyse late 45e6 $late] inl_pct} 0.3597 0.002
expect_near "negative step" {dict get [ring_test::analyse negative 45e6 $negative] inl_pct} 0.3597 0.002

# The order of the duty records does not matter
expect_near "records in reverse order" {dict get [ring_test::analyse reverse 45e6 $bow reverse 1] inl_pct} 0.4667 0.002

# A ring whose stages are listed backwards, or whose phase outputs are stuck, fails
expect_error "stages in reverse order" {ring_test::analyse backwards 45e6 $linear order {6 5 4 3 2 1 0}} "*backwards*"
expect_error "stuck phase outputs" {ring_test::analyse stuck 45e6 $linear stuck 1} "*edges*"

# Missing, truncated and garbled inputs fail
expect_error "missing wave" {phase::analyse [file join $ring_test::scratch absent_wave.txt] [lindex [ring_test::write_case present 45e6 $linear] 1]} "*missing*"
expect_error "missing windows" {phase::analyse [lindex [ring_test::write_case present 45e6 $linear] 0] [file join $ring_test::scratch absent_windows.txt]} "*missing*"
expect_error "truncated wave" {ring_test::analyse truncated 45e6 $linear cut 40} "*outside the record*"
expect_error "garbled wave" {phase::read_wave [file join $ring_test::cases ring_wave_garbled.txt] 14} "*not a number*"
expect_error "short wave line" {phase::read_wave [file join $ring_test::cases ring_wave_short_line.txt] 14} "*expected 28 fields*"
expect_error "empty wave" {phase::read_wave [file join $ring_test::cases ring_empty.txt] 14} "*no data*"
expect_error "garbled windows" {phase::read_windows [file join $ring_test::cases ring_windows_garbled.txt]} "*not a number*"
expect_error "windows without free run" {phase::read_windows [file join $ring_test::cases ring_windows_no_free.txt]} "*no free line*"
expect_error "too few duties" {phase::read_windows [file join $ring_test::cases ring_windows_two_duties.txt]} "*fewer than three*"

file delete -force $ring_test::scratch
