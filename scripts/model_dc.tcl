# Model DC transfer at -50, 0 and +50 % of full scale

source [file join [file dirname [info script]] lib model.tcl]

# Find the parameters: an argument, or the model bench's file in SIGNOFF_DIR
if {$argc >= 1} {
    set parameters_path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set parameters_path [file join $env(SIGNOFF_DIR) model_parameters.txt]
} else {
    puts stderr "usage: tclsh scripts/model_dc.tcl PARAMETERS \[FOLDER\]"
    exit 1
}
set folder [expr {$argc >= 2 ? [lindex $argv 1] : [file dirname $parameters_path]}]

# Settle 16 clocks after ready, then measure 64; the record starts one clock early
# so that its first state is the one before the window.
if {[catch {
    set parameters [model::read_parameters $parameters_path]
    dict set parameters TONE_DBFS -300
    dict set parameters SETTLE 15
    dict set parameters RECORD 65
    foreach {name fraction} {m50 -0.5 0 0.0 p50 0.5} {
        puts "model_dc: running $fraction of full scale"
        dict set parameters DC_FRACTION $fraction
        set codes [file join $folder dc_codes_$name.txt]
        model::run_loop $folder $parameters $codes
        set mean [model::corrected_mean [model::read_record $codes] 64]
        lappend results $name $mean
    }
} message]} {
    puts stderr "model_dc: $message"
    exit 1
}

foreach {name mean} $results {
    puts [format "model_mean_%s = %.5f" $name $mean]
}
