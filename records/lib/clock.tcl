# Code and DONE of the clock record's calibrations, one line per corner and CLK period

package require Tcl 8.6
package provide inabsorb::clock 1.0

namespace eval ::clock_record {
    namespace export run_name seconds failure summary
    variable corners {tt ss_hot ss_hot_bcs ss_cold_hv ff_cold_wcs}
}

# Corner and CLK period of a run folder's name, such as ss_hot_bcs_tclk_25n
proc ::clock_record::run_name {name} {
    if {![regexp {^([a-z][a-z0-9_]*?)_tclk_([0-9.]+[pnu]?)$} $name -> corner period]} {
        error "clock_record::run_name: '$name' is not a run of the clock record"
    }
    return [dict create corner $corner period $period]
}

# A period such as 25n in seconds
proc ::clock_record::seconds {period} {
    set scale {p 1e-12 n 1e-9 u 1e-6}
    if {![regexp {^([0-9]+(?:\.[0-9]*)?)([pnu]?)$} $period -> number unit] || $number <= 0} {
        error "clock_record::seconds: '$period' is not a CLK period"
    }
    return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
}

# Why a run failed, from the first line of its command log that the bench wrote
# as it stopped, or "" for a run that did not stop
proc ::clock_record::failure {text} {
    foreach line [split $text \n] {
        if {[regexp {^(?:bench|power): \S} $line]} { return [string trim $line] }
    }
    return ""
}

# Table lines from {run result} pairs, corner by corner in the record's order and
# from the slowest clock up, with DONE in CLK periods after EN at enable seconds.
# A result holds calibrated and why, and a calibrated one code and done_ns too.
# A line says whether its code is the one found at the corner's slowest clock,
# or holds "" there when that run did not calibrate.
proc ::clock_record::summary {rows enable} {
    variable corners
    set groups [dict create]
    foreach {run result} $rows {
        dict lappend groups [dict get $run corner] [list [seconds [dict get $run period]] $result]
    }
    set order {}
    foreach corner $corners {
        if {[dict exists $groups $corner]} { lappend order $corner }
    }
    foreach corner [lsort [dict keys $groups]] {
        if {$corner ni $order} { lappend order $corner }
    }

    set lines {}
    set failed 0
    foreach corner $order {
        set reference ""
        set first 1
        foreach pair [lsort -real -decreasing -index 0 [dict get $groups $corner]] {
            lassign $pair period result
            set line [dict create corner $corner mhz [expr {1e-6 / $period}] \
                calibrated [dict get $result calibrated] why [dict get $result why]]
            if {[dict get $result calibrated]} {
                set code [dict get $result code]
                set done_ns [dict get $result done_ns]
                if {$first} { set reference $code }
                dict set line code $code
                dict set line done_ns $done_ns
                dict set line cycles [expr {($done_ns * 1e-9 - $enable) / $period}]
                dict set line same [expr {$reference eq "" ? "" : $code == $reference}]
            } else {
                incr failed
            }
            set first 0
            lappend lines $line
        }
    }
    return [dict create lines $lines failed $failed]
}
