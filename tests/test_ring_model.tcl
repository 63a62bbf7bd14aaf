# Real-number ring model

set ring_build [file join $root build tests]
file mkdir $ring_build

# Build and run the bench once, then read its figures
proc ring_model_figures {} {
    global root ring_build
    set binary [file join $ring_build ring_model_bench]
    exec iverilog -g2012 -o $binary [file join $root tests ring_model_bench.sv] \
        [file join $root model lazuli_gate_ring_model.sv] 2>@1
    set figures [dict create]
    foreach line [split [exec vvp -n $binary 2>@1] \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

if {[catch {ring_model_figures} ring_figures]} {
    record ring_model_runs 0 $ring_figures
    set ring_figures [dict create]
}
proc ring_figure {name} {
    global ring_figures
    if {![dict exists $ring_figures $name]} {
        error "the ring bench printed no $name"
    }
    return [dict get $ring_figures $name]
}

# 30 MHz at trim 0 is 420 transitions a microsecond; trim 20 doubles the units
expect_near ring_model_free_trim0 {ring_figure free_trim0} 420 1
expect_near ring_model_free_trim20 {ring_figure free_trim20} [expr {420 * 2.0 ** 0.852}] 1

# 100 gated pulses of 5 ns at trim 20, each losing its 0.1 ns start
expect_near ring_model_gated {ring_figure gated_5ns} [expr {100 * 0.42 * 2.0 ** 0.852 * 4.9}] 1
expect_equal ring_model_narrow_pulses {ring_figure gated_50ps} 0
expect_equal ring_model_frozen {ring_figure stopped} 0
expect_equal ring_model_stage_order {ring_figure order_errors} 0
