# CPU time of the benches' processes, read from Linux's /proc

package require Tcl 8.6
package provide inabsorb::cpu 1.0

namespace eval ::cpu {
    namespace export fields seconds ancestor
}

# Fields of a /proc/PID/stat line as a dict: pid, name, parent and the user and
# system clock ticks of the process itself and of the children it has waited for.
# The name sits in parentheses and may itself hold spaces and parentheses, so the
# fields are counted from its last closing parenthesis.
proc ::cpu::fields {text} {
    set text [string trim $text]
    set close [string last ")" $text]
    if {$close < 0 || ![regexp {^([0-9]+) \((.*)$} [string range $text 0 [expr {$close - 1}]] -> pid name]} {
        error "cpu::fields: '$text' is not a stat line"
    }
    set rest [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $rest] < 15} {
        error "cpu::fields: the stat line of $pid has [llength $rest] fields after its name, not 15 or more"
    }
    set result [dict create pid $pid name $name parent [lindex $rest 1]]
    foreach key {user system children_user children_system} index {11 12 13 14} {
        set ticks [lindex $rest $index]
        if {![string is digit -strict $ticks]} {
            error "cpu::fields: $key of $pid is '$ticks', not a count of clock ticks"
        }
        dict set result $key $ticks
    }
    return $result
}

# CPU seconds in a stat line: the process's own, or with its waited-for children
proc ::cpu::seconds {text ticks_per_second {with_children 0}} {
    if {![string is double -strict $ticks_per_second] || $ticks_per_second <= 0} {
        error "cpu::seconds: '$ticks_per_second' is not a clock tick rate"
    }
    set fields [fields $text]
    set keys {user system}
    if {$with_children} { lappend keys children_user children_system }
    set ticks 0
    foreach key $keys { incr ticks [dict get $fields $key] }
    return [expr {$ticks / double($ticks_per_second)}]
}

proc ::cpu::ticks_per_second {} {
    set ticks [string trim [exec getconf CLK_TCK]]
    if {![string is digit -strict $ticks] || $ticks == 0} {
        error "cpu::ticks_per_second: getconf gave '$ticks'"
    }
    return $ticks
}

proc ::cpu::stat_text {pid} {
    set path /proc/$pid/stat
    if {[catch {open $path} channel]} { error "cpu: cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# Stat line of the nearest process above pid whose name is name
# A shell command of ngspice runs under /bin/sh, which may or may not stand
# between it and ngspice, so the parents are walked until the name is found.
proc ::cpu::ancestor {name {pid self} {reader ::cpu::stat_text}} {
    set fields [fields [{*}$reader $pid]]
    set seen {}
    while {[dict get $fields parent] > 0} {
        set parent [dict get $fields parent]
        if {$parent in $seen} { error "cpu::ancestor: the parents of $pid loop at $parent" }
        lappend seen $parent
        set text [{*}$reader $parent]
        set fields [fields $text]
        if {[dict get $fields name] eq $name} { return $text }
    }
    error "cpu::ancestor: no process named $name above $pid"
}
