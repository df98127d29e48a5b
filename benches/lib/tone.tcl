# Sampling of a tone of known frequency in a transient record

package require Tcl 8.6
package provide inabsorb::tone 1.0
package require inabsorb::meas 1.0

namespace eval ::tone {
    namespace export check_sampling projection_lines envelope step_db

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

# Control lines, after a transient, that set name to the amplitude of the tone
# freq in vector from t_start to t_stop and print it. The vector is projected on
# cos and sin of the tone, each scaled by its own integral on ngspice's time
# points, which holds a tone's own amplitude on uneven steps. A product far below
# another tone needs the record linearized first. The window must hold whole
# periods of the tone and of any other tone in the record.
proc ::tone::projection_lines {name vector freq t_start t_stop} {
    meas::check_name tone::projection_lines $name
    if {![string is double -strict $freq] || !($freq > 0.0)} {
        error "tone::projection_lines: frequency is '$freq', must be positive"
    }
    foreach time [list $t_start $t_stop] {
        if {![string is double -strict $time]} {
            error "tone::projection_lines: '$time' is not a time in seconds"
        }
    }
    if {$t_start >= $t_stop} {
        error "tone::projection_lines: window $t_start to $t_stop is empty or reversed"
    }
    set window "from=$t_start to=$t_stop"
    return [join [list \
        "let ${name}_cos = cos(2 * pi * $freq * time)" \
        "let ${name}_sin = sin(2 * pi * $freq * time)" \
        "let ${name}_vcos = ($vector) * ${name}_cos" \
        "let ${name}_vsin = ($vector) * ${name}_sin" \
        "let ${name}_cos2 = ${name}_cos * ${name}_cos" \
        "let ${name}_sin2 = ${name}_sin * ${name}_sin" \
        "meas tran ${name}_vcos_area integ ${name}_vcos $window" \
        "meas tran ${name}_vsin_area integ ${name}_vsin $window" \
        "meas tran ${name}_cos2_area integ ${name}_cos2 $window" \
        "meas tran ${name}_sin2_area integ ${name}_sin2 $window" \
        "let $name = sqrt((${name}_vcos_area / ${name}_cos2_area)^2 + (${name}_vsin_area / ${name}_sin2_area)^2)" \
        "print $name"] \n]
}

# Names of the measures that projection_lines prints for name, the amplitude last
proc ::tone::projection_names {name} {
    return [list ${name}_vcos_area ${name}_vsin_area ${name}_cos2_area ${name}_sin2_area $name]
}

# Complex amplitude {re im} of the tone that projection_lines measured for name, in
# the convention v(t) = re*cos(wt) - im*sin(wt), so that the phasors of two vectors
# projected on one window give their ratio
proc ::tone::phasor {log name} {
    set values [meas::read $log [lrange [projection_names $name] 0 3]]
    set cos_area [dict get $values ${name}_cos2_area]
    set sin_area [dict get $values ${name}_sin2_area]
    if {!($cos_area > 0) || !($sin_area > 0)} {
        error "tone::phasor: the window of $name holds no whole period"
    }
    return [list [expr {[dict get $values ${name}_vcos_area] / $cos_area}] \
        [expr {-[dict get $values ${name}_vsin_area] / $sin_area}]]
}

# Amplitude of the tone freq in consecutive windows of span seconds from t_start
# to t_stop, as a list of {middle amplitude}. Each window is projected on cos and
# sin of the tone as projection_lines does, by the trapezoidal rule on the
# record's own points, with the samples at the window's ends interpolated. span
# must hold whole periods of the tone.
proc ::tone::envelope {times values freq t_start t_stop span} {
    set count [llength $times]
    if {$count < 2} { error "tone::envelope: $count points, at least 2 are needed" }
    if {[llength $values] != $count} { error "tone::envelope: [llength $values] values for $count times" }
    foreach list [list $times $values] {
        foreach value $list {
            if {![string is double -strict $value]} { error "tone::envelope: sample '$value' is not a number" }
        }
    }
    foreach {label value} [list frequency $freq span $span] {
        if {![string is double -strict $value] || !($value > 0.0)} {
            error "tone::envelope: $label is '$value', must be positive"
        }
    }
    set periods [expr {$span * $freq}]
    if {abs($periods - round($periods)) > 1e-6 * $periods} {
        error "tone::envelope: a span of $span s holds [format %.4f $periods] periods, not a whole number"
    }
    if {!($t_start < $t_stop)} { error "tone::envelope: window $t_start to $t_stop is empty or reversed" }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        error "tone::envelope: window $t_start to $t_stop lies outside the record, [lindex $times 0] to [lindex $times end]"
    }
    set windows [expr {int(floor(($t_stop - $t_start) / $span * (1 + 1e-9)))}]
    if {$windows < 1} { error "tone::envelope: $t_start to $t_stop holds no window of $span s" }

