# Movement of a node at switching edges, against its value just before each edge

package require Tcl 8.6
package provide inabsorb::kick 1.0

namespace eval ::kick {
    namespace export movement worst settle_error
}

# Largest |v - v(edge)| from each edge to the next one (the last to the record's
# end), as a list of {edge peak time shift}. shift is where the node has settled
# by the end of its window, also against its value at the edge.
proc ::kick::movement {record name edges} {
    if {[llength $edges] == 0} { error "kick::movement: no edge is given" }
    foreach key [list time $name] {
        if {![dict exists $record $key]} { error "kick::movement: the record holds no $key" }
    }
    set times [dict get $record time]
    set values [dict get $record $name]
    if {[llength $times] != [llength $values]} {
        error "kick::movement: $name has [llength $values] samples, not [llength $times]"
    }
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "kick::movement: a sample of $name is not a number"
        }
    }
    set previous -inf
    foreach edge $edges {
        if {![string is double -strict $edge] || !($edge > $previous)} {
            error "kick::movement: the edges '$edges' do not rise"
        }
        set previous $edge
    }
    if {[lindex $edges 0] < [lindex $times 0] || [lindex $edges end] >= [lindex $times end]} {
        error "kick::movement: the edges '$edges' lie outside the record of $name"
    }

    set result {}
    set ends [concat [lrange $edges 1 end] [lindex $times end]]
    foreach edge $edges end $ends {
        set reference [kick::value_at $times $values $edge]
        set peak 0.0
        set peak_time $edge
        set count 0
        foreach time $times value $values {
            if {$time < $edge || $time > $end} { continue }
            incr count
            set distance [expr {abs($value - $reference)}]
            if {$distance > $peak} {
                set peak $distance
                set peak_time $time
            }
        }
        if {$count < 2} { error "kick::movement: the window from $edge to $end holds $count samples" }
        set shift [expr {[kick::value_at $times $values $end] - $reference}]
        lappend result [list $edge $peak $peak_time $shift]
    }
    return $result
}

# The edge of the largest peak in a movement list, as {edge peak time shift}
proc ::kick::worst {movements} {
    if {[llength $movements] == 0} { error "kick::worst: no movement is given" }
    set worst [lindex $movements 0]
    foreach movement $movements {
        if {[lindex $movement 1] > [lindex $worst 1]} { set worst $movement }
    }
    return $worst
}

# How far a differential pair of nodes still is, at each delay after an edge,
# from its value at a later reference time, as (p - n)(edge + delay) - (p - n)(reference)
proc ::kick::settle_error {record positive negative edge delays reference} {
    foreach key [list time $positive $negative] {
        if {![dict exists $record $key]} { error "kick::settle_error: the record holds no $key" }
    }
    set times [dict get $record time]
    foreach name [list $positive $negative] {
        set values [dict get $record $name]
        if {[llength $values] != [llength $times]} {
            error "kick::settle_error: $name has [llength $values] samples, not [llength $times]"
        }
        foreach time $times value $values {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                error "kick::settle_error: a sample of $name is not a number"
            }
        }
    }
    if {[llength $delays] == 0} { error "kick::settle_error: no delay is given" }
    set start [lindex $times 0]
    set stop [lindex $times end]
    foreach time [concat $edge $reference] {
        if {![string is double -strict $time] || $time < $start || $time > $stop} {
            error "kick::settle_error: the time '$time' lies outside the record"
        }
    }
    set p [dict get $record $positive]
    set n [dict get $record $negative]
    set settled [expr {[kick::value_at $times $p $reference] - [kick::value_at $times $n $reference]}]
    set result {}
    foreach delay $delays {
        if {![string is double -strict $delay] || $delay < 0} {
            error "kick::settle_error: the delay '$delay' is not a time after the edge"
        }
        set t [expr {$edge + $delay}]
        if {$t > $reference} {
            error "kick::settle_error: the edge plus $delay lies after the reference time $reference"
        }
        lappend result [expr {[kick::value_at $times $p $t] - [kick::value_at $times $n $t] - $settled}]
    }
    return $result
}

# Linear interpolation between samples
proc ::kick::value_at {times values t} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $t} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous_value + ($value - $previous_value) * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}
