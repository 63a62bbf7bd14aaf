# Input-referred noise shares from ngspice's noise spectra

namespace eval noise {
    variable components {flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|body 1/f noise|body thermal noise|end [0-9] parasitic shot noise|end [0-9] resistance thermal noise}
    variable flicker {flicker|body 1/f noise}
}

# Read an ASCII rawfile into {names {...} values {{...} ...}}, one list per variable
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set count ""
    set points ""
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {$line eq "Variables:"} {
            if {$count eq ""} {
                error "$path: variables before their count"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [split [string trimleft [lindex $lines $index] " "] \t]
                incr index
                set fields [lsearch -all -inline -not -exact $fields ""]
                if {[llength $fields] < 3 || [lindex $fields 0] != $k} {
                    error "$path: bad variable line $k"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {$line eq "Values:"} break
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        error "$path: no header"
    }

    # Values: point index and first value on one line, the rest one a line
    set numbers {}
    foreach line [lrange $lines $index end] {
        foreach field [regexp -all -inline {\S+} $line] {
            lappend numbers $field
        }
    }
    set expected [expr {$points * ($count + 1)}]
    if {[llength $numbers] != $expected} {
        error "$path: [llength $numbers] numbers, expected $expected"
    }
    set values [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $numbers $position] != $point} {
            error "$path: point $point out of order"
        }
        incr position
        for {set k 0} {$k < $count} {incr k} {
            set number [lindex $numbers $position]
            incr position
            if {![string is double -strict $number]} {
                error "$path: not a number: $number"
            }
            lset values $k [concat [lindex $values $k] [list $number]]
        }
    }
    return [dict create names $names values $values]
}

# Split the output spectra into {device component index}; a device without components counts whole
proc noise::contributions {names} {
    variable components
    set parts {}
    set with_components {}
    set index 0
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            set rest [string range $name 7 end]
            if {[regexp "^(.+)_($components)\$" $rest -> device component]} {
                lappend parts [list $device $component $index]
                dict set with_components $device 1
            }
        }
        incr index
    }
    set index 0
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            set device [string range $name 7 end]
            set is_component 0
            foreach part $parts {
                if {$device eq "[lindex $part 0]_[lindex $part 1]"} {
                    set is_component 1
                    break
                }
            }
            if {!$is_component && ![dict exists $with_components $device]} {
                lappend parts [list $device total $index]
            }
        }
        incr index
    }
    return $parts
}

# Integrate a power spectral density over frequency (trapezoids)
proc noise::integrate {frequency density} {
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $density]} {
        error "integration needs two or more points of each"
    }
    set sum 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set step [expr {[lindex $frequency $k] - [lindex $frequency [expr {$k - 1}]]}]
        if {$step <= 0} {
            error "frequency does not increase"
        }
        set sum [expr {$sum + 0.5 * $step * ([lindex $density $k] + [lindex $density [expr {$k - 1}]])}]
    }
    return $sum
}

# Input-referred rms of each group and the total, from the output spectra and the gain
proc noise::shares {raw groups} {
    variable flicker
    set names [dict get $raw names]
    set values [dict get $raw values]
    foreach key {frequency inoise_spectrum onoise_spectrum} {
        set position($key) [lsearch -exact $names $key]
        if {$position($key) < 0} {
            error "no $key in the spectra"
        }
    }
    set frequency [lindex $values $position(frequency)]
    set input [lindex $values $position(inoise_spectrum)]
    set output [lindex $values $position(onoise_spectrum)]

    # Power gain at each frequency
    set gain {}
    foreach in $input out $output {
        if {$in <= 0} {
            error "input noise density is zero"
        }
        lappend gain [expr {($out / $in) ** 2}]
    }

    # Sort each contribution into its group, input-referred
    set density [dict create]
    foreach name [concat [dict keys $groups] other] {
        dict set density $name [lrepeat [llength $frequency] 0.0]
    }
    foreach part [contributions $names] {
        lassign $part device component index
        set group other
        dict for {name pattern} $groups {
            lassign $pattern device_pattern component_kind
            if {![regexp $device_pattern $device]} continue
            set is_flicker [regexp "^($flicker)\$" $component]
            if {$component_kind eq "flicker" && !$is_flicker} continue
            if {$component_kind eq "thermal" && $is_flicker} continue
            set group $name
            break
        }
        set sum [dict get $density $group]
        set k 0
        foreach value [lindex $values $index] g $gain {
            lset sum $k [expr {[lindex $sum $k] + $value ** 2 / $g}]
            incr k
        }
        dict set density $group $sum
    }

    # Integrate, and check that the groups add up to the input total
    set result [dict create]
    set parts 0.0
    dict for {name spectrum} $density {
        set power [integrate $frequency $spectrum]
        set parts [expr {$parts + $power}]
        dict set result $name [expr {sqrt($power)}]
    }
    set total_density {}
    foreach in $input {
        lappend total_density [expr {$in ** 2}]
    }
    set total [expr {sqrt([integrate $frequency $total_density])}]
    if {$total <= 0 || abs(sqrt($parts) / $total - 1.0) > 0.02} {
        error [format "contributions add up to %.4g, total is %.4g" [expr {sqrt($parts)}] $total]
    }
    dict set result total $total
    return $result
}
