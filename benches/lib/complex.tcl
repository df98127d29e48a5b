# Complex numbers as {re im} pairs

package require Tcl 8.6
package provide inabsorb::complex 1.0

namespace eval ::complex {
    namespace export check re im mag db20
}

proc ::complex::check {z} {
    if {[llength $z] != 2 || ![string is double -strict [lindex $z 0]]
            || ![string is double -strict [lindex $z 1]]} {
        error "complex: '$z' is not a {re im} pair of numbers"
    }
    return $z
}

proc ::complex::re {z} { return [lindex [check $z] 0] }

proc ::complex::im {z} { return [lindex [check $z] 1] }

proc ::complex::mag {z} {
    lassign [check $z] re im
    return [expr {hypot($re, $im)}]
}

# A zero magnitude is an error rather than -inf, because a dead port or
# an unconnected probe must not turn into a passing reflection figure.
proc ::complex::db20 {z} {
    set magnitude [mag $z]
    if {$magnitude == 0.0} {
        error "complex::db20: magnitude of '$z' is zero"
    }
    return [expr {20.0 * log10($magnitude)}]
}
