# Truncation error tolerance by phase of a transient with XSPICE devices
# ngspice lowers trtol from SPICE's 7 to 1 for the whole circuit once it holds an
# XSPICE device, unless the variable xtrtol sets it. A transient is run at 7 and
# stopped at each edge of a window that needs 1, where xtrtol is set again and
# the run resumed. ngspice reads reltol once, at the start, so only trtol changes.
# Windows are given as their edges in order, and an odd count leaves the last
# one open to the end of the transient.

package require Tcl 8.6
package provide inabsorb::steps 1.0

namespace eval ::steps {
    namespace export control_lines switches check

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable loose 7
    variable tight 1
}

proc ::steps::check_windows {caller windows} {
    if {[llength $windows] == 0} {
        error "$caller: no window is given"
    }
    set previous -inf
    foreach time $windows {
        if {![string is double -strict $time] || !($time > $previous)} {
            error "$caller: the window edges '$windows' do not rise"
        }
        set previous $time
    }
}

# Control lines around a transient, for window edges in seconds: the stops,
# which must come before any save so that they are the entries numbered 1 and
# up, and the lines that replace the tran line, with trtol 1 inside each window
# and 7 outside. The chain deck holds these lines as text.
proc ::steps::control_lines {windows tran} {
    variable loose
    variable tight
    check_windows steps::control_lines $windows
    set stops ""
    set run "set xtrtol=$loose\n$tran\n"
    set entry 0
    foreach time $windows {
        incr entry
        append stops "stop when time > [format %.6g $time]\n"
        append run "delete $entry\nset xtrtol=[expr {$entry % 2 ? $tight : $loose}]\nresume\n"
    }
    return [list $stops $run]
}

# Switches that a log shows: the first trtol, then each stop's time with the trtol
# set after it. ngspice prints each override of trtol and each stop once.
proc ::steps::switches {log} {
    variable number
    set overrides {}
    foreach {-> value} [regexp -all -inline -line {^Override trtol to (\S+) for xspice} $log] {
        lappend overrides $value
    }
    set stops {}
    foreach {-> time} [regexp -all -inline -line "condition met: stop\\s+when time > ($number)\\s*\$" $log] {
        lappend stops $time
    }
    if {[llength $overrides] != [llength $stops] + 1} {
        error "steps::switches: the log sets trtol [llength $overrides] times for [llength $stops] stops"
    }
    set result [list [lindex $overrides 0]]
    foreach time $stops value [lrange $overrides 1 end] {
        lappend result $time $value
    }
    return $result
}

# Fails unless a log ran trtol 1 in exactly the windows given and 7 elsewhere
proc ::steps::check {log windows} {
    variable loose
    variable tight
    check_windows steps::check $windows
    set expected [list $loose]
    set entry 0
    foreach time $windows {
        lappend expected $time [expr {[incr entry] % 2 ? $tight : $loose}]
    }
    set found [switches $log]
    if {[llength $found] != [llength $expected]} {
        error "steps::check: the log switches trtol [expr {[llength $found] / 2}] times, not [llength $windows]"
    }
    foreach want $expected got $found {
        if {![string is double -strict $got] || abs($got - $want) > 1e-12 * max(1.0, abs($want))} {
            error "steps::check: the log switches trtol as '$found', not as '$expected'"
        }
    }
}
