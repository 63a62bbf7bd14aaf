# Noise bench shares

source [file join [file dirname [info script]] lib noise.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}

# Group the devices
set groups [dict create \
    r_in        {{\.xrinp\.|\.xrinn\.} all} \
    dac_thermal {{\.xdac\.} thermal} \
    dac_flicker {{\.xdac\.} flicker} \
    ota         {{\.xota\.} all}]

if {[catch {
    set raw [noise::read_raw [file join $env(SIGNOFF_DIR) noise_spectra.raw]]
    set shares [noise::shares $raw $groups]
} message]} {
    puts stderr "noise_shares: $message"
    exit 1
}

# Print the shares; rsil must make noise
if {[dict get $shares r_in] <= 0} {
    puts stderr "noise_shares: the input resistors make no noise"
    exit 1
}
dict for {name value} $shares {
    if {$name eq "total"} continue
    puts [format "%s_uv = %.3f" $name [expr {$value * 1e6}]]
}
puts [format "shares_total_uv = %.3f" [expr {[dict get $shares total] * 1e6}]]
