# Gated ring phase

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval phase {
    variable stages 7
    variable codes_per_cycle 14
    variable full_scale 4.0
}

# Read a whole file, or fail if it is missing
proc phase::slurp {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the bench windows: supply, free-running window and one record per duty
proc phase::read_windows {path} {
    set result [dict create duties {}]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$number: not a number: $value"
            }
        }
        switch -- [lindex $fields 0] {
            supply {
                if {[llength $values] != 1} {
                    error "$path:$number: supply takes one value"
                }
                dict set result supply [lindex $values 0]
            }
            free {
                if {[llength $values] != 2} {
                    error "$path:$number: free takes a start and an end"
                }
                dict set result free $values
            }
            duty {
                if {[llength $values] != 4} {
                    error "$path:$number: duty takes a duty, a start, an end and a clock count"
                }
                lassign $values duty start end clocks
                if {$end <= $start || $clocks < 1} {
                    error "$path:$number: empty record"
                }
                dict lappend result duties $values
            }
            default {
                error "$path:$number: unknown line '[lindex $fields 0]'"
            }
        }
    }
    foreach key {supply free} {
        if {![dict exists $result $key]} {
            error "$path: no $key line"
        }
    }
    if {[llength [dict get $result duties]] < 3} {
        error "$path: fewer than three duty records"
    }
    return $result
}

# Read a wrdata table of (time, value) pairs into rows {time v1 v2 ...}
proc phase::read_wave {path columns} {
    return [wrdata::read_table $path $columns]
}

# Unwrapped ring angle of every row, from the fundamental of the stage voltages.
# Stage k lags stage k-1 by 8/14 of a cycle, so its weight turns by 8 pi / 7.
proc phase::angles {rows} {
    variable stages
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend cosines [expr {cos(8.0 * $pi * $k / $stages)}]
        lappend sines [expr {sin(8.0 * $pi * $k / $stages)}]
    }

    set angles {}
    set previous {}
    set turns 0.0
    foreach row $rows {
        set real 0.0
        set imaginary 0.0
        for {set k 0} {$k < $stages} {incr k} {
            set value [lindex $row [expr {$k + 1}]]
            set real [expr {$real + $value * [lindex $cosines $k]}]
            set imaginary [expr {$imaginary + $value * [lindex $sines $k]}]
        }
        if {$real == 0.0 && $imaginary == 0.0} {
            error "ring stages all equal at [lindex $row 0] s"
        }
        set angle [expr {atan2($imaginary, $real)}]
        if {$previous ne ""} {
            set step [expr {$angle - $previous}]
            if {$step > $pi} {
                set turns [expr {$turns - 2.0 * $pi}]
            } elseif {$step < -$pi} {
                set turns [expr {$turns + 2.0 * $pi}]
            }
        }
        set previous $angle
        lappend angles [expr {$angle + $turns}]
    }
    return $angles
}

