# Movement of a node at switching edges, against its value just before each edge

package require Tcl 8.6
package provide inabsorb::kick 1.0

namespace eval ::kick {
    namespace export movement worst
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
