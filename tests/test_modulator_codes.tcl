# Modulator code means

source [file join $root scripts lib codes.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lazuli_codes_[pid]]
file mkdir $scratch

# Write a synthetic bench record: one code per period, bits change 0.1 T after each edge
proc write_record {path codes period {ramp 0.0} {high 1.2} {pulsed 0}} {
    set handle [open $path w]
    set step [expr {$period / 20.0}]
    set cycles [llength $codes]
    for {set i 0} {$i <= 20 * $cycles} {incr i} {
        set time [expr {$i * $step}]
        set cycle [expr {int(($time - 0.1 * $period) / $period)}]
        if {$time < 0.1 * $period} {
            set cycle 0
        }
        if {$cycle >= $cycles} {
            set cycle [expr {$cycles - 1}]
        }
        set code [lindex $codes $cycle]
        set phase [expr {fmod($time, $period) / $period}]
        if {$pulsed && ($phase < 0.3 || $phase > 0.7)} {
            set code 0
        }
        set line {}
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend line $time [expr {$bit < $code ? $high : 0.0}]
        }
        lappend line $time [expr {$ramp * $time / $period}]
        puts $handle [join $line " "]
    }
    close $handle
}

proc write_levels {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc repeat_codes {pattern count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lindex $pattern [expr {$i % [llength $pattern]}]]
    }
    return $result
}

set period 10e-9
set record [file join $scratch record.txt]

# Known answer: 2 and 3 alternating is 2.5, exact at -50 %
write_record $record [repeat_codes {2 3} 64] $period
set rows [codes::read_table $record 8]
expect_near "mean of 2/3 alternation" {dict get [codes::level $rows -0.1 0 640e-9 $period 0.6 7] mean} 2.5 1e-9
expect_near "no error at -50 %" {dict get [codes::level $rows -0.1 0 640e-9 $period 0.6 7] error_pct} 0.0 1e-9

# One extra code in 16 cycles: 1/16 code is 1.5625 % of full scale
write_record $record [repeat_codes {3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 3} 64] $period
set rows [codes::read_table $record 8]
expect_near "mean with one extra code in 16" {dict get [codes::level $rows -0.1 0 640e-9 $period 0.6 7] mean} 2.5625 1e-9
expect_near "error of 1/16 code" {dict get [codes::level $rows -0.1 0 640e-9 $period 0.6 7] error_pct} 1.5625 1e-9

# Sign of the input: 4.5 is exact at +50 % and 2 codes off at -50 %
write_record $record [repeat_codes {4 5} 64] $period
set rows [codes::read_table $record 8]
expect_near "no error at +50 %" {dict get [codes::level $rows 0.1 0 640e-9 $period 0.6 7] error_pct} 0.0 1e-9
expect_near "swapped sign is 50 %" {dict get [codes::level $rows -0.1 0 640e-9 $period 0.6 7] error_pct} 50.0 1e-9

# Sampling phase: bits valid only from 0.3 T to 0.7 T are seen mid-period, not at an edge
write_record $record [repeat_codes {3 4} 64] $period 0.0 1.2 1
set rows [codes::read_table $record 8]
expect_near "sampled mid-period" {dict get [codes::level $rows 0 0 640e-9 $period 0.6 7] mean} 3.5 1e-9

# Threshold: a half-height bit does not count
write_record $record [repeat_codes {4} 64] $period 0.0 0.5
set rows [codes::read_table $record 8]
expect_near "bits below threshold" {dict get [codes::level $rows 0 0 640e-9 $period 0.6 7] mean} 0.0 1e-9

# Integrator state change: 2 mV per period over 64 periods
write_record $record [repeat_codes {3 4} 64] $period 2e-3
set rows [codes::read_table $record 8]
expect_near "state change" {dict get [codes::level $rows 0 0 640e-9 $period 0.6 7] state_change} 0.128 1e-9

