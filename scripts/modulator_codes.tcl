# Modulator bench code means

source [file join [file dirname [info script]] lib codes.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}

# Read the bench records
if {[catch {
    set definition [codes::read_levels [file join $env(SIGNOFF_DIR) levels.txt]]
    set rows [codes::read_table [file join $env(SIGNOFF_DIR) codes.txt] 8]
    set summary [codes::summary $rows $definition 7]
} message]} {
    puts stderr "modulator_codes: $message"
    exit 1
}

# Print each level and the worst error
dict for {name result} [dict get $summary levels] {
    puts [format "mean_%s = %.5f" $name [dict get $result mean]]
    puts [format "error_%s_pct = %.4f" $name [dict get $result error_pct]]
    puts [format "state_change_%s_mv = %.3f" $name [expr {1e3 * [dict get $result state_change]}]]
}
puts [format "error_pct = %.4f" [dict get $summary worst]]

# Print the run's own wall time
if {[catch {
    set minutes [codes::run_minutes [file join $env(SIGNOFF_DIR) run_start.txt] [file join $env(SIGNOFF_DIR) run_stop.txt]]
} message]} {
    puts stderr "modulator_codes: $message"
    exit 1
}
puts [format "run_minutes = %.2f" $minutes]