    set omega [expr {2 * acos(-1) * $freq}]
    set result {}
    set index 1
    for {set k 0} {$k < $windows} {incr k} {
        set from [expr {$t_start + $k * $span}]
        set to [expr {$from + $span}]

        # points of the window, its ends interpolated
        while {$index < $count - 1 && [lindex $times $index] <= $from} { incr index }
        set points [list [list $from [tone::interpolate $times $values $index $from]]]
        set last $index
        while {$last < $count && [lindex $times $last] < $to} {
            if {[lindex $times $last] < [lindex $times $last-1]} { error "tone::envelope: time falls at [lindex $times $last]" }
            if {[lindex $times $last] > $from} { lappend points [list [lindex $times $last] [lindex $values $last]] }
            incr last
        }
        if {$last >= $count} { set last [expr {$count - 1}] }
        lappend points [list $to [tone::interpolate $times $values $last $to]]

        # trapezoidal integrals of v cos, v sin, cos^2 and sin^2
        set sums {0.0 0.0 0.0 0.0}
        set previous {}
        foreach point $points {
            lassign $point t v
            set c [expr {cos($omega * $t)}]
            set s [expr {sin($omega * $t)}]
            set terms [list [expr {$v * $c}] [expr {$v * $s}] [expr {$c * $c}] [expr {$s * $s}]]
            if {$previous ne ""} {
                lassign $previous t0 old
                set sums [lmap sum $sums a $old b $terms { expr {$sum + 0.5 * ($a + $b) * ($t - $t0)} }]
            }
            set previous [list $t $terms]
        }
        lassign $sums vc vs cc ss
        lappend result [list [expr {0.5 * ($from + $to)}] [expr {hypot($vc / $cc, $vs / $ss)}]]
    }
    return $result
}

# Value at t from the samples either side of index, where times(index - 1) <= t
proc ::tone::interpolate {times values index t} {
    set index [expr {max(1, min($index, [llength $times] - 1))}]
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Largest change in dB, with its sign, of an envelope's amplitude from ref_from to
# ref_to against their mean, over the windows whose middles lie from from to to,
# as {step_db middle}
proc ::tone::step_db {envelope ref_from ref_to from to} {
    set reference {}
    foreach window $envelope {
        lassign $window middle amplitude
        if {![string is double -strict $middle] || ![string is double -strict $amplitude] || !($amplitude > 0)} {
            error "tone::step_db: window '$window' is not a time and a positive amplitude"
        }
        if {$middle >= $ref_from && $middle <= $ref_to} { lappend reference $amplitude }
    }
    if {[llength $reference] == 0} { error "tone::step_db: no window lies from $ref_from to $ref_to" }
    set mean [expr {[tcl::mathop::+ {*}$reference] / [llength $reference]}]
    set worst ""
    foreach window $envelope {
        lassign $window middle amplitude
        if {$middle < $from || $middle > $to} { continue }
        set step [expr {20 * log10($amplitude / $mean)}]
        if {$worst eq "" || abs($step) > abs([lindex $worst 0])} { set worst [list $step $middle] }
    }
    if {$worst eq ""} { error "tone::step_db: no window lies from $from to $to" }
    return $worst
}
