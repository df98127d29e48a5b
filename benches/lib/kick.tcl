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
    set times [kick::samples kick::movement $record time]
    set values [kick::samples kick::movement $record $name]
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
    set times [kick::samples kick::settle_error $record time]
    set p [kick::samples kick::settle_error $record $positive]
    set n [kick::samples kick::settle_error $record $negative]
    if {[llength $delays] == 0} { error "kick::settle_error: no delay is given" }
    set start [lindex $times 0]
    set stop [lindex $times end]
    foreach time [concat $edge $reference] {
        if {![string is double -strict $time] || $time < $start || $time > $stop} {
            error "kick::settle_error: the time '$time' lies outside the record"
        }
    }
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

# The samples of one vector of a record, every one a number and as many as the
# record's times
proc ::kick::samples {caller record name} {
    foreach key [list time $name] {
        if {![dict exists $record $key]} { error "$caller: the record holds no $key" }
    }
    set values [dict get $record $name]
    set count [llength [dict get $record time]]
    if {[llength $values] != $count} { error "$caller: $name has [llength $values] samples, not $count" }
    foreach value $values {
        if {![string is double -strict $value]} { error "$caller: a sample of $name is not a number" }
    }
    return $values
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
