# Modulator code means

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval codes {}

# Read a wrdata table into rows {t v1 v2 ...}
proc codes::read_table {path columns} {
    return [wrdata::read_table $path $columns]
}


# Read the window definitions written by the bench
proc codes::read_levels {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create levels {}]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field]} {
                error "$path: not a number in '$line'"
            }
        }
        switch -- [lindex $fields 0] {
            period - threshold {
                if {[llength $fields] != 2} {
                    error "$path: bad line '$line'"
                }
                dict set result [lindex $fields 0] [lindex $fields 1]
            }
            level {
                if {[llength $fields] != 4} {
                    error "$path: bad line '$line'"
                }
                dict lappend result levels [lrange $fields 1 3]
            }
            default {
                error "$path: unknown line '$line'"
            }
        }
    }
    foreach key {period threshold} {
        if {![dict exists $result $key]} {
            error "$path: no $key"
        }
    }
    if {[llength [dict get $result levels]] == 0} {
        error "$path: no level"
    }
    return $result
}

# Interpolate a column at a time inside the record
proc codes::value_at {rows column time} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} {
        error "time $time outside the record ($first to $last)"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Count the DAC bits above threshold at a time
proc codes::code_at {rows time threshold bits} {
    set code 0
    for {set column 1} {$column <= $bits} {incr column} {
        if {[value_at $rows $column $time] > $threshold} {
            incr code
        }
    }
    return $code
}

# Ideal mean code for a differential input in volts
proc codes::ideal {vid} {
    return [expr {3.5 + 10.0 * $vid}]
}

# Mean code, error and integrator state change of one window
proc codes::level {rows vid start end period threshold bits} {
    set count [expr {round(($end - $start) / $period)}]
    if {$count < 1 || abs($count * $period - ($end - $start)) > 0.01 * $period} {
        error "window $start to $end is not a whole number of periods"
    }
    set sum 0
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + ($k + 0.5) * $period}]
        incr sum [code_at $rows $time $threshold $bits]
    }
    set mean [expr {double($sum) / $count}]
    set error_pct [expr {25.0 * abs($mean - [ideal $vid])}]
    set state [expr {[value_at $rows [expr {$bits + 1}] $end] - [value_at $rows [expr {$bits + 1}] $start]}]
    return [dict create mean $mean error_pct $error_pct state_change $state count $count]
}

# State-corrected mean code of a window
# The comparator inputs step by step_v for each unit of (2 x code - 7) in one RZ pulse,
# and they are the integrator's output crossed, so a window that ends with the
# integrator state_change volts higher still owes state_change / (2 x step_v) codes.
proc codes::corrected_mean {mean count state_change step_v} {
    if {$count < 1} {
        error "no clocks in the window"
    }
    if {$step_v >= 0.0} {
        error "unit step $step_v must be negative"
    }
    return [expr {$mean + $state_change / (2.0 * $step_v) / $count}]
}

# Worst difference of two sets of level means, in % of full scale
proc codes::agreement {ours theirs} {
    set worst ""
    dict for {name mean} $ours {
        if {![dict exists $theirs $name]} {
            error "no level $name to compare"
        }
        set difference [expr {25.0 * abs($mean - [dict get $theirs $name])}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    if {$worst eq ""} {
        error "no levels to compare"
    }
    return $worst
}

# Name of a level in percent of full scale: m50, 0, p50
proc codes::level_name {vid} {
    set percent [expr {round($vid / 0.2 * 100)}]
    if {$percent < 0} {
        return "m[expr {-$percent}]"
    } elseif {$percent > 0} {
        return "p$percent"
    }
    return 0
}

# Every level's result and the worst error
proc codes::summary {rows definition bits} {
    set period [dict get $definition period]
    set threshold [dict get $definition threshold]
    set worst ""
    set results {}
    foreach entry [dict get $definition levels] {
        lassign $entry vid start end
        set result [level $rows $vid $start $end $period $threshold $bits]
        lappend results [level_name $vid] $result
        set error_pct [dict get $result error_pct]
        if {$worst eq "" || $error_pct > $worst} {
            set worst $error_pct
        }
    }
    return [dict create worst $worst levels $results]
}

# Read a wall-clock stamp in seconds, as written by date +%s.%N
proc codes::read_stamp {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {![string is double -strict $text]} {
        error "$path: not a time stamp '$text'"
    }
    return $text
}

# Minutes between two stamp files
proc codes::run_minutes {start_path stop_path} {
    set start [read_stamp $start_path]
    set stop [read_stamp $stop_path]
    if {$stop < $start} {
        error "run stops before it starts ($start, $stop)"
    }
    return [expr {($stop - $start) / 60.0}]
}
