# Flow report readers

namespace eval flow_reports {}

# Read a whole file, refusing a missing or empty one
proc flow_reports::read_text {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "empty report $path"
    }
    return $text
}

# Endpoint slacks of an OpenSTA end-format report (report_checks -format end)
# A row's slack must agree with its required and actual delays, so a cut or
# altered row fails here rather than passing as a number.
proc flow_reports::endpoint_slacks {path} {
    set rows {}
    set type ""
    foreach line [split [read_text $path] \n] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^-+$} $line]} continue
        if {[regexp {^(max|min)_delay/(setup|hold) group \S+$} $line -> type]} continue
        if {[regexp {^\s+Required\s+Actual$} $line] || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} continue
        set number {(-?[0-9]+\.[0-9]+)}
        if {![regexp "^(\\S+)(?: \\(\[^)\]*\\))?\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)\$" \
                $line -> endpoint required actual slack verdict]} {
            error "unreadable line in $path: $line"
        }
        if {$type eq ""} {
            error "row before any path group in $path: $line"
        }
        set expected [expr {$type eq "max" ? $required - $actual : $actual - $required}]
        if {abs($expected - $slack) > 0.002} {
            error "slack $slack does not match its delays in $path: $line"
        }
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "verdict $verdict does not match slack $slack in $path"
        }
        lappend rows $endpoint $slack
    }
    if {![llength $rows]} {
        error "no endpoint in $path"
    }
    return $rows
}

# Worst slack over several reports, with or without the named endpoints
proc flow_reports::worst_slack {paths {only {}} {except {}}} {
    set worst ""
    foreach path $paths {
        foreach {endpoint slack} [endpoint_slacks $path] {
            if {[llength $only] && $endpoint ni $only} continue
            if {$endpoint in $except} continue
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    if {$worst eq ""} {
        error "no matching endpoint in [join $paths {, }]"
    }
    return $worst
}

# Violations left by the detailed router, from its last count in the log
proc flow_reports::route_violations {path} {
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.?$} [read_text $path]]
    if {![llength $counts]} {
        error "no violation count in $path"
    }
    if {![regexp {Complete detail routing\.} [read_text $path]]} {
        error "detailed routing did not complete in $path"
    }
    return [lindex $counts end]
}

# Markers in a KLayout report database
proc flow_reports::drc_markers {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "not a whole KLayout report database: $path"
    }
    return [regexp -all {<item>} $text]
}
