# Flow report readers

source [file join $root scripts lib flow_reports.tcl]

namespace eval flow_test {
    variable cases [file join $::root tests cases]
}

proc flow_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# Worst setup slack over both corners, either order
set slow [flow_test::case flow_setup_slow.rpt]
set fast [flow_test::case flow_setup_fast.rpt]
expect_near "setup worst, slow first" {flow_reports::worst_slack [list $slow $fast] {} clkq} 0.39 1e-9
expect_near "setup worst, fast first" {flow_reports::worst_slack [list $fast $slow] {} clkq} 0.39 1e-9
expect_near "setup worst with clkq" {flow_reports::worst_slack [list $slow $fast]} 0.04 1e-9
expect_near "clkq window, slow first" {flow_reports::worst_slack [list $slow $fast] clkq} 0.04 1e-9
expect_near "clkq window, fast first" {flow_reports::worst_slack [list $fast $slow] clkq} 0.04 1e-9
expect_equal "endpoints of one report" {llength [flow_reports::endpoint_slacks $slow]} 10

# Hold slack counts actual minus required
set hold [flow_test::case flow_hold_slow.rpt]
expect_near "hold worst without clkq" {flow_reports::worst_slack [list $hold] {} clkq} 0.08 1e-9
expect_near "hold violation kept negative" {flow_reports::worst_slack [list $hold] clkq} -0.0133 1e-9

# Refuse missing, empty and damaged reports
expect_error "missing report" {flow_reports::worst_slack [list $slow [flow_test::case flow_setup_absent.rpt]]} "missing report*"
expect_error "empty report" {flow_reports::endpoint_slacks [flow_test::case empty.txt]} "empty report*"
expect_error "slack against its delays" {flow_reports::endpoint_slacks [flow_test::case flow_setup_garbled.rpt]} "*does not match its delays*"
expect_error "cut row" {flow_reports::endpoint_slacks [flow_test::case flow_setup_cut.rpt]} "unreadable line*"
expect_error "no paths" {flow_reports::endpoint_slacks [flow_test::case flow_setup_no_paths.rpt]} "unreadable line*"
expect_error "no matching endpoint" {flow_reports::worst_slack [list $fast] ready} "no matching endpoint*"

# Take the router's last count, only from a finished route
expect_equal "route violations cleared" {flow_reports::route_violations [flow_test::case flow_route.log]} 0
expect_equal "route violations left" {flow_reports::route_violations [flow_test::case flow_route_left.log]} 3
expect_error "unfinished route" {flow_reports::route_violations [flow_test::case flow_route_unfinished.log]} "detailed routing did not complete*"
expect_error "route log without counts" {flow_reports::route_violations [flow_test::case flow_setup_slow.rpt]} "no violation count*"
expect_error "missing route log" {flow_reports::route_violations [flow_test::case flow_route_absent.log]} "missing report*"

# Count DRC markers in a whole report database
expect_equal "DRC markers" {flow_reports::drc_markers [flow_test::case flow_drc.lyrdb]} 2
expect_equal "clean DRC" {flow_reports::drc_markers [flow_test::case flow_drc_clean.lyrdb]} 0
expect_error "cut DRC report" {flow_reports::drc_markers [flow_test::case flow_drc_cut.lyrdb]} "not a whole KLayout report database*"
expect_error "empty DRC report" {flow_reports::drc_markers [flow_test::case empty.txt]} "empty report*"
