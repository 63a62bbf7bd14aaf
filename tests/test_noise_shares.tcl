# Noise shares

source [file join $root scripts lib noise.tcl]

set groups [dict create \
    r_in        {{\.xrinp\.|\.xrinn\.} all} \
    dac_thermal {{\.xdac\.} thermal} \
    dac_flicker {{\.xdac\.} flicker} \
    ota         {{\.xota\.} all}]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lazuli_noise_[pid]]
file mkdir $scratch

# Write an ASCII rawfile: columns is a list of {name values}
proc write_raw {path columns} {
    set handle [open $path w]
    puts $handle "Title: synthetic"
    puts $handle "Plotname: Noise Spectral Density Curves"
    puts $handle "Flags: real"
    puts $handle "No. Variables: [llength $columns]"
    puts $handle "No. Points: [llength [lindex $columns 0 1]]"
    puts $handle "Variables:"
    set k 0
    foreach column $columns {
        puts $handle "\t$k\t[lindex $column 0]\tvoltage-density"
        incr k
    }
    puts $handle "Values:"
    for {set point 0} {$point < [llength [lindex $columns 0 1]]} {incr point} {
        set first 1
        foreach column $columns {
            if {$first} {
                puts $handle " $point\t[lindex $column 1 $point]"
                set first 0
            } else {
                puts $handle "\t[lindex $column 1 $point]"
            }
        }
        puts $handle ""
    }
    close $handle
}

set raw [file join $scratch spectra.raw]
set frequency {1e3 500.5e3 1e6}

# Known answer: flat spectra, gain 100, 0.6 and 0.8 of the output density
write_raw $raw [list \
    [list frequency $frequency] \
    [list inoise_spectrum {1e-8 1e-8 1e-8}] \
    [list "onoise_n.xloop.xrinp.nr1" {0.6e-6 0.6e-6 0.6e-6}] \
    [list "onoise_n.xloop.xrinp.nr1_body thermal noise" {0.6e-6 0.6e-6 0.6e-6}] \
    [list "onoise_n.xloop.xdac.xa0.xsink.nsg13_lv_nmos" {5e-6 5e-6 5e-6}] \
    [list "onoise_n.xloop.xdac.xa0.xsink.nsg13_lv_nmos_idid" {0.8e-6 0.8e-6 0.8e-6}] \
    [list onoise_spectrum {1e-6 1e-6 1e-6}]]
set shares [noise::shares [noise::read_raw $raw] $groups]
expect_near "flat input resistor share" {dict get $shares r_in} [expr {0.6e-8 * sqrt(999e3)}] 1e-10
expect_near "flat DAC thermal share" {dict get $shares dac_thermal} [expr {0.8e-8 * sqrt(999e3)}] 1e-10
expect_near "flat total" {dict get $shares total} [expr {1e-8 * sqrt(999e3)}] 1e-10
expect_near "device total not counted" {dict get $shares other} 0.0 1e-15

# Gain that changes with frequency: the input share divides by each point's gain
write_raw $raw [list \
    [list frequency {0 1}] \
    [list inoise_spectrum {1e-6 1e-6}] \
    [list "onoise_n.xloop.xdac.xa0.xsink.nsg13_lv_nmos_flicker" {1e-6 2e-6}] \
    [list onoise_spectrum {1e-6 2e-6}]]
set shares [noise::shares [noise::read_raw $raw] $groups]
expect_near "gain per frequency" {dict get $shares dac_flicker} 1e-6 1e-12
expect_near "flicker is not thermal" {dict get $shares dac_thermal} 0.0 1e-15

# A plain resistor without components counts whole
write_raw $raw [list \
    [list frequency {0 1}] \
    [list inoise_spectrum {2e-6 2e-6}] \
    [list "onoise_r.xloop.xcinp.r1" {1e-6 1e-6}] \
    [list onoise_spectrum {1e-6 1e-6}]]
expect_near "plain resistor" {dict get [noise::shares [noise::read_raw $raw] $groups] other} 2e-6 1e-12

# Resistors inside the integrator subcircuit: R_in keeps its group, R_z counts as other
write_raw $raw [list \
    [list frequency {0 1}] \
    [list inoise_spectrum {1e-6 1e-6}] \
    [list "onoise_n.xloop.xint.xrinn.nr1" {0.6e-6 0.6e-6}] \
    [list "onoise_n.xloop.xint.xrzn.nr1" {0.8e-6 0.8e-6}] \
    [list onoise_spectrum {1e-6 1e-6}]]
set shares [noise::shares [noise::read_raw $raw] $groups]
expect_near "input resistor in the integrator" {dict get $shares r_in} 0.6e-6 1e-12
expect_near "lag resistor is other" {dict get $shares other} 0.8e-6 1e-12

# Integration: a density of 2 f over 0 to 3 integrates to 9
expect_near "trapezoids" {noise::integrate {0 1 2 3} {0 2 4 6}} 9.0 1e-12
expect_error "frequency order" {noise::integrate {0 2 1} {1 1 1}} "*does not increase*"

# Contributions that do not add up fail
write_raw $raw [list \
    [list frequency {0 1}] \
    [list inoise_spectrum {2e-6 2e-6}] \
    [list "onoise_n.xloop.xrinp.nr1_body thermal noise" {0.5e-6 0.5e-6}] \
    [list onoise_spectrum {1e-6 1e-6}]]
expect_error "sum check" {noise::shares [noise::read_raw $raw] $groups} "*add up*"

# Missing and damaged spectra fail
write_raw $raw [list [list frequency {0 1}] [list onoise_spectrum {1e-6 1e-6}]]
expect_error "no input spectrum" {noise::shares [noise::read_raw $raw] $groups} "*no inoise_spectrum*"
expect_error "missing spectra" {noise::read_raw [file join $scratch absent.raw]} "*missing*"
expect_error "truncated spectra" {noise::read_raw [file join $cases noise_spectra_truncated.txt]} "*numbers, expected*"
expect_error "garbled spectra" {noise::read_raw [file join $cases noise_spectra_garbled.txt]} "*not a number*"
expect_error "no header" {noise::read_raw [file join $cases empty.txt]} "*no header*"

file delete -force $scratch
