#!/usr/bin/env tclsh
# Calibrated codes, gain and headroom of the range record, one line per corner and IREF
# Run from the project root: tclsh records/range_table.tcl build/record/range
set record_root [file dirname [file normalize [info script]]]
source [file join $record_root .. benches common.tcl]
source [file join $record_root lib range.tcl]

if {[llength $argv] != 1} { error "usage: tclsh records/range_table.tcl RECORD_FOLDER" }
set record [lindex $argv 0]

set rows {}
set folders [lsort [glob -nocomplain -types d [file join $record * spec sparam *]]]
if {![llength $folders]} { error "range_table: no sparam runs under $record" }
foreach folder $folders {
    set run [range::run_name [file tail $folder]]
    set result [range::read_log [bench::file_text [file join $folder command.log]]]
    lappend rows $run $result
}

set summary [range::summary $rows]
puts [format "%-12s %5s %4s %7s %9s %14s %14s  %s" corner iref runs nominal codes "gain (dB)" "headroom (mV)" device]
foreach line [dict get $summary lines] {
    set gains "none"
    set margin "none"
    set device ""
    if {[dict exists $line gain_min]} {
        set gains [format "%.3f..%.3f" [dict get $line gain_min] [dict get $line gain_max]]
        set margin [format %.1f [dict get $line headroom_mv]]
        set device [dict get $line device]
    }
    puts [format "%-12s %5s %4d %7d %4d..%-3d %14s %14s  %s" [dict get $line corner] [dict get $line iref] \
        [dict get $line runs] [dict get $line nominal] [dict get $line code_min] [dict get $line code_max] \
        $gains $margin $device]
    if {[dict get $line failed]} { puts "  [dict get $line failed] runs did not calibrate" }
}
puts "runs outside codes $range::low to $range::high or not calibrated: [dict get $summary outside]"
