# Code and DONE of the clock record, from its power runs' folders

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require inabsorb::clock 1.0

# Run names and periods

test clock-1.1 {the corner and CLK period of a run folder} -body {
    list [clock_record::run_name tt_tclk_50n] [clock_record::run_name ss_hot_bcs_tclk_25n]
} -result {{corner tt period 50n} {corner ss_hot_bcs period 25n}}

test clock-1.2 {a folder that is no run of the record fails} -body {
    list [catch {clock_record::run_name tt_iref_45u} one] $one \
        [catch {clock_record::run_name tt_tclk_}] [catch {clock_record::run_name tt_tclk_25x}]
} -result {1 {clock_record::run_name: 'tt_iref_45u' is not a run of the clock record} 1 1}

test clock-1.3 {periods in seconds, and a garbled or zero period fails} -body {
    list [clock_record::seconds 25n] [clock_record::seconds 50n] [clock_record::seconds 0.05u] \
        [catch {clock_record::seconds 0n} zero] [catch {clock_record::seconds -25n}] [catch {clock_record::seconds abc}]
} -match within -result {{2.5e-8 5e-8 5e-8 1 1 1} 1e-20}

test clock-1.4 {a period without a unit is in seconds} -body {
    clock_record::seconds 25
} -result 25.0

# Failures

test clock-2.1 {a stopped run gives the line that the bench stopped with, a finished one none} -body {
    set stopped "bench: ngspice reported 'Error' on calibration.sp (see run/calibration.log)
    while executing
\"error \"bench: ngspice reported '\$pattern' on \[file tail \$deck\] (see \$log)\"\""
    set railed "code = 31\npower: calibration failed (the search ended at the range end, code 31), so no figure is printed\n"
    list [clock_record::failure $stopped] [clock_record::failure $railed] \
        [clock_record::failure "code = 11\np_mw = 15.337\np_uncal_mw = 19.186\n"]
} -result {{bench: ngspice reported 'Error' on calibration.sp (see run/calibration.log)} {power: calibration failed (the search ended at the range end, code 31), so no figure is printed} {}}

# Summary

proc run {corner period} { return [dict create corner $corner period $period] }
proc found {code done_ns} { return [dict create calibrated 1 code $code done_ns $done_ns why ""] }

test clock-3.1 {corners in the record's order, the slowest clock first, whichever order the runs come in} -body {
    set pairs [list [list [run ff_hot 25n] [found 13 436.5]] [list [run tt 25n] [found 11 436.37]] \
        [list [run tt 50n] [found 11 711.41]] [list [run ff_hot 50n] [found 13 711.8]] \
        [list [run ff_cold_wcs 50n] [found 6 711.3]] [list [run ff_cold_wcs 25n] [found 5 436.2]]]
    set results {}
    foreach order [list $pairs [lreverse $pairs]] {
        set summary [clock_record::summary [concat {*}$order] 150e-9]
        lappend results [dict get $summary failed] [lmap line [dict get $summary lines] {
            list [dict get $line corner] [format %.0f [dict get $line mhz]] [dict get $line code] [dict get $line same]
        }]
    }
    set results
} -result {0 {{tt 20 11 1} {tt 40 11 1} {ff_cold_wcs 20 6 1} {ff_cold_wcs 40 5 0} {ff_hot 20 13 1} {ff_hot 40 13 1}} 0 {{tt 20 11 1} {tt 40 11 1} {ff_cold_wcs 20 6 1} {ff_cold_wcs 40 5 0} {ff_hot 20 13 1} {ff_hot 40 13 1}}}

test clock-3.2 {DONE in CLK periods after EN, at each clock} -body {
    set summary [clock_record::summary [list [run tt 50n] [found 11 711.41] [run tt 25n] [found 11 436.37]] 150e-9]
    lmap line [dict get $summary lines] { dict get $line cycles }
} -match within -result {{11.2282 11.4548} 1e-4}

