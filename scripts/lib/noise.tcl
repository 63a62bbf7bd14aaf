# Noise shares from ngspice's integrated noise

namespace eval noise {
    variable components {flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|body 1/f noise|body thermal noise|end [0-9] parasitic shot noise|end [0-9] resistance thermal noise}
    variable flicker {flicker|body 1/f noise}
}

# Read "name = value" lines of the noise2 plot
proc noise::read_totals {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: not a number for $name: $value"
        }
        if {[dict exists $values $name]} {
            dict set values $name [expr {sqrt([dict get $values $name] ** 2 + $value ** 2)}]
        } else {
            dict set values $name $value
        }
    }
    foreach key {inoise_total onoise_total} {
        if {![dict exists $values $key]} {
            error "$path: no $key"
        }
    }
    return $values
}

# Split the output noise into contributions: {device component value}
proc noise::contributions {values} {
    variable components
    set parts {}
    set with_components {}
    dict for {name value} $values {
        if {![string match onoise_total_* $name]} continue
        set rest [string range $name [string length onoise_total_] end]
        if {[regexp "^(.+)_($components)\$" $rest -> device component]} {
            lappend parts [list $device $component $value]
            dict set with_components $device 1
        }
    }

    # Devices without components (plain resistors) count whole
    dict for {name value} $values {
        if {![string match onoise_total_* $name]} continue
        set device [string range $name [string length onoise_total_] end]
        if {[dict exists $with_components $device]} continue
        set is_component 0
        foreach part $parts {
            if {$device eq "[lindex $part 0]_[lindex $part 1]"} {
                set is_component 1
                break
            }
        }
        if {!$is_component} {
            lappend parts [list $device total $value]
        }
    }
    return $parts
}

# Input-referred share of each group, scaled from the output totals
proc noise::shares {values groups} {
    variable flicker
    set output [dict get $values onoise_total]
    set input [dict get $values inoise_total]
    if {$output <= 0} {
        error "output noise is zero"
    }

    set power [dict create]
    foreach name [concat [dict keys $groups] other] {
        dict set power $name 0.0
    }
    set sum 0.0
    foreach part [contributions $values] {
        lassign $part device component value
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
        dict set power $group [expr {[dict get $power $group] + $value ** 2}]
        set sum [expr {$sum + $value ** 2}]
    }

    # The contributions must add up to the total
    if {abs(sqrt($sum) / $output - 1.0) > 0.02} {
        error [format "contributions add up to %.4g, total is %.4g" [expr {sqrt($sum)}] $output]
    }

    set result [dict create]
    dict for {name value} $power {
        dict set result $name [expr {$input * sqrt($value) / $output}]
    }
    return $result
}
