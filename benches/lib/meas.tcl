# Results that ngspice printed for meas and print, read from its log

package require Tcl 8.6
package provide inabsorb::meas 1.0

namespace eval ::meas {
    namespace export read worst worst_point

    # Plain decimal or exponent notation only, so nan, inf and complex pairs fail
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc ::meas::check_name {caller name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$caller: '$name' is not a vector name"
    }
}

# Fields of one result as a dict: value, and at, from and to where printed.
# meas prints "name = value", followed by at=, from= and to= for some functions,
# and print of one value gives "name = value". A failed meas keeps an older
# vector of its name alive in ngspice, so its failure message is looked for as
# well as its result.
proc ::meas::fields {log name} {
    variable number
    check_name meas::read $name
    if {[regexp -nocase -line "^\\s*meas\\S*\\s+\\S+\\s+$name\\s.*failed" $log]
            || [regexp -nocase -line "^\\s*measure\\s+'$name'\\s+failed" $log]} {
        error "meas::read: ngspice reported the measure $name as failed"
    }
    set lines [regexp -all -inline -nocase -line "^$name\\s*=.*\$" $log]
    if {[llength $lines] != 1} {
        error "meas::read: the log holds [llength $lines] results named $name, not one"
    }
    set line [string trimright [lindex $lines 0]]
    set pattern "^$name\\s*=\\s*($number)((?:\\s+(?:at|from|to)=\\s*$number)*)\$"
    if {![regexp -nocase $pattern $line -> value rest]} {
        error "meas::read: cannot read '$line'"
    }
    set result [dict create value $value]
    foreach {-> key field} [regexp -all -inline -nocase "(at|from|to)=\\s*($number)" $rest] {
        dict set result [string tolower $key] $field
    }
    return $result
}

# Value of each named result as a dict
# avg, integ and rms over a window that holds no point still print a value, with
# a window that ends before it starts or does not exist, so those fail here.
proc ::meas::read {log names} {
    if {[llength $names] == 0} {
        error "meas::read: no results asked for"
    }
    set result [dict create]
    foreach name $names {
        set fields [fields $log $name]
        if {[dict exists $fields from] && [dict exists $fields to]
                && !([dict get $fields to] > [dict get $fields from])} {
            error "meas::read: the window of $name runs from [dict get $fields from] to [dict get $fields to]"
        }
        dict set result $name [dict get $fields value]
    }
    return $result
}

# Value of a max or min result, which must have been found from low to high
# max and min over a band that holds no point print 0 at 0 and no failure.
proc ::meas::worst {log name low high} {
    return [lindex [worst_point $log $name $low $high] 0]
}

# The same as {value at}, with the point where it was found
proc ::meas::worst_point {log name low high} {
    set fields [fields $log $name]
    if {![dict exists $fields at]} {
        error "meas::worst: $name gives no point where it was found"
    }
    set at [dict get $fields at]
    set slack [expr {1e-9 * abs($high - $low)}]
    if {$at < $low - $slack || $at > $high + $slack} {
        error "meas::worst: $name was found at $at, outside $low to $high"
    }
    return [list [dict get $fields value] $at]
}
