#!/usr/bin/env tclsh
# Logic through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib flow_reports.tcl]

# The clkq check's window is the SDC's 2.5 ns less its 2.4 ns output delay
set skew_window_ns 0.1

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow scripts"
}
set flow_home $::env(FLOW_HOME)
set work [expr {[info exists ::env(FLOW_WORK)] ? [file normalize $::env(FLOW_WORK)] : [file join $root build flow]}]
set design lazuli_gate_logic
set results [file join $work results ihp-sg13g2 $design base]
set reports [file join $work reports ihp-sg13g2 $design base]
set logs [file join $work logs ihp-sg13g2 $design base]
set libraries [file join $flow_home platforms ihp-sg13g2 lib]

# Start from an empty folder
file delete -force $work
file mkdir $work
set make_log [file join $work make.log]
set make_args [list DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work LAZULI_ROOT=$root NUM_CORES=1]

# Fill from the flow's merged GDS into the final one, so that a rerun starts unfilled
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set merged_gds [file join $results 6_1_merged.gds]
set final_gds [file join $results 6_final.gds]
set fill_log [file join $logs 6_block_fill.log]

# Run each stage of the flow, with the block fill before the DRC
set start [clock seconds]
foreach stage {synth floorplan place cts route finish block_fill drc} {
    puts "flow: $stage ([expr {[clock seconds] - $start}] s)"
    flush stdout
    switch $stage {
        block_fill {
            set command [list $python [file join $root scripts block_fill.py] $merged_gds $final_gds]
            set log $fill_log
        }
        drc {
            # Hold the final GDS as old, because the flow's merge rule hangs on a phony target
            # and would otherwise write the GDS again without the block fill
            set command [list make -C $flow_home {*}$make_args -o $final_gds drc]
            set log $make_log
        }
        default {
            set command [list make -C $flow_home {*}$make_args $stage]
            set log $make_log
        }
    }
    if {[catch {exec {*}$command >>& $log} message]} {
        fail "stage $stage failed, see $log"
    }
}

# Time the routed logic at each corner on its own
set corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
foreach {corner liberty} $corners {
    puts "flow: timing at $corner ([expr {[clock seconds] - $start}] s)"
    flush stdout
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_REPORTS) $reports
    set ::env(FLOW_ODB) 6_final.odb
    set ::env(FLOW_LIBERTY) [file join $libraries $liberty]
    set ::env(FLOW_SDC) [file join $root constraints lazuli_gate_logic.sdc]
    set timing_log [file join $logs timing_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow report.tcl] >& $timing_log} message]} {
        fail "timing at $corner failed, see $timing_log"
    }
}

# Read the figures from this run's reports
set setup_reports {}
set hold_reports {}
foreach {corner liberty} $corners {
    lappend setup_reports [file join $reports timing_${corner}_setup.rpt]
    lappend hold_reports [file join $reports timing_${corner}_hold.rpt]
}
if {[catch {
    set route [flow_reports::route_violations [file join $logs 5_2_route.log]]
    set drc [flow_reports::drc_markers [file join $reports 6_drc.lyrdb]]
    set setup [flow_reports::worst_slack $setup_reports {} clkq]
    set hold [flow_reports::worst_slack $hold_reports {} clkq]
    set window [flow_reports::worst_slack [concat $setup_reports $hold_reports] clkq]
} message]} {
    fail $message
}

# Print the figures
puts "route_violations = $route"
puts "drc_violations = $drc"
puts "violations = [expr {$route + $drc}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "clkq_skew_ns = [format %.4f [expr {$skew_window_ns - $window}]]"
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $start) / 60.0}]]"
