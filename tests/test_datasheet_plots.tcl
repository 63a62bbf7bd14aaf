# Datasheet plot inputs

namespace eval plots_test {
    variable script [file join $::root scripts datasheet_plots.py]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lazuli_datasheet_[pid]]
    variable cases [file join $::root tests cases]
}
file delete -force $plots_test::scratch
file mkdir $plots_test::scratch

# Write a file below the scratch folder
proc plots_test::write {path text} {
    variable scratch
    set full [file join $scratch $path]
    file mkdir [file dirname $full]
    set handle [open $full w]
    puts -nonewline $handle $text
    close $handle
    return $full
}

# Run the script on a build folder without drawing, and return one printed figure
proc plots_test::figure {build plot figure args} {
    variable script
    variable scratch
    set output [exec python3 $script [file join $scratch $build] --plots $plot --print-only {*}$args 2>@1]
    if {![regexp -line "^$figure = (.+)$" $output -> value]} {
        error "no $figure in: $output"
    }
    return $value
}

# Values table with the given rows
proc plots_test::values {build rows} {
    set lines [list "row,where,value,unit,netlist"]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    write [file join $build spec values.csv] "[join $lines \n]\n"
}

# Cells of a run, with the ring from its layout or from its schematic
proc plots_test::cells {folder ring} {
    if {$ring eq "extracted"} {
        set text "* ring, extracted by Magic\n.subckt ring vdd vss\n.ends\n"
    } else {
        set text "* ring\n.subckt ring vdd vss\n.ends\n"
    }
    write [file join $folder cells.spice] "* bias\n.subckt bias vdd vss\n.ends\n$text"
}

# Modulator means at one corner, as the modulator bench prints them
proc plots_test::means {build corner low middle high {ring schematic}} {
    write [file join $build spec modulator $corner post.log] \
        "mean_m50 = $low\nerror_m50_pct = 0\nmean_0 = $middle\nmean_p50 = $high\nrun_minutes = 25.0\n"
    cells [file join $build spec modulator $corner] $ring
}

# Ring phases with residuals orthogonal to the line, so the fit is exact
proc plots_test::ring {build residual printed} {
    set lines [list "ring_inl: reading records in $build"]
    set pattern {1 -1 0 0 0 0 0 -1 1}
    for {set k 1} {$k <= 9} {incr k} {
        set value [expr {0.01 + 6.4 * $k / 10.0 + $residual * [lindex $pattern [expr {$k - 1}]]}]
        lappend lines [format "phase_%02d = %.5f" [expr {10 * $k}] $value]
    }
    lappend lines "inl_pct = $printed"
    write [file join $build spec ring tt post.log] "[join $lines \n]\n"
    cells [file join $build spec ring tt] extracted
}

# DC transfer: the worst level is found first, last or in the middle, with either sign
set dc_rows {
    {dc_error_pct tt 0.7812 "% of full scale" schematic}
    {dc_error_pct slow_hot 1.1719 "% of full scale" schematic}
    {dc_error_pct slow_cold 1.1719 "% of full scale" schematic}
    {dc_error_pct fast_cold 0.3906 "% of full scale" schematic}
    {ring_inl_pct tt 0.25 "% of full scale" schematic}
}
plots_test::values dc $dc_rows
plots_test::means dc tt 2.53125 3.5 4.46875
plots_test::means dc slow_hot 2.546875 3.5 4.5
plots_test::means dc slow_cold 2.5 3.5 4.453125
plots_test::means dc fast_cold 2.49 3.515625 4.5
expect_near datasheet_dc_tt {plots_test::figure dc dc dc_error_tt_pct} 0.78125 0.0001
expect_near datasheet_dc_worst_first {plots_test::figure dc dc dc_error_slow_hot_pct} 1.171875 0.0001
expect_near datasheet_dc_worst_last {plots_test::figure dc dc dc_error_slow_cold_pct} 1.171875 0.0001
expect_near datasheet_dc_worst_middle {plots_test::figure dc dc dc_error_fast_cold_pct} 0.390625 0.0001
expect_equal datasheet_dc_source {plots_test::figure dc dc dc_source} schematic

