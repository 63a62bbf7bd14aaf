# Real-number model: block fits and loop runs

source [file join [file dirname [info script]] phase.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable boltzmann 1.380649e-23
    variable duties {10 30 50 70 90}
}

# Figures printed as "name = number" in a log
proc model::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Fetch figures that a step must have printed
proc model::require {figures names step} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$step printed no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# Write one deck around a fragment and run it in its own folder
proc model::simulate {name directory header netlist} {
    variable root
    set folder [file join $directory $name]
    file mkdir $folder
    set body [phase::slurp [file join $root benches model $name.sp]]
    set body [string map [list {$ROOT} $root] $body]
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "Model fit: $name"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle $body
    close $handle

    puts "model: simulating $name"
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    set log [file join $folder run.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp {^\s*Error} $line] || [string match "*Simulation interrupted*" $line]
                || [string match "*timestep too small*" $line]} {
            error "$name run failed: $line (see $log)"
        }
    }
    if {$failed} {
        error "$name run failed: ngspice exited abnormally (see $log)"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set figures [figures $output]
    dict set figures run_seconds $seconds
    puts [format "model: %s took %.1f s" $name $seconds]
    foreach line [split $output \n] {
        if {[regexp {^(Transient timepoints|Rejected timepoints|Transient iterations|Transient analysis time|Transient load time)\s*=\s*(\S+)} $line -> key value]} {
            puts "model:   $name $key = $value"
        }
    }
    return $figures
}

# Integrator, DAC and NRZ
proc model::fit_lag {figures} {
    lassign [require $figures {input_slope unit_step_v nrz_unit_v lag_ns dac_delay_ns charge_step_v input_ohm dac_charge} lag] \
        slope step nrz lag delay charge_step ohm charge
    if {$slope <= 0.0 || $step >= 0.0 || $charge_step >= 0.0} {
        error "lag run: input slope $slope and unit steps $step, $charge_step do not close a negative loop"
    }
    if {$ohm <= 0.0 || $charge >= 0.0} {
        error "lag run: input resistance $ohm ohm and DAC charge $charge C are out of range"
    }

    # Keep the charge step for the transistor runs' state
    # A single pulse loses part of its charge through R_in while the virtual grounds move,
    # so the step taken from the DAC's charge alone (dac_charge / 3) is the one that
    # turns an integrator state into codes.
    return [dict create INPUT_SLOPE $slope UNIT_STEP_V $step NRZ_UNIT_V $nrz \
        LAG_NS $lag DAC_DELAY_NS $delay state_step_v $charge_step input_ohm $ohm]
}

# Input slope that gives the loaded DAC's DC transfer
# A single pulse loses part of its charge through R_in while the virtual grounds move,
# and a steady loop takes it back every clock. The loaded run finds the mean of
# 2 x code - 7 that balances -50 and +50 % of full scale, and the input slope is set so
# that the model settles there with its own unit step.
proc model::fit_loaded {figures step} {
    lassign [require $figures {dc_units_m50 dc_units_p50} loaded] low high
    if {$low >= -1.0 || $low <= -3.0 || $high <= 1.0 || $high >= 3.0} {
        error "loaded run: balancing units $low and $high are not near -2 and +2"
    }
    set from_low [expr {-$step * $low / (-0.1 * 10.0)}]
    set from_high [expr {-$step * $high / (0.1 * 10.0)}]
    return [expr {($from_low + $from_high) / 2.0}]
}

# Carrier and comparator delays at 10 to 90 % duty
proc model::fit_carrier {figures} {
    variable duties
    lassign [require $figures {pp_v mean_offset_mv tmin_ns lost_pulses} carrier] pp mean apex lost
    if {$lost > 0} {
        error "carrier run lost $lost comparator pulses"
    }
    set result [dict create CARRIER_PP_V $pp CARRIER_MEAN_V [expr {$mean / 1000.0 - 0.11}] APEX_NS $apex]
    foreach duty $duties {
        lassign [require $figures [list delay_rise_${duty}_ns delay_fall_${duty}_ns] carrier] rise fall
        dict set result RISE_$duty $rise
        dict set result FALL_$duty $fall
    }
    return $result
}

