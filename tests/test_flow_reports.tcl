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
