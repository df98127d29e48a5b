# Sampling of a tone of known frequency in a transient record

package require Tcl 8.6
package provide inabsorb::tone 1.0

namespace eval ::tone {
    namespace export check_sampling

    # sampling that ngspice's fourier needs to hold a tone's amplitude, in points per period
    variable min_points_per_period 20
    variable max_step_fraction 0.1
}

# Fails unless the record holds at least 20 points a period from t_start to t_stop,
# with no step longer than a tenth of a period
proc ::tone::check_sampling {times freq t_start t_stop} {
    variable min_points_per_period
    variable max_step_fraction

    # inputs
    set count [llength $times]
    if {$count < 2} {
        error "tone::check_sampling: $count points, at least 2 are needed"
    }
    if {![string is double -strict $freq] || !($freq > 0.0)} {
        error "tone::check_sampling: frequency is '$freq', must be positive"
    }
    if {$t_start >= $t_stop} {
        error "tone::check_sampling: window $t_start to $t_stop is empty or reversed"
    }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        error "tone::check_sampling: window $t_start to $t_stop lies outside the record, [lindex $times 0] to [lindex $times end]"
    }

    # steps that reach into the window
    set period [expr {1.0 / $freq}]
    set inside 0
    set longest 0.0
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "tone::check_sampling: time falls at $time"
        }
        if {$time > $t_start && $previous < $t_stop} {
            set longest [expr {max($longest, $time - $previous)}]
        }
        if {$time >= $t_start && $time <= $t_stop} {
            incr inside
        }
        set previous $time
    }
    set periods [expr {($t_stop - $t_start) * $freq}]
    if {$inside < $min_points_per_period * $periods} {
        error "tone::check_sampling: [format %.1f [expr {$inside / $periods}]] points per period in the window, at least $min_points_per_period are needed"
    }
    if {$longest > $max_step_fraction * $period} {
        error "tone::check_sampling: a step of $longest s in the window is longer than $max_step_fraction of a period"
    }
}
