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

# Fit the model's integrator and DAC at this corner
# The model's DC transfer follows its charge balance, so only the integrator and DAC
# are fitted here, alone and loaded; the carrier, comparator and ring keep the model's
# typical values.
source [file join [file dirname [info script]] lib model.tcl]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "modulator_codes: $name is not set"
        exit 1
    }
}
set folder [file join $env(SIGNOFF_DIR) model_dc]
file mkdir $folder

# Take the corner's header from the run's own deck when signoff wrote none for this bench
# The deck holds the models, options, temperature and parameters above its cells.
set header $env(SIGNOFF_HEADER)
if {![file exists $header]} {
    if {[catch {
        set lines [split [phase::slurp [file join $env(SIGNOFF_DIR) run.sp]] \n]
        set end [lsearch -regexp $lines {^\.include\s+cells\.spice}]
        if {$end < 1} {
            error "run.sp holds no header above its cells"
        }
        set header [file join $folder header.spice]
        set handle [open $header w]
        puts $handle [join [lrange $lines 0 [expr {$end - 1}]] \n]
        close $handle
    } message]} {
        puts stderr "modulator_codes: $message"
        exit 1
    }
}
if {[catch {
    set parameters [model::fit_lag [model::simulate lag $folder $header $env(SIGNOFF_NETLIST)]]
    set loaded [model::simulate loaded $folder $header $env(SIGNOFF_NETLIST)]
    dict set parameters INPUT_SLOPE [model::fit_loaded $loaded [dict get $parameters UNIT_STEP_V]]
    set step [dict get $parameters state_step_v]

    # Run the model at each level, 16 settling and 64 measured clocks
    dict set parameters TONE_DBFS -300
    dict set parameters SETTLE 15
    dict set parameters RECORD 65
    set model_means {}
    foreach {name fraction} {m50 -0.5 0 0.0 p50 0.5} {
        puts "modulator_codes: running the model at $fraction of full scale"
        dict set parameters DC_FRACTION $fraction
        set record [file join $folder codes_$name.txt]
        model::run_loop $folder $parameters $record
        dict set model_means $name [model::corrected_mean [model::read_record $record] 64]
    }

    # Correct the transistor means by their integrator state
    set corrected {}
    dict for {name result} [dict get $summary levels] {
        dict set corrected $name [codes::corrected_mean [dict get $result mean] \
            [dict get $result count] [dict get $result state_change] $step]
    }
    set agree [codes::agreement $corrected $model_means]
} message]} {
    puts stderr "modulator_codes: $message"
    exit 1
}

# Print both transfers and their worst difference
puts [format "state_step_mv = %.3f" [expr {1e3 * $step}]]
dict for {name mean} $corrected {
    puts [format "corrected_%s = %.5f" $name $mean]
    puts [format "model_%s = %.5f" $name [dict get $model_means $name]]
}
puts [format "agree_pct = %.4f" $agree]
