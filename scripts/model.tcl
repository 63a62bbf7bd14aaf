# Model bench: block fits at the corner, then the loop's SNDR

source [file join [file dirname [info script]] lib model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set record 32768

if {[catch {
    # Fit the blocks at this corner
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set lag [model::simulate lag $folder $header $netlist]
    set loaded [model::simulate loaded $folder $header $netlist]
    set carrier [model::simulate carrier $folder $header $netlist]
    set ring [model::simulate ring $folder $header $netlist]
    set noise [model::simulate noise $folder $header $netlist]

    set parameters [dict merge \
        [model::fit_lag $lag] \
        [model::fit_carrier $carrier] \
        [model::fit_ring $ring [file join $folder ring] $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]]
    dict set parameters INPUT_SLOPE [model::fit_loaded $loaded [dict get $parameters UNIT_STEP_V]]
    set vn_uv [lindex [model::require $noise vn_uv noise] 0]

    # Shape the input noise from the .noise spectrum, seed 1
    set sequence [file join $folder noise_sequence.txt]
    set output [exec python3 [file join $model::root scripts noise_sequence.py] \
        [file join $folder noise noise_density.txt] $sequence --samples 40000 --seed 1 --total-uv $vn_uv 2>@1]
    set shaped [model::figures $output]

    model::write_parameters [file join $folder model_parameters.txt] $parameters

    # Run the loop and take its spectrum
    puts "model: running the loop for $record codes"
    set start [clock milliseconds]
    set codes [file join $folder codes.txt]
    set run [model::run_loop $folder $parameters $codes $sequence]
    set loop_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lassign [model::sndr $codes $record] sndr tone
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Print the fitted parameters, then the figures
dict for {name value} $parameters {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
puts [format "noise_vn_uv = %.3f" $vn_uv]
dict for {name value} $shaped {
    puts [format "%s = %.3f" $name $value]
}
puts "model_trim = [dict get $run trim]"
puts [format "loop_seconds = %.1f" $loop_seconds]
foreach step {lag loaded carrier ring noise} {
    puts [format "%s_seconds = %.1f" $step [dict get [set $step] run_seconds]]
}
puts [format "tone_dbfs = %.2f" $tone]
puts [format "sndr_db = %.2f" $sndr]