# Ring rate, gain against duty and jitter
# The jitter is an estimate: kT/C of a stage node, doubled for the two devices that
# conduct, over the node's slew of vdd / 2 in one stage delay. The node capacitance
# is the ring's switching current over 7 f vdd, so it includes the phase buffers.
proc model::fit_ring {figures folder supply temperature} {
    variable duties
    variable boltzmann
    lassign [require $figures {f0_mhz fit_trim fit_mhz run_ua stopped_ua} ring] f0 trim rate running stopped

    set exponent 0.852
    if {$trim >= 4} {
        set exponent [expr {log($rate / $f0) / log((20.0 + $trim) / 20.0)}]
    }

    set result [phase::analyse [file join $folder ring_wave.txt] [file join $folder ring_windows.txt]]
    set gain [dict get $result gain_codes]
    set offset [dict get $result offset_codes]
    set fit [dict create F0_MHZ $f0 TRIM_EXPONENT $exponent \
        GATED_GAIN [expr {$gain / (0.14 * $rate)}] \
        START_LOSS_PS [expr {-1.0e4 * $offset / $gain}]]
    foreach {duty phase} [dict get $result phase] {
        set name RESIDUAL_[expr {round(100 * $duty)}]
        dict set fit $name [expr {$phase - $offset - $gain * $duty}]
    }
    foreach duty $duties {
        if {![dict exists $fit RESIDUAL_$duty]} {
            error "ring run has no phase at $duty % duty"
        }
    }

    set capacitance [expr {1.0e-6 * ($running - $stopped) / (7.0 * 1.0e6 * $rate * $supply)}]
    if {$capacitance <= 0.0} {
        error "ring run: no switching current ($running uA running, $stopped uA stopped)"
    }
    set delay [expr {1.0 / (14.0e6 * $rate)}]
    set kelvin [expr {$temperature + 273.15}]
    dict set fit JITTER_PS [expr {1.0e12 * 2.0 * $delay * sqrt(2.0 * $boltzmann * $kelvin / $capacitance) / $supply}]
    dict set fit ring_inl_pct [dict get $result inl_pct]
    dict set fit node_ff [expr {1.0e15 * $capacitance}]
    return $fit
}

# Write and read a parameter file, one "NAME value" a line
proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle "$name $value"
    }
    close $handle
}

proc model::read_parameters {path} {
    set result [dict create]
    set number 0
    foreach line [split [phase::slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "$path:$number: expected a name and a number"
        }
        dict set result {*}$fields
    }
    return $result
}

# Build the loop with its parameters and run it
# Names in capitals are the model's parameters; the others are only reported.
proc model::run_loop {folder parameters codes {noise ""}} {
    variable root
    set binary [file join $folder lazuli_gate_model]
    set command [list iverilog -g2012 -o $binary -I [file join $root model]]
    dict for {name value} $parameters {
        if {[string is upper [string map {_ "" 0 "" 1 "" 2 "" 3 "" 4 "" 5 "" 6 "" 7 "" 8 "" 9 ""} $name]]} {
            lappend command -Plazuli_gate_model.$name=$value
        }
    }
    lappend command [file join $root model lazuli_gate_model.sv] [file join $root rtl lazuli_gate_logic.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set arguments [list vvp -n $binary +codes=$codes]
    if {$noise ne ""} {
        lappend arguments +noise=$noise
    }
    if {[catch {exec {*}$arguments 2>@1} output]} {
        error "model run failed: $output"
    }
    if {![regexp {model: (\d+) codes written after (\d+) clocks, trim (\d+)} $output -> written clocks trim]} {
        error "model run wrote no record: $output"
    }
    return [dict create clocks $clocks trim $trim]
}

# SNDR of a record
proc model::sndr {codes length} {
    variable root
    if {[catch {exec python3 [file join $root scripts spectrum.py] $codes --length $length 2>@1} output]} {
        error "spectrum failed: $output"
    }
    return [require [figures $output] {sndr_db tone_dbfs} spectrum]
}

# Read a model record: lines of code and integrator state in codes
proc model::read_record {path} {
    set rows {}
    set number 0
    foreach line [split [phase::slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2} {
            error "$path:$number: expected a code and a state"
        }
        lassign $fields code state
        if {![string is integer -strict $code] || $code < 0 || $code > 7
                || ![string is double -strict $state]} {
            error "$path:$number: bad code or state: $line"
        }
        lappend rows [list $code $state]
    }
    return $rows
}

# State-corrected mean code over a window
# The first row is the last settling clock and gives the state before the window;
# the next count rows are the window. The change of state, in codes, is the charge
# that the window's codes still owe, so adding it removes the window's chance.
proc model::corrected_mean {rows count} {
    if {[llength $rows] != $count + 1} {
        error "[llength $rows] rows, expected $count + 1"
    }
    set sum 0.0
    foreach row [lrange $rows 1 end] {
        set sum [expr {$sum + [lindex $row 0] - 3.5}]
    }
    set change [expr {[lindex $rows end 1] - [lindex $rows 0 1]}]
    return [expr {3.5 + ($sum + $change) / $count}]
}
