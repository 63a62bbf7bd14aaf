# Model sweeps at one corner, recorded in doc/model_sweeps.rst

source [file join [file dirname [info script]] lib model.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh scripts/model_sweep.tcl levels|window|duty FOLDER CORNER"
    exit 1
}
lassign $argv sweep folder corner

# Points of each sweep: parameter, values, column heading and the section's title
set sweeps {
    levels {TONE_DBFS {-60 -50 -40 -30 -20 -10 -6 -3 -2 -1 0} "Input (dBFS)" "Input level"}
    window {WINDOW_OFFSET_NS {-0.2 -0.1 0 0.1 0.2} "Window offset (ns)" "Window offset"}
    duty {CLK2X_DUTY {0.48 0.49 0.50 0.51 0.52} "clk2x duty" "Clock duty"}
}
if {![dict exists $sweeps $sweep]} {
    puts stderr "model_sweep: unknown sweep $sweep"
    exit 1
}
lassign [dict get $sweeps $sweep] name values heading title

# Run every point; a failed point is recorded as such
if {[catch {model::read_parameters [file join $folder model_parameters.txt]} parameters]} {
    puts stderr "model_sweep: $parameters"
    exit 1
}
set noise [file join $folder noise_sequence.txt]
set rows {}
set failures 0
foreach value $values {
    puts "model_sweep: $name = $value"
    dict set parameters $name $value
    set codes [file join $folder sweep_codes.txt]
    if {[catch {
        model::run_loop $folder $parameters $codes $noise
        lassign [model::sndr $codes 32768] sndr tone
    } message]} {
        lappend rows [list $value "failed: [lindex [split $message \n] 0]" ""]
        incr failures
    } else {
        lappend rows [list $value [format %.2f $sndr] [format %.2f $tone]]
    }
    puts "model_sweep: [lindex $rows end]"
}

# Write the section as a table
set widths [list [string length $heading] 10 12]
foreach row $rows {
    for {set i 0} {$i < 3} {incr i} {
        lset widths $i [expr {max([lindex $widths $i], [string length [lindex $row $i]])}]
    }
}
proc rule {widths} {
    set parts {}
    foreach width $widths {
        lappend parts [string repeat = $width]
    }
    return [join $parts "  "]
}
proc line {widths cells} {
    set parts {}
    foreach width $widths cell $cells {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts "  "]]
}
set section [list $title [string repeat - [string length $title]] ""]
lappend section "Made by \`\`make model-$sweep\`\` at $corner, with the parameters that the \`\`model\`\`"
lappend section "bench fitted at that corner and its noise sequence (seed 1)."
if {$sweep eq "window"} {
    set fitted [expr {[dict get $parameters DAC_DELAY_NS] + [dict get $parameters LAG_NS] - [dict get $parameters APEX_NS]}]
    lappend section [format "The fitted window's charge already sits %.3f ns after the carrier minimum, and" $fitted]
    lappend section "the offset in the table is added to it."
}
lappend section ""
lappend section [rule $widths] [line $widths [list $heading "SNDR (dB)" "Tone (dBFS)"]] [rule $widths]
foreach row $rows {
    lappend section [line $widths $row]
}
lappend section [rule $widths] ""

# Replace the section, or add it
set document [file join $model::root doc model_sweeps.rst]
set lines [split [string trimright [phase::slurp $document] \n] \n]
set start [lsearch -exact $lines $title]
if {$start < 0} {
    set lines [concat $lines [list ""] $section]
} else {
    set stop [expr {$start + 2}]
    while {$stop + 1 < [llength $lines]
            && !([regexp {^-+$} [lindex $lines [expr {$stop + 1}]]] && [lindex $lines $stop] ne "")} {
        incr stop
    }
    if {$stop + 1 >= [llength $lines]} {
        set stop [llength $lines]
    }
    set lines [concat [lrange $lines 0 [expr {$start - 1}]] $section [lrange $lines $stop end]]
}
set handle [open $document w]
puts $handle [string trimright [join $lines \n] \n]
close $handle
puts "model_sweep: wrote $title into $document"
exit [expr {$failures > 0}]
