# Codes of the range record from the sparam bench's logs, and their summary

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require inabsorb::range 1.0

proc sparam_log {code gain headroom {device "xcore.x2 (pair M1a)"}} {
    return "code = $code
gain_db = $gain
s11_band_db = -19.551
headroom_mv = $headroom
least headroom on $device
gain_uncal_db = 8.772
"
}

# Run names

test range-1.1 {a nominal run and a sample} -body {
    list [range::run_name ss_hot_bcs_iref_45u] [range::run_name ff_cold_wcs_iref_55u_sample_10]
} -result {{corner ss_hot_bcs iref 45u sample {}} {corner ff_cold_wcs iref 55u sample 10}}

test range-1.2 {a folder that is no run of the record fails} -body {
    list [catch {range::run_name tt_sample_3} one] $one [catch {range::run_name ss_hot_iref__sample_2} two]
} -result {1 {range::run_name: 'tt_sample_3' is not a run of the range record} 1}

# One log

test range-2.1 {the code, gain, headroom and device of a calibrated run} -body {
    range::read_log [sparam_log 21 7.533 72.4]
} -result {calibrated 1 code 21 gain_db 7.533 headroom_mv 72.4 device {xcore.x2 (pair M1a)} why {}}

test range-2.2 {a railed search gives its code and reason, and no figures} -body {
    range::read_log "code = 31\nsparam: calibration failed (the search ended at the range end, code 31), so no figure is printed\n"
} -result {calibrated 0 code 31 why {the search ended at the range end, code 31}}

test range-2.3 {a log with no code, or two, fails} -body {
    list [catch {range::read_log "gain_db = 7.5\n"} one] $one \
        [catch {range::read_log "code = 3\n[sparam_log 4 7.5 60]"} two] $two
} -result {1 {range::read_log: the log holds 0 codes, not one} 1 {range::read_log: the log holds 2 codes, not one}}

test range-2.4 {a garbled gain or a missing device fails} -body {
    list [catch {range::read_log [sparam_log 12 nan 60]}] \
        [catch {range::read_log [string map {{least headroom on xcore.x2 (pair M1a)} {}} [sparam_log 12 7.5 60]]} two] $two
} -result {1 1 {range::read_log: the log names no device for the headroom}}

# Summary

proc run {corner iref sample} { return [dict create corner $corner iref $iref sample $sample] }

test range-3.1 {least and greatest code and gain, and the least headroom, whichever order the runs come in} -body {
    set a [list [run tt 50u ""] [range::read_log [sparam_log 11 8.108 192.7 xcore.x176]]]
    set b [list [run tt 50u 1] [range::read_log [sparam_log 13 8.201 150.5 xcore.x2]]]
    set c [list [run tt 50u 2] [range::read_log [sparam_log 9 7.950 210.0 xcore.x80]]]
    set results {}
    foreach rows [list [concat $a $b $c] [concat $c $b $a]] {
        set line [lindex [dict get [range::summary $rows] lines] 0]
        lappend results [dict get $line nominal] [dict get $line code_min] [dict get $line code_max] \
            [dict get $line gain_min] [dict get $line gain_max] [dict get $line headroom_mv] [dict get $line device]
    }
    set results
} -result {11 9 13 7.950 8.201 150.5 xcore.x2 11 9 13 7.950 8.201 150.5 xcore.x2}

test range-3.2 {codes 3 and 28 are inside, 2, 29 and a failed search are counted outside} -body {
    set rows [list [run tt 50u ""] [range::read_log [sparam_log 3 7.9 100]] \
        [run tt 50u 1] [range::read_log [sparam_log 28 8.0 100]] \
        [run ss_hot 45u ""] [range::read_log [sparam_log 2 7.0 100]] \
        [run ss_hot 45u 1] [range::read_log [sparam_log 29 7.1 100]] \
        [run ss_hot 45u 2] [range::read_log "code = 0\nsparam: calibration failed (the search ended at the range end, code 0), so no figure is printed\n"]]
    set summary [range::summary $rows]
    list [dict get $summary outside] [dict get [lindex [dict get $summary lines] 1] failed] \
        [dict get [lindex [dict get $summary lines] 1] code_min]
} -result {3 1 0}

test range-3.3 {a corner without its nominal run fails} -body {
    range::summary [list [run tt 45u 1] [range::read_log [sparam_log 12 8.0 100]]]
} -returnCodes error -result {range::summary: tt at 45u has no nominal run}

finish
