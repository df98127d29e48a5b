# Figures and CPU time of the run folders of one signoff run, and their comparison
# with another run

package require Tcl 8.6
package provide inabsorb::runs 1.0

namespace eval ::runs {
    namespace export figures tolerance compare folder_seconds

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Figures printed as "name = number", in order, as a list of name and value
# A name printed again gets #2, #3 and so on, so that every line is kept. A line
# of that form whose value is no number fails, because it would hide a figure.
proc ::runs::figures {text} {
    variable number
    set result {}
    set count [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} { continue }
        if {![regexp "^$number\$" $value]} {
            error "runs::figures: '[string trim $line]' gives no number"
        }
        dict incr count $name
        if {[dict get $count $name] > 1} { append name #[dict get $count $name] }
        lappend result $name $value
    }
    return $result
}

# How far a figure may move, from its name: dB and mV by an amount, a code or a
# flag not at all, and anything else by 0.1% of its value
proc ::runs::tolerance {name} {
    set base [lindex [split $name #] 0]
    switch -regexp -- $base {
        {_db$} { return {absolute 0.02} }
        {_mv$} { return {absolute 0.1} }
        {^(code|code_[a-z_]+|done)$} { return {exact 0} }
        default { return {relative 1e-3} }
    }
}

proc ::runs::within {name before after} {
    lassign [tolerance $name] kind amount
    set difference [expr {abs($after - $before)}]
    switch -- $kind {
        exact { return [expr {$difference == 0}] }
        absolute { return [expr {$difference <= $amount + 1e-12}] }
        relative { return [expr {$difference <= $amount * abs($before) + 1e-12}] }
    }
}

# Differences between two runs' figures, each a dict of run to a figures list.
# Each line of the result is {run name before after verdict}, with verdict moved,
# missing (in the first run only) or added (in the second only). A run that one
# side lacks is one line with the name "-".
proc ::runs::compare {before after} {
    set lines {}
    foreach run [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $after $run]} {
            lappend lines [list $run - - - missing]
            continue
        }
        if {![dict exists $before $run]} {
            lappend lines [list $run - - - added]
            continue
        }
        set old [dict get $before $run]
        set new [dict get $after $run]
        foreach name [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
            if {![dict exists $new $name]} {
                lappend lines [list $run $name [dict get $old $name] - missing]
            } elseif {![dict exists $old $name]} {
                lappend lines [list $run $name - [dict get $new $name] added]
            } elseif {![within $name [dict get $old $name] [dict get $new $name]]} {
                lappend lines [list $run $name [dict get $old $name] [dict get $new $name] moved]
            }
        }
    }
    return $lines
}

# CPU seconds that a run folder's *.cpu files hold, summed
# Each file holds one number of seconds; a folder without one fails.
proc ::runs::folder_seconds {folder} {
    set files [lsort [glob -nocomplain -directory $folder *.cpu]]
    if {[llength $files] == 0} { error "runs::folder_seconds: $folder holds no CPU time" }
    set total 0.0
    foreach path $files {
        set channel [open $path]
        set text [string trim [read $channel]]
        close $channel
        if {![string is double -strict $text] || $text < 0} {
            error "runs::folder_seconds: $path holds '$text', not a number of seconds"
        }
        set total [expr {$total + $text}]
    }
    return $total
}