test clock-3.3 {a failed run is counted and leaves the codes of the other clock without a reference} -body {
    set rows [list [run tt 50n] [dict create calibrated 0 why "bench: ngspice reported 'Error' on calibration.sp"] \
        [run tt 25n] [found 11 436.37]]
    set summary [clock_record::summary $rows 150e-9]
    list [dict get $summary failed] [lmap line [dict get $summary lines] {
        list [dict get $line calibrated] [dict exists $line code] [expr {[dict exists $line same] ? [dict get $line same] : "-"}]
    }]
} -result {1 {{0 0 -} {1 1 {}}}}

test clock-3.4 {a garbled period fails the summary} -body {
    list [catch {clock_record::summary [list [run tt 25ns] [found 11 436.37]] 150e-9} message] $message
} -result {1 {clock_record::seconds: '25ns' is not a CLK period}}

# The table script on a record of two runs

proc write_run {folder done_from code} {
    file mkdir $folder
    set channel [open [file join $folder calibration.dat] w]
    puts $channel " time v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsupply)"
    foreach time {0 1e-7 2e-7 3e-7 4e-7 5e-7 6e-7 7e-7 8e-7 8.5e-7} {
        set done [expr {$time >= $done_from ? 1.2 : 0.0}]
        set bits {}
        for {set bit 0} {$bit < 5} {incr bit} { lappend bits [expr {$code & (1 << $bit) ? 1.2 : 0.0}] }
        puts $channel " $time $done [join $bits] -0.0128"
    }
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel "* tt\n.temp 27\n.param vdd=1.2"
    close $channel
    set channel [open [file join $folder command.log] w]
    puts $channel "code = $code\np_mw = 15.337"
    close $channel
}

test clock-4.1 {the table gives every run's code and DONE, and fails on a run that did not calibrate} -setup {
    set record [makeDirectory clock_record]
    write_run [file join $record tt spec power tt_tclk_50n] 7e-7 11
    write_run [file join $record tt spec power tt_tclk_25n] 4e-7 11
    write_run [file join $record ff_cold_wcs spec power ff_cold_wcs_tclk_25n] 1 6
} -body {
    set status [catch {exec tclsh [file join $project_root records clock_table.tcl] $record 2>@1} output]
    list $status [lrange [split $output \n] 1 end]
} -cleanup {
    removeDirectory clock_record
} -match glob -result {1 {{tt*20*11*700.0*11.00*yes} {tt*40*11*400.0*10.00*yes} {ff_cold_wcs*40*not calibrated: DONE never rose} {runs that did not calibrate: 1} *}}

test clock-4.3 {a code that moves with CLK fails the table, and only that run is counted} -setup {
    set record [makeDirectory clock_record]
    write_run [file join $record ss_cold_hv spec power ss_cold_hv_tclk_50n] 7e-7 14
    write_run [file join $record ss_cold_hv spec power ss_cold_hv_tclk_30n] 5e-7 13
    write_run [file join $record tt spec power tt_tclk_50n] 7e-7 11
    write_run [file join $record tt spec power tt_tclk_30n] 5e-7 11
} -body {
    set status [catch {exec tclsh [file join $project_root records clock_table.tcl] $record 2>@1} output]
    list $status [lrange [split $output \n] end-2 end-1]
} -cleanup {
    removeDirectory clock_record
} -result {1 {{runs that did not calibrate: 0} {runs whose code differs from the slowest CLK's: 1}}}

test clock-4.2 {a run folder without its calibration record stops the table} -setup {
    set record [makeDirectory clock_record]
    write_run [file join $record tt spec power tt_tclk_50n] 7e-7 11
    file delete [file join $record tt spec power tt_tclk_50n calibration.dat]
} -body {
    catch {exec tclsh [file join $project_root records clock_table.tcl] $record 2>@1} output
    string match "*calibration.dat*" $output
} -cleanup {
    removeDirectory clock_record
} -result 1

finish
