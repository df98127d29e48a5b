# Largest voltage across any terminal pair of a set of devices over a transient record

package require Tcl 8.6
package provide inabsorb::stress 1.0

namespace eval ::stress {
    namespace export worst
}

# record is a dict of node name to sampled volts, every node with the same count
# of samples; devices is a dict of device name to its terminal nodes. Node 0 is
# ground. Returns {volts device terminal_a terminal_b time_index}.
proc ::stress::worst {record devices} {
    if {[dict size $devices] == 0} { error "stress::worst: no devices given" }
    set count ""
    dict for {node values} $record {
        if {$count eq ""} { set count [llength $values] }
        if {[llength $values] != $count} {
            error "stress::worst: node $node has [llength $values] samples, not $count"
        }
    }
    if {$count eq "" || $count == 0} { error "stress::worst: the record is empty" }

    set worst ""
    dict for {device nodes} $devices {
        if {[llength $nodes] < 2} { error "stress::worst: device $device has fewer than two terminals" }
        set traces {}
        foreach node $nodes {
            if {$node eq "0"} {
                lappend traces [lrepeat $count 0.0]
            } elseif {[dict exists $record $node]} {
                lappend traces [dict get $record $node]
            } else {
                error "stress::worst: the record holds no node $node of $device"
            }
        }
        set terminals [llength $nodes]
        for {set first 0} {$first < $terminals - 1} {incr first} {
            for {set second [expr {$first + 1}]} {$second < $terminals} {incr second} {
                set index 0
                foreach a [lindex $traces $first] b [lindex $traces $second] {
                    if {![string is double -strict $a] || ![string is double -strict $b]} {
                        error "stress::worst: a sample of $device is not a number"
                    }
                    set across [expr {abs($a - $b)}]
                    if {$worst eq "" || $across > [lindex $worst 0]} {
                        set worst [list $across $device [lindex $nodes $first] [lindex $nodes $second] $index]
                    }
                    incr index
                }
            }
        }
    }
    return $worst
}
