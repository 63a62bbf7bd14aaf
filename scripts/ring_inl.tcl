# Ring phase linearity

source [file join [file dirname [info script]] lib phase.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}

# Measure the phase per clock at each duty
puts "ring_inl: reading records in $env(SIGNOFF_DIR)"
if {[catch {
    set result [phase::analyse \
        [file join $env(SIGNOFF_DIR) ring_wave.txt] \
        [file join $env(SIGNOFF_DIR) ring_windows.txt]]
} message]} {
    puts stderr "ring_inl: $message"
    exit 1
}

# Print the figures
foreach {duty value} [dict get $result phase] {
    puts [format "phase_%02d = %.5f" [expr {round(100 * $duty)}] $value]
}
puts [format "gain_codes = %.5f" [dict get $result gain_codes]]
puts [format "offset_codes = %.5f" [dict get $result offset_codes]]
puts [format "inl_pct = %.4f" [dict get $result inl_pct]]