# DC transfer: a drawn ring at every corner is named, and at only some corners fails
foreach corner {tt slow_hot slow_cold fast_cold} {
    plots_test::means dc_drawn $corner 2.53125 3.5 4.46875 extracted
}
plots_test::values dc_drawn [lreplace $dc_rows 0 3 \
    {dc_error_pct tt 0.7812 "% of full scale" schematic} {dc_error_pct slow_hot 0.7812 "% of full scale" schematic} \
    {dc_error_pct slow_cold 0.7812 "% of full scale" schematic} {dc_error_pct fast_cold 0.7812 "% of full scale" schematic}]
expect_equal datasheet_dc_drawn {plots_test::figure dc_drawn dc dc_source} "schematic, ring extracted"
plots_test::means dc_drawn slow_cold 2.53125 3.5 4.46875 schematic
expect_error datasheet_dc_drawn_mixed {plots_test::figure dc_drawn dc dc_source} "*come from schematic, schematic, ring extracted*"

# DC transfer: a table that disagrees with the means, a missing corner and a garbled mean fail
plots_test::values dc_disagree [lreplace $dc_rows 0 0 {dc_error_pct tt 0.3906 "% of full scale" schematic}]
foreach corner {tt slow_hot slow_cold fast_cold} {
    plots_test::means dc_disagree $corner 2.53125 3.5 4.46875
}
expect_error datasheet_dc_disagree {plots_test::figure dc_disagree dc dc_error_tt_pct} "*values.csv holds 0.3906*"
plots_test::values dc_missing $dc_rows
plots_test::means dc_missing tt 2.53125 3.5 4.46875
expect_error datasheet_dc_missing {plots_test::figure dc_missing dc dc_error_tt_pct} "*slow_hot*cannot read*"
plots_test::values dc_garbled $dc_rows
plots_test::means dc_garbled tt 2.53125 3.5O 4.46875
expect_error datasheet_dc_garbled {plots_test::figure dc_garbled dc dc_error_tt_pct} "*not a number: 3.5O*"

# Ring: a residual of 0.01 code is 0.25 % of the four-code full scale
plots_test::values ring $dc_rows
plots_test::ring ring 0.01 0.2500
expect_near datasheet_ring_inl {plots_test::figure ring ring ring_inl_pct} 0.25 0.0005
expect_near datasheet_ring_slope {plots_test::figure ring ring ring_slope_codes} 6.4 0.0001
plots_test::values ring_disagree $dc_rows
plots_test::ring ring_disagree 0.01 0.5000
expect_error datasheet_ring_disagree {plots_test::figure ring_disagree ring ring_inl_pct} "*prints 0.5000*"
plots_test::values ring_missing $dc_rows
expect_error datasheet_ring_missing {plots_test::figure ring_missing ring ring_inl_pct} "*cannot read*post.log*"

# Ring: the run's cells name the drawn ring, and missing or empty cells fail
expect_equal datasheet_ring_drawn {plots_test::figure ring ring ring_source} "schematic, ring extracted"
plots_test::cells [file join $plots_test::scratch ring spec ring tt] schematic
expect_equal datasheet_ring_schematic {plots_test::figure ring ring ring_source} schematic
file delete [file join $plots_test::scratch ring spec ring tt cells.spice]
expect_error datasheet_ring_no_cells {plots_test::figure ring ring ring_source} "*cannot read*cells.spice*"
plots_test::write ring/spec/ring/tt/cells.spice "* ring, extracted by Magic\n"
expect_error datasheet_ring_empty_cells {plots_test::figure ring ring ring_source} "*cells.spice: no subcircuit*"

# Values table: a wrong header and a garbled number fail
plots_test::write bad_header/spec/values.csv "name,value\nring_inl_pct,0.25\n"
plots_test::ring bad_header 0.01 0.2500
expect_error datasheet_values_header {plots_test::figure bad_header ring ring_inl_pct} "*not a values table*"
plots_test::values bad_value [list {ring_inl_pct tt 0.2x "% of full scale" schematic}]
plots_test::ring bad_value 0.01 0.2500
expect_error datasheet_values_garbled {plots_test::figure bad_value ring ring_inl_pct} "*not a number: 0.2x*"

