# Operating points of the drift bench: the far end of a range and the window edges

package require Tcl 8.6
package provide inabsorb::drift 1.0

namespace eval ::drift {
    namespace export far_end edges
}

proc ::drift::check_range {caller value low high} {
    foreach number [list $value $low $high] {
        if {![string is double -strict $number]} {
            error "$caller: '$number' is not a number"
        }
    }
    if {$low >= $high} {
        error "$caller: range $low to $high is empty or reversed"
    }
    set slack [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "$caller: $value lies outside $low to $high"
    }
}

# Rounds away the last bits of a sum, so that 1.2 - 0.06 is written as 1.14
proc ::drift::clean {value} {
    return [expr {double(round($value * 1e9)) / 1e9}]
}

# The end of the range farther from value, and the low end at a tie
proc ::drift::far_end {value low high} {
    check_range drift::far_end $value $low $high
    set slack [expr {1e-9 * ($high - $low)}]
    if {$high - $value > $value - $low + $slack} {
        return $high
    }
    return $low
}

proc ::drift::check_step {caller step} {
    if {![string is double -strict $step] || $step <= 0} {
        error "$caller: step '$step' is not a positive number"
    }
}

# value - step and value + step clipped to the range, leaving out value itself
proc ::drift::edges {value step low high} {
    check_range drift::edges $value $low $high
    check_step drift::edges $step
    set slack [expr {1e-9 * ($high - $low)}]
    set result {}
    foreach edge [list [expr {max($low, $value - $step)}] [expr {min($high, $value + $step)}]] {
        if {abs($edge - $value) > $slack} {
            lappend result [clean $edge]
        }
    }
    return $result
}

# value and every step from it either way within the range, with both ends, rising
proc ::drift::grid {value step low high} {
    check_range drift::grid $value $low $high
    check_step drift::grid $step
    set slack [expr {1e-9 * ($high - $low)}]
    set first [expr {int(ceil(($low - $value) / double($step)))}]
    set last [expr {int(floor(($high - $value) / double($step)))}]
    set result [list $low]
    for {set index $first} {$index <= $last} {incr index} {
        set point [clean [expr {$value + $index * $step}]]
        if {$point > $low + $slack && $point < $high - $slack} {
            lappend result $point
        }
    }
    lappend result $high
    return $result
}