# Worst level in both orders
write_record $record [concat [repeat_codes {2 3} 32] [repeat_codes {3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 3} 32]] $period
set rows [codes::read_table $record 8]
set definition [dict create period $period threshold 0.6 levels {{-0.1 0 320e-9} {0 320e-9 640e-9}}]
expect_near "worst, larger second" {dict get [codes::summary $rows $definition 7] worst} 1.5625 1e-9
set definition [dict create period $period threshold 0.6 levels {{0 320e-9 640e-9} {-0.1 0 320e-9}}]
expect_near "worst, larger first" {dict get [codes::summary $rows $definition 7] worst} 1.5625 1e-9
expect_equal "level names" {list [codes::level_name -0.1] [codes::level_name 0] [codes::level_name 0.1]} {m50 0 p50}

# Bad input fails
write_record $record [repeat_codes {2 3} 64] $period
set rows [codes::read_table $record 8]
expect_error "truncated record" {codes::level $rows -0.1 0 800e-9 $period 0.6 7} "*outside the record*"
expect_error "partial period window" {codes::level $rows -0.1 0 645e-9 $period 0.6 7} "*whole number*"
expect_error "missing record" {codes::read_table [file join $scratch absent.txt] 8} "*missing*"
expect_error "garbled record" {codes::read_table [file join $root tests cases codes_garbled.txt] 8} "*not a number*"
expect_error "short line" {codes::read_table [file join $root tests cases codes_short_line.txt] 8} "*expected 16 fields*"
expect_error "empty record" {codes::read_table [file join $root tests cases empty.txt] 8} "*no data*"
expect_error "levels without a level" {codes::read_levels [file join $root tests cases levels_no_level.txt]} "*no level*"
expect_error "levels with a bad value" {codes::read_levels [file join $root tests cases levels_garbled.txt]} "*not a number*"
expect_error "missing levels" {codes::read_levels [file join $scratch absent.txt]} "*missing*"

# State correction and agreement
# A window of 2.53125 whose integrator ends 77 mV higher, at -38.5 mV a unit, owes one code.
expect_near "corrected mean" {codes::corrected_mean 2.53125 64 0.077 -0.0385} [expr {2.53125 - 1.0/64}] 1e-9
expect_near "corrected mean, state falls" {codes::corrected_mean 4.46875 64 -0.154 -0.0385} [expr {4.46875 + 2.0/64}] 1e-9
expect_near "corrected mean, steady state" {codes::corrected_mean 3.5 64 0.0 -0.0385} 3.5 1e-9
expect_error "corrected mean, positive step" {codes::corrected_mean 3.5 64 0.01 0.0385} "*must be negative*"
expect_error "corrected mean, empty window" {codes::corrected_mean 3.5 0 0.01 -0.0385} "*no clocks*"
expect_near "agreement, worst last" {codes::agreement {m50 2.50 0 3.50 p50 4.50} {m50 2.51 0 3.50 p50 4.48}} 0.5 1e-9
expect_near "agreement, worst first" {codes::agreement {m50 2.48 0 3.50 p50 4.50} {m50 2.50 0 3.50 p50 4.49}} 0.5 1e-9
expect_error "agreement, missing level" {codes::agreement {m50 2.5 p50 4.5} {m50 2.5}} "*no level p50*"
expect_error "agreement, nothing" {codes::agreement {} {}} "*no levels*"

# Run time from the wall-clock stamps
set start_file [file join $scratch start.txt]
set stop_file [file join $scratch stop.txt]
write_levels $start_file {1766225000.250000000}
write_levels $stop_file {1766225090.250000000}
expect_near "run of 90 s" {codes::run_minutes $start_file $stop_file} 1.5 1e-9
expect_error "stamps in the wrong order" {codes::run_minutes $stop_file $start_file} "*stops before*"
expect_error "missing stamp" {codes::run_minutes $start_file [file join $scratch absent.txt]} "*missing*"
write_levels $stop_file {Sun Dec 20}
expect_error "garbled stamp" {codes::run_minutes $start_file $stop_file} "*not a time stamp*"

file delete -force $scratch
