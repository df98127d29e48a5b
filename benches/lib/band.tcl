# Interpolation on a swept record

package require Tcl 8.6
package provide inabsorb::band 1.0

namespace eval ::band {
    namespace export at peak
}

proc ::band::check_lists {caller freqs values} {
    if {[llength $freqs] != [llength $values]} {
        error "$caller: [llength $freqs] frequencies but [llength $values] values"
    }
    foreach f $freqs v $values {
        # string is double takes nan and inf, which no record may hold
        if {![string is double -strict $f] || ![string is double -strict $v]
                || [catch {expr {abs($f) + abs($v)}} sum] || $sum == Inf} {
            error "$caller: '$f' '$v' is not a pair of real numbers"
        }
    }
}

proc ::band::at {freqs values f} {
    check_lists band::at $freqs $values
    set count [llength $freqs]
    if {$count < 2} {
        error "band::at: $count points, at least 2 are needed"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $freqs $index] <= [lindex $freqs $index-1]} {
            error "band::at: frequencies do not rise at point $index"
        }
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$f < $first || $f > $last} {
        error "band::at: $f lies outside the record, $first to $last"
    }

    for {set index 1} {$index < $count} {incr index} {
        set f1 [lindex $freqs $index]
        if {$f <= $f1} {
            set f0 [lindex $freqs $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            return [expr {$v0 + ($v1 - $v0) * ($f - $f0) / ($f1 - $f0)}]
        }
    }
}

# Largest value from low to high, ends included, as {value frequency}
proc ::band::peak {freqs values low high} {
    check_lists band::peak $freqs $values
    if {!($low <= $high)} {
        error "band::peak: the band $low to $high is empty"
    }
    set best {}
    foreach f $freqs v $values {
        if {$f < $low || $f > $high} { continue }
        if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $f] }
    }
    if {$best eq ""} {
        error "band::peak: no point of the record lies from $low to $high"
    }
    return $best
}