# Index of the last row at or before a time
proc phase::row_before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s is outside the record ([lindex $times 0] to [lindex $times end] s)"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of a sampled quantity at a time
proc phase::value_at {times values time} {
    set i [row_before $times $time]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Map from angle to ring phase over one free-running cycle.
# The stage waveforms are not sinusoids, so the angle runs unevenly within a
# cycle; the table takes the time within the cycle as the true phase.
proc phase::cycle_table {times angles start stop} {
    set pi [expr {acos(-1.0)}]
    set first [value_at $times $angles $start]
    if {[value_at $times $angles $stop] <= $first + 2.0 * $pi} {
        error "free-running window from $start to $stop s holds less than one cycle"
    }

    # Find the end of the first whole cycle
    set i [row_before $times $start]
    while {[lindex $angles [expr {$i + 1}]] < $first + 2.0 * $pi} {
        incr i
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set a0 [lindex $angles $i]
    set a1 [lindex $angles [expr {$i + 1}]]
    set end [expr {$t0 + ($t1 - $t0) * ($first + 2.0 * $pi - $a0) / ($a1 - $a0)}]
    set period [expr {$end - $start}]

    # Tabulate angle against time within the cycle
    set table [list [list 0.0 0.0]]
    set j [expr {[row_before $times $start] + 1}]
    while {[lindex $times $j] < $end} {
        set angle [expr {[lindex $angles $j] - $first}]
        if {$angle <= [lindex $table end 0]} {
            error "ring angle does not advance at [lindex $times $j] s"
        }
        lappend table [list $angle [expr {([lindex $times $j] - $start) / $period}]]
        incr j
    }
    lappend table [list [expr {2.0 * $pi}] 1.0]
    return [dict create origin $first period $period table $table]
}

# Ring phase in codes for an unwrapped angle
proc phase::codes {cycle angle} {
    variable codes_per_cycle
    set pi [expr {acos(-1.0)}]
    set offset [expr {$angle - [dict get $cycle origin]}]
    set turns [expr {floor($offset / (2.0 * $pi))}]
    set within [expr {$offset - 2.0 * $pi * $turns}]
    set table [dict get $cycle table]
    set low 0
    set high [expr {[llength $table] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $table $middle 0] <= $within} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $table $low] a0 s0
    lassign [lindex $table $high] a1 s1
    set fraction [expr {$s0 + ($s1 - $s0) * ($within - $a0) / ($a1 - $a0)}]
    return [expr {$codes_per_cycle * ($turns + $fraction)}]
}

# Count the phase-output edges of every output between two times
proc phase::edges {times rows columns threshold start stop} {
    set first [row_before $times $start]
    set last [row_before $times $stop]
    set count 0
    foreach column $columns {
        set previous [expr {[lindex $rows $first $column] > $threshold}]
        for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
            set level [expr {[lindex $rows $i $column] > $threshold}]
            if {$level != $previous} {
                incr count
            }
            set previous $level
        }
    }
    return $count
}

# Least-squares line through points {x y}: {offset slope residuals}
proc phase::fit_line {points} {
    set n [llength $points]
    if {$n < 3} {
        error "a line fit needs at least three points"
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "the points share one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$my - $slope * $mx}]
    set residuals {}
    foreach point $points {
        lassign $point x y
        lappend residuals [expr {$y - $offset - $slope * $x}]
    }
    return [list $offset $slope $residuals]
}

# Phase per clock at each duty, and the INL of its best-fit line
proc phase::analyse {wave_path windows_path} {
    variable stages
    variable codes_per_cycle
    variable full_scale

    set windows [read_windows $windows_path]
    set rows [read_wave $wave_path [expr {2 * $stages}]]
    set times {}
    foreach row $rows {
        lappend times [lindex $row 0]
    }
    set angles [angles $rows]

    # Free-running cycle
    lassign [dict get $windows free] start stop
    if {[value_at $times $angles $stop] < [value_at $times $angles $start]} {
        error "ring phase runs backwards"
    }
    set cycle [cycle_table $times $angles $start $stop]

    # Phase per clock of every record
    set threshold [expr {[dict get $windows supply] / 2.0}]
    set outputs {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend outputs [expr {$stages + $k + 1}]
    }
    set points {}
    set per_duty {}
    foreach record [dict get $windows duties] {
        lassign $record duty start stop clocks
        set advance [expr {[codes $cycle [value_at $times $angles $stop]] - [codes $cycle [value_at $times $angles $start]]}]
        set count [edges $times $rows $outputs $threshold $start $stop]
        if {abs($count - $advance) > 1.5} {
            error "duty $duty: $count phase-output edges against a ring advance of [format %.3f $advance] codes"
        }
        lappend points [list $duty [expr {$advance / $clocks}]]
        lappend per_duty $duty [expr {$advance / $clocks}]
    }

    # Best-fit line and worst residual
    lassign [fit_line $points] offset slope residuals
    set worst 0.0
    foreach residual $residuals {
        if {abs($residual) > $worst} {
            set worst [expr {abs($residual)}]
        }
    }
    return [dict create \
        inl_pct [expr {100.0 * $worst / $full_scale}] \
        gain_codes $slope \
        offset_codes $offset \
        free_mhz [expr {1e-6 / [dict get $cycle period]}] \
        phase $per_duty]
}
