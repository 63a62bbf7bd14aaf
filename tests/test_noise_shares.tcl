# Noise shares

source [file join $root scripts lib noise.tcl]

set groups [dict create \
    r_in        {{\.xrinp\.|\.xrinn\.} all} \
    dac_thermal {{\.xdac\.} thermal} \
    dac_flicker {{\.xdac\.} flicker} \
    ota         {{\.xota\.} all}]
set cases [file join $root tests cases]

# Known answer: 3-4-12 output contributions of a 13 uV total, input total 26 uV
set values [noise::read_totals [file join $cases noise_known.txt]]
set shares [noise::shares $values $groups]
expect_near "input resistor share" {dict get $shares r_in} 6e-6 1e-9
expect_near "DAC thermal share" {dict get $shares dac_thermal} 8e-6 1e-9
expect_near "DAC flicker share" {dict get $shares dac_flicker} 24e-6 1e-9
expect_near "other share" {dict get $shares other} 0.0 1e-12
expect_near "OTA share" {dict get $shares ota} 0.0 1e-12

# The shares add up to the input total
expect_near "shares add up" {
    set power 0.0
    dict for {name value} $shares {
        set power [expr {$power + $value ** 2}]
    }
    expr {sqrt($power)}
} 26e-6 1e-9

# A plain resistor without components counts whole
set values [noise::read_totals [file join $cases noise_plain_resistor.txt]]
expect_near "plain resistor" {dict get [noise::shares $values $groups] other} 10e-6 1e-9

# Contributions that do not add up fail
expect_error "sum check" {noise::shares [noise::read_totals [file join $cases noise_short.txt]] $groups} "*add up*"
expect_error "missing totals" {noise::read_totals [file join $root tests cases absent_noise.txt]} "*missing*"
expect_error "garbled value" {noise::read_totals [file join $cases noise_garbled.txt]} "*not a number*"
expect_error "no input total" {noise::read_totals [file join $cases noise_no_input.txt]} "*no inoise_total*"
