# State-corrected mean of a model record

source [file join $root scripts lib model.tcl]

# Build a record with a known transfer: the state follows the loop's charge balance
# and ends two codes above where it started, so the plain mean is 2/64 low.
proc synthetic_record {transfer} {
    set state 0.75
    set rows [list [list 4 $state]]
    set pattern {4 5 4 4 5 4 5 4}
    for {set n 0} {$n < 64} {incr n} {
        set code [lindex $pattern [expr {$n % 8}]]
        if {$n >= 62} {
            set code 3
        }
        set state [expr {$state + ($transfer - 3.5) - ($code - 3.5)}]
        lappend rows [list $code $state]
    }
    return $rows
}

set record [synthetic_record 4.3]
set plain 0.0
foreach row [lrange $record 1 end] {
    set plain [expr {$plain + [lindex $row 0] / 64.0}]
}
expect_near model_dc_corrected {model::corrected_mean $record 64} 4.3 1e-9
expect_near model_dc_state_change {expr {[lindex $record end 1] - [lindex $record 0 1]}} [expr {64 * (4.3 - $plain)}] 1e-9
expect_near model_dc_plain_differs {expr {abs($plain - 4.3) > 0.01}} 1 0
expect_near model_dc_low_transfer {model::corrected_mean [synthetic_record 2.55] 64} 2.55 1e-9

# Bad records must fail
expect_error model_dc_short {model::corrected_mean [lrange $record 0 end-1] 64} "*rows, expected*"
expect_error model_dc_garbled {model::read_record [file join $root tests cases model_record_garbled.txt]} "*bad code or state*"
expect_error model_dc_code_range {model::read_record [file join $root tests cases model_record_code8.txt]} "*bad code or state*"
expect_error model_dc_missing {model::read_record [file join $root tests cases model_record_absent.txt]} "*missing file*"
