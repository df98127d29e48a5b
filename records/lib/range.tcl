# Calibrated codes of the range record, read from the sparam bench's run logs

package require Tcl 8.6
package provide inabsorb::range 1.0
package require inabsorb::meas 1.0

namespace eval ::range {
    namespace export run_name read_log summary
    variable low 3
    variable high 28
}

# Corner, reference current and sample of a run folder's name, such as
# ss_hot_bcs_iref_45u_sample_3; the nominal draw has no sample
proc ::range::run_name {name} {
    if {![regexp {^([a-z][a-z0-9_]*?)_iref_([0-9.]+[pnum]?)(?:_sample_([0-9]+))?$} $name -> corner iref sample]} {
        error "range::run_name: '$name' is not a run of the range record"
    }
    return [dict create corner $corner iref $iref sample $sample]
}

# Code, gain and headroom that one sparam run printed, or the reason it printed none
proc ::range::read_log {text} {
    set codes [regexp -all -inline -line {^code = ([0-9]+)$} $text]
    if {[llength $codes] != 2} {
        error "range::read_log: the log holds [expr {[llength $codes] / 2}] codes, not one"
    }
    set code [lindex $codes 1]
    if {[regexp -line {^sparam: calibration failed \((.*)\), so no figure is printed$} $text -> why]} {
        return [dict create calibrated 0 code $code why $why]
    }
    set figures [meas::read $text {gain_db headroom_mv}]
    if {![regexp -line {^least headroom on (\S.*)$} $text -> device]} {
        error "range::read_log: the log names no device for the headroom"
    }
    return [dict create calibrated 1 code $code gain_db [dict get $figures gain_db] \
        headroom_mv [dict get $figures headroom_mv] device $device why ""]
}

# One line per corner and reference current: the nominal code, the least and
# greatest code and gain over every draw, and the least headroom with its device.
# rows is a list of {run result} pairs from run_name and read_log.
proc ::range::summary {rows} {
    variable low
    variable high
    set groups [dict create]
    foreach {run result} $rows {
        dict lappend groups [list [dict get $run corner] [dict get $run iref]] [list $run $result]
    }
    set lines {}
    set outside 0
    foreach key [dict keys $groups] {
        set nominal ""
        set codes {}
        set gains {}
        set least ""
        set device ""
        set failed 0
        foreach pair [dict get $groups $key] {
            lassign $pair run result
            set code [dict get $result code]
            lappend codes $code
            if {[dict get $run sample] eq ""} { set nominal $code }
            if {$code < $low || $code > $high || ![dict get $result calibrated]} { incr outside }
            if {![dict get $result calibrated]} {
                incr failed
                continue
            }
            lappend gains [dict get $result gain_db]
            set margin [dict get $result headroom_mv]
            if {$least eq "" || $margin < $least} {
                set least $margin
                set device [dict get $result device]
            }
        }
        if {$nominal eq ""} { error "range::summary: [join $key { at }] has no nominal run" }
        set line [dict create corner [lindex $key 0] iref [lindex $key 1] runs [llength $codes] \
            nominal $nominal code_min [tcl::mathfunc::min {*}$codes] code_max [tcl::mathfunc::max {*}$codes] \
            failed $failed]
        if {[llength $gains]} {
            dict set line gain_min [tcl::mathfunc::min {*}$gains]
            dict set line gain_max [tcl::mathfunc::max {*}$gains]
            dict set line headroom_mv $least
            dict set line device $device
        }
        lappend lines $line
    }
    return [dict create lines $lines outside $outside]
}