# Spectrum: the lowest SNDR picks the corner, in either order
# The spurs case gives 60 dB, and only the worst corner has a record.
set codes [file join $plots_test::cases spectrum_tone_spurs.txt]
file mkdir [file join $plots_test::scratch spectrum spec model slow_hot]
file copy $codes [file join $plots_test::scratch spectrum spec model slow_hot codes.txt]
plots_test::values spectrum {{sndr_db tt 70.1 dB configured} {sndr_db slow_hot 60.0 dB configured} {sndr_db "tt sample 1" 50.0 dB configured}}
expect_equal datasheet_spectrum_worst_last {plots_test::figure spectrum spectrum spectrum_corner} slow_hot
expect_near datasheet_spectrum_sndr {plots_test::figure spectrum spectrum spectrum_sndr_db} 60.0 0.5
expect_near datasheet_spectrum_tone {plots_test::figure spectrum spectrum spectrum_tone_dbfs} -3.0 0.1
plots_test::values spectrum {{sndr_db slow_hot 60.0 dB configured} {sndr_db tt 70.1 dB configured}}
expect_equal datasheet_spectrum_worst_first {plots_test::figure spectrum spectrum spectrum_corner} slow_hot

# Spectrum: no model row, a record that disagrees, and a short record fail
plots_test::values spectrum {{ring_inl_pct tt 0.25 "% of full scale" schematic}}
expect_error datasheet_spectrum_not_run {plots_test::figure spectrum spectrum spectrum_corner} "*no sndr_db row*"
plots_test::values spectrum {{sndr_db slow_hot 62.0 dB configured}}
expect_error datasheet_spectrum_disagree {plots_test::figure spectrum spectrum spectrum_corner} "*values.csv holds 62.00*"
file copy -force [file join $plots_test::cases spectrum_short.txt] [file join $plots_test::scratch spectrum spec model slow_hot codes.txt]
plots_test::values spectrum {{sndr_db slow_hot 60.0 dB configured}}
expect_error datasheet_spectrum_short {plots_test::figure spectrum spectrum spectrum_corner} "*4096 samples, expected 32768*"

# Input level table: the sweeps document, a failed point, a garbled row and no section
set sweeps [file join $::root tests cases model_sweeps.rst]
expect_equal datasheet_levels_corner {plots_test::figure none levels levels_corner --sweeps $sweeps} tt
expect_equal datasheet_levels_points {plots_test::figure none levels levels_points --sweeps $sweeps} 11
expect_equal datasheet_levels_best {plots_test::figure none levels levels_best_dbfs --sweeps $sweeps} -2
set table "Input level\n-----------\n\nMade by ``make model-levels`` at slow_hot, with the parameters.\n\n"
append table "====  =====  =====\nIn    SNDR   Tone\n====  =====  =====\n-10   60.00  -10.1\n-6    failed: no record\n-3    64.00  -3.1\n0     63.00  -0.1\n====  =====  =====\n"
plots_test::write levels_failed.rst "Model sweeps\n============\n\n$table"
expect_equal datasheet_levels_failed {plots_test::figure none levels levels_failed --sweeps [file join $plots_test::scratch levels_failed.rst]} 1
expect_equal datasheet_levels_other_corner {plots_test::figure none levels levels_corner --sweeps [file join $plots_test::scratch levels_failed.rst]} slow_hot
plots_test::write levels_garbled.rst "Model sweeps\n============\n\n[string map {64.00 6A.00} $table]"
expect_error datasheet_levels_garbled {plots_test::figure none levels levels_points --sweeps [file join $plots_test::scratch levels_garbled.rst]} "*bad row*"
plots_test::write levels_absent.rst "Model sweeps\n============\n"
expect_error datasheet_levels_absent {plots_test::figure none levels levels_points --sweeps [file join $plots_test::scratch levels_absent.rst]} "*no 'Input level' section*"
expect_error datasheet_levels_missing {plots_test::figure none levels levels_points --sweeps [file join $plots_test::scratch absent.rst]} "*cannot read*"

file delete -force $plots_test::scratch
