# Worst value over a band and interpolation on a swept record

package require Tcl 8.6
package provide inabsorb::band 1.0

namespace eval ::band {
    namespace export worst at mean
}

proc ::band::check_lists {caller freqs values} {
    if {[llength $freqs] != [llength $values]} {
        error "$caller: [llength $freqs] frequencies but [llength $values] values"
    }
    foreach f $freqs v $values {
        if {![string is double -strict $f] || ![string is double -strict $v]} {
            error "$caller: '$f' '$v' is not a pair of real numbers"
        }
    }
}

proc ::band::worst {freqs values f_lo f_hi which} {
    check_lists band::worst $freqs $values
    if {$which ni {max min}} {
        error "band::worst: which is '$which', must be max or min"
    }
    if {$f_lo > $f_hi} {
        error "band::worst: band $f_lo to $f_hi is reversed"
    }

    set worst {}
    foreach f $freqs v $values {
        if {$f < $f_lo || $f > $f_hi} {
            continue
        }
        if {$worst eq "" || ($which eq "max" && $v > $worst)
                || ($which eq "min" && $v < $worst)} {
            set worst $v
        }
    }
    if {$worst eq ""} {
        error "band::worst: no point lies in the band $f_lo to $f_hi"
    }
    return $worst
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

# Time average over t_start to t_stop by the trapezoid rule, for non-uniform steps
proc ::band::mean {times values t_start t_stop} {
    check_lists band::mean $times $values
    if {$t_start >= $t_stop} {
        error "band::mean: window $t_start to $t_stop is empty or reversed"
    }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        error "band::mean: window $t_start to $t_stop lies outside the record"
    }
    set area 0.0
    set count 0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            error "band::mean: times fall at $time"
        }
        set low [expr {max($previous_time, $t_start)}]
        set high [expr {min($time, $t_stop)}]
        if {$high > $low} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_low [expr {$previous_value + $slope * ($low - $previous_time)}]
            set at_high [expr {$previous_value + $slope * ($high - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            incr count
        }
        set previous_time $time
        set previous_value $value
    }
    if {$count < 1} {
        error "band::mean: only $count steps lie in the window $t_start to $t_stop"
    }
    return [expr {$area / ($t_stop - $t_start)}]
}
