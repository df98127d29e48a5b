# Figures and CPU time of the run folders of one signoff run of a configuration
#   tclsh records/ci_record.tcl figures RUNS         every printed figure, a line each
#   tclsh records/ci_record.tcl compare TABLE RUNS   figures against a table that figures wrote
#   tclsh records/ci_record.tcl cpu RUNS             CPU seconds of every run and of every bench
# RUNS is signoff's folder of the configuration, such as build/signoff/inabsorb.
lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require inabsorb::runs 1.0

# Run folders of the spec check, as bench/run, and those of the faults check
# under faults/FAULT/, as faults/FAULT/bench/run
proc run_folders {runs} {
    set spec [file join $runs spec]
    if {![file isdirectory $spec]} { error "ci_record: $runs holds no spec check" }
    set folders {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            lappend folders [file tail $bench]/[file tail $run] $run
        }
    }
    if {[llength $folders] == 0} { error "ci_record: $spec holds no run folder" }
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $runs faults] *]] {
        foreach run [cpu_folders $fault] {
            set relative [string range $run [string length $fault/] end]
            lappend folders faults/[file tail $fault]/$relative $run
        }
    }
    return $folders
}

# Folders below folder that hold a CPU time, at any depth, in order
proc cpu_folders {folder} {
    set found {}
    if {[llength [glob -nocomplain -directory $folder *.cpu]]} { lappend found $folder }
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[cpu_folders $child]
    }
    return $found
}

# The output that holds a run's figures: a command bench's, or a deck's post
proc figure_text {folder} {
    foreach name {command.log post.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set channel [open $path]
            set text [read $channel]
            close $channel
            return $text
        }
    }
    error "ci_record: $folder holds no command.log or post.log"
}

proc spec_figures {runs} {
    set result [dict create]
    foreach {run folder} [run_folders $runs] {
        if {[string match faults/* $run]} { continue }
        dict set result $run [runs::figures [figure_text $folder]]
    }
    return $result
}

proc read_table {path} {
    if {![file readable $path]} { error "ci_record: cannot read $path" }
    set channel [open $path]
    set result [dict create]
    set count 0
    foreach line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} { continue }
        set fields [split $line \t]
        if {[llength $fields] != 3} { error "ci_record: '$line' of $path is not run, name and value" }
        dict set result [lindex $fields 0] [lindex $fields 1] [lindex $fields 2]
        incr count
    }
    close $channel
    if {$count == 0} { error "ci_record: $path holds no figure" }
    return $result
}

proc command_figures {runs} {
    foreach {run figures} [spec_figures $runs] {
        foreach {name value} $figures { puts "$run\t$name\t$value" }
    }
}

proc command_compare {table runs} {
    set before [read_table $table]
    set lines [runs::compare $before [spec_figures $runs]]
    foreach line $lines {
        lassign $line run name was now verdict
        puts [format "%-8s %-32s %-28s %14s %14s" $verdict $run $name $was $now]
    }
    set compared [dict size $before]
    if {[llength $lines]} {
        puts "[llength $lines] figures moved, missing or added, over $compared runs"
        exit 1
    }
    puts "every figure of $compared runs within its tolerance"
}

proc command_cpu {runs} {
    set totals [dict create]
    set runs_of [dict create]
    foreach {run folder} [run_folders $runs] {
        set seconds [runs::folder_seconds $folder]
        puts [format "%-44s %9.1f" $run $seconds]
        set group [lindex [split $run /] 0]
        dict incr runs_of $group
        dict set totals $group [expr {[dict exists $totals $group] ? [dict get $totals $group] + $seconds : $seconds}]
    }
    puts ""
    set sum 0.0
    foreach group [lsort [dict keys $totals]] {
        set seconds [dict get $totals $group]
        puts [format "%-12s %4d runs %9.1f s" $group [dict get $runs_of $group] $seconds]
        set sum [expr {$sum + $seconds}]
    }
    puts [format "%-12s %9s %9.1f s" all "" $sum]
}

set usage "usage: tclsh records/ci_record.tcl figures RUNS | compare TABLE RUNS | cpu RUNS"
switch -- [lindex $argv 0]/$argc {
    figures/2 { command_figures [lindex $argv 1] }
    compare/3 { command_compare [lindex $argv 1] [lindex $argv 2] }
    cpu/2 { command_cpu [lindex $argv 1] }
    default {
        puts stderr $usage
        exit 2
    }
}
