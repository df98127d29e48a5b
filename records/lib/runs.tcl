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
# Every other line is a figure too: its name is its text with each number put as
# @1, @2 and so on, one entry a number, or an entry of value 1 for a line that
# holds none. A number followed by s is a run time and is left out, and a path
# reads as PATH, because neither belongs to the design.
proc ::runs::figures {text} {
    variable number
    set result {}
    set count [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![regexp "^$number\$" $value]} {
                error "runs::figures: '[string trim $line]' gives no number"
            }
            set entries [list $name $value]
        } else {
            set entries [text_figures $line]
        }
        foreach {name value} $entries {
            dict incr count $name
            if {[dict get $count $name] > 1} { append name #[dict get $count $name] }
            lappend result $name $value
        }
    }
    return $result
}

# Entries of one text line, as figures gives them
proc ::runs::text_figures {line} {
    variable number
    set words [regexp -all -inline {\S+} $line]
    set shape {}
    set values {}
    set index 0
    foreach word $words next [concat [lrange $words 1 end] {{}}] {
        regexp {^(.*?)([,:;)]*)$} $word -> core tail
        set time [expr {[string trimright $next ",:;)"] eq "s"}]
        if {[string first / $core] >= 0} {
            lappend shape PATH$tail
        } elseif {[regexp "^$number\$" $core] && !$time} {
            lappend shape @[incr index]$tail
            lappend values $core
        } elseif {[regexp "^$number\$" $core]} {
            lappend shape #$tail
        } else {
            lappend shape $word
        }
    }
    set shape [join $shape]
    if {$index == 0} { return [list $shape 1] }
    set entries {}
    for {set position 1} {$position <= $index} {incr position} {
        lappend entries "$shape @$position" [lindex $values $position-1]
    }
    return $entries
}

# How far a figure may move, from its name: dB and mV by an amount, a code or a
# flag not at all, and anything else by 0.1% of its value. A number of a text
# line is judged by the word after it (dB, mV) or before it (code).
proc ::runs::tolerance {name} {
    regsub {#[0-9]+$} $name {} base
    if {[regexp {^(.*) @([0-9]+)$} $base -> shape position]} {
        set words [split $shape " "]
        set at [lsearch -regexp $words "^@$position\\M"]
        set before [lindex $words $at-1]
        set after [string trimright [lindex $words $at+1] ",:;)"]
        if {$after eq "dB"} { return {absolute 0.02} }
        if {$after eq "mV"} { return {absolute 0.1} }
        if {$before eq "code"} { return {exact 0} }
        return {relative 1e-3}
    }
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
