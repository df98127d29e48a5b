# Interpolation on a swept record

package require Tcl 8.6
package provide inabsorb::band 1.0

namespace eval ::band {
    namespace export at peak edges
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

proc ::band::check_rising {caller freqs} {
    set count [llength $freqs]
    if {$count < 2} {
        error "$caller: $count points, at least 2 are needed"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $freqs $index] <= [lindex $freqs $index-1]} {
            error "$caller: frequencies do not rise at point $index"
        }
    }
}

proc ::band::at {freqs values f} {
    check_lists band::at $freqs $values
    check_rising band::at $freqs
    set count [llength $freqs]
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

# Edges of the contiguous band about the record's peak in which the values stay
# within drop of the peak, each crossing interpolated linearly, as
# {low high peak frequency}. A band that runs to an end of the record has no
# edge there, so it fails: its width is not known.
proc ::band::edges {freqs values drop} {
    check_lists band::edges $freqs $values
    check_rising band::edges $freqs
    if {![string is double -strict $drop] || !($drop > 0) || $drop == Inf} {
        error "band::edges: '$drop' is not a drop"
    }
    set top 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $top]} { set top $index }
    }
    set peak [lindex $values $top]
    set floor [expr {$peak - $drop}]

    set result {}
    foreach {step end label side} {-1 0 start lower 1 end end upper} {
        set inner $top
        set outer [expr {$top + $step}]
        while {$outer >= 0 && $outer < [llength $values] && [lindex $values $outer] >= $floor} {
            set inner $outer
            incr outer $step
        }
        if {$outer < 0 || $outer >= [llength $values]} {
            error "band::edges: the band within $drop of the peak at [lindex $freqs $top] reaches the record's $label at [lindex $freqs $end], so it has no $side edge"
        }
        set f0 [lindex $freqs $outer]
        set v0 [lindex $values $outer]
        set f1 [lindex $freqs $inner]
        set v1 [lindex $values $inner]
        lappend result [expr {$f0 + ($floor - $v0) * ($f1 - $f0) / ($v1 - $v0)}]
    }
    return [list {*}$result $peak [lindex $freqs $top]]
}
