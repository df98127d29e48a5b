#!/usr/bin/env tclsh
# Code and DONE of the clock record's calibrations, one line per corner and CLK period
# Run from the project root: tclsh records/clock_table.tcl build/record/clock
set record_root [file dirname [file normalize [info script]]]
source [file join $record_root .. benches common.tcl]
source [file join $record_root lib clock.tcl]

if {[llength $argv] != 1} { error "usage: tclsh records/clock_table.tcl RECORD_FOLDER" }
set record [lindex $argv 0]

# The code and DONE that a run's calibration record holds, read as the benches read them
proc read_run {folder} {
    set why [clock_record::failure [bench::file_text [file join $folder command.log]]]
    if {$why ne ""} { return [dict create calibrated 0 why $why] }
    set vectors {time v(done) v(code0) v(code1) v(code2) v(code3) v(code4)}
    set record [table::read [file join $folder calibration.dat] $vectors]
    set vdd [bench::deck_param [file join $folder header.spice] vdd]
    set end [lindex [dict get $record time] end]
    set state [bench::logic_state $record [expr {$end - 1e-9}] $vdd]
    return [dict create calibrated [bench::calibrated $state] code [dict get $state code] \
        done_ns [dict get $state done_ns] why [dict get $state why]]
}

set rows {}
set folders [lsort [glob -nocomplain -types d [file join $record * spec power *]]]
if {![llength $folders]} { error "clock_table: no power runs under $record" }
foreach folder $folders {
    lappend rows [clock_record::run_name [file tail $folder]] [read_run $folder]
}

set enable [bench::deck_param [file join $bench::root benches calibration.inc] ten]
set summary [clock_record::summary $rows $enable]
puts [format "%-12s %9s %5s %9s %14s  %s" corner "CLK (MHz)" code "DONE (ns)" "after EN (CLK)" "code as at the slowest CLK"]
foreach line [dict get $summary lines] {
    set head [format "%-12s %9.4g" [dict get $line corner] [dict get $line mhz]]
    if {![dict get $line calibrated]} {
        puts "$head  not calibrated: [dict get $line why]"
        continue
    }
    set same [dict get {1 yes 0 no {} {}} [dict get $line same]]
    puts [format "%s %5d %9.1f %14.2f  %s" $head [dict get $line code] [dict get $line done_ns] \
        [dict get $line cycles] $same]
}
# A code that moves with CLK means the range is not verified there
set moved 0
foreach line [dict get $summary lines] {
    if {[dict get $line calibrated] && [dict get $line same] eq "0"} { incr moved }
}
puts "runs that did not calibrate: [dict get $summary failed]"
puts "runs whose code differs from the slowest CLK's: $moved"
if {[dict get $summary failed] || $moved} { exit 1 }
