# wrdata tables

namespace eval wrdata {}

# Read a wrdata table of (time, value) column pairs into rows {t v1 v2 ...}
proc wrdata::read_table {path columns} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $columns} {
            error "$path:$number: expected [expr {2 * $columns}] fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: not a number: $field"
            }
        }
        set row [list [lindex $fields 0]]
        foreach {time value} $fields {
            lappend row $value
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path:$number: time does not increase"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: no data"
    }
    return $rows
}
