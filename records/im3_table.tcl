#!/usr/bin/env tclsh
# Each im3 case of make record-im3 against the zero-reflection termination
# Run from the project root: tclsh records/im3_table.tcl SET_FOLDER ...
set record_root [file dirname [file normalize [info script]]]
source [file join $record_root .. benches common.tcl]

namespace eval im3_table {}

# Figures of one set's folders: case -> input -> name -> dBc, where input is
# absorptive, conventional or ideal (the termination, run in the absorptive
# input's folder)
proc im3_table::read_set {set} {
    set figures [dict create]
    set folders [glob -nocomplain -types d [file join $set spec im3 *]]
    if {[llength $folders] == 0} { error "im3 table: $set holds no run folder of the im3 record" }
    foreach folder $folders {
        set name [file tail $folder]
        if {![regexp {im3_case_([123])(?:\.0)?(?:_|$)} $name -> case]} {
            error "im3 table: the run folder $name names no case"
        }
        if {![regexp {im3_record_([12])(?:\.0)?(?:_|$)} $name -> input]} {
            error "im3 table: the run folder $name names no input"
        }
        set input [lindex {absorptive conventional} [expr {$input - 1}]]
        set log [bench::file_text [file join $folder command.log]]
        foreach key {dbc port_dbc} {
            set figure transistors_case${case}_${input}_$key
            dict set figures $case $input $key [dict get [meas::read $log $figure] $figure]
        }
        if {$input eq "absorptive"} {
            set figure transistors_case${case}_ideal_port_dbc
            dict set figures $case ideal port_dbc [dict get [meas::read $log $figure] $figure]
        }
    }
    return $figures
}

# One line a case: the figures in dBc and the terms in dB
proc im3_table::lines {label figures} {
    set lines {}
    foreach case [lsort [dict keys $figures]] {
        foreach input {absorptive conventional ideal} {
            if {![dict exists $figures $case $input]} { error "im3 table: $label case $case has no run with the $input input" }
        }
        set absorptive_out [dict get $figures $case absorptive dbc]
        set absorptive_port [dict get $figures $case absorptive port_dbc]
        set conventional_out [dict get $figures $case conventional dbc]
        set termination [dict get $figures $case ideal port_dbc]
        set terms [im3::against_termination $absorptive_out $absorptive_port $conventional_out $termination]
        lappend lines [format "%s case %d: twin %.2f, ladder port %.2f, ladder output %.2f, termination %.2f dBc; ceiling %.2f, port over termination %.2f, pair's own mixing %.2f, improvement %.2f dB" \
            $label $case $conventional_out $absorptive_port $absorptive_out $termination \
            [dict get $terms ceiling] [dict get $terms port_over_termination] [dict get $terms pair_mixing] \
            [im3::improvement $absorptive_out $conventional_out]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh records/im3_table.tcl SET_FOLDER ..."
        exit 2
    }
    if {[catch {
        foreach set $argv {
            puts [join [im3_table::lines [file tail $set] [im3_table::read_set $set]] \n]
        }
    } problem]} {
        puts stderr $problem
        exit 1
    }
}
