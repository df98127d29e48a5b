# Log parser and runs of the gate-level bench: counts, plans, unknown outputs, cut and missing logs

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches gate_level.tcl]

set good_log {VCD info: none
checks = 10
failures = 0
samples = 1500
unknown_samples = 0
rtl/sar_cal_gates_tb.sv:211: $finish called at 1786000 (1ps)
}

proc errors_of {log} {
    return [dict get [gate_level::results $log] errors]
}

# Logs

test gate-level-1.1 {a clean run's log reads no errors} -body {
    set counts [gate_level::results $good_log]
    list [dict get $counts checks] [dict get $counts samples] [dict get $counts errors]
} -result {10 1500 0}

test gate-level-1.2 {samples with an unknown output count as errors} -body {
    errors_of "unknown output 51.5 ns after EN fell: CODE 1x000 DONE 0 CMP_EN 0 SENSE_EN 0
checks = 10\nfailures = 0\nsamples = 1500\nunknown_samples = 37\n"
} -result 37

test gate-level-1.3 {failed checks and unknown samples are added} -body {
    errors_of "FAIL at 1426.0 ns: search ended at CODE 11111, not 01101
checks = 10\nfailures = 2\nsamples = 1500\nunknown_samples = 3\n"
} -result 5

test gate-level-1.4 {a log cut before its last summary lines fails} -body {
    errors_of [string range $good_log 0 [string first samples $good_log]-1]
} -returnCodes error -result {gate-level bench: 0 lines of samples, not one}

test gate-level-1.5 {a missing log fails} -body {
    gate_level::read_log [file join [new_folder] gates.log]
} -returnCodes error -match glob -result {gate-level bench: no log at */gates.log}

test gate-level-1.6 {a count off its plan fails} -body {
    list [catch {errors_of [string map {"checks = 10" "checks = 9"} $good_log]} problem] $problem \
        [catch {errors_of [string map {"samples = 1500" "samples = 1501"} $good_log]} problem] $problem
} -result {1 {gate-level bench: checks = 9 where 10 are planned} 1 {gate-level bench: samples = 1501 where 1500 are planned}}

test gate-level-1.7 {a summary line given twice or garbled fails} -body {
    list [catch {errors_of "$good_log\nfailures = 1\n"} problem] $problem \
        [catch {errors_of [string map {"failures = 0" "failures = x"} $good_log]} problem] $problem
} -result {1 {gate-level bench: 2 lines of failures, not one} 1 {gate-level bench: failures 'x' is not a count}}

# Runs

# The testbench runs as well on the RTL in place of the flow's netlist, which
# needs no flow build.
test gate-level-2.1 {the testbench passes on the RTL} -body {
    set log [gate_level::read_log [gate_level::simulate [new_folder] [file join $project_root rtl sar_cal.sv]]]
    dict get [gate_level::results $log] errors
} -result 0

test gate-level-2.2 {the planted inverted decision fails the search, on a copy of the RTL} -body {
    set folder [new_folder]
    file mkdir [file join $folder rtl]
    file copy [file join $project_root rtl sar_cal.sv] [file join $folder rtl]
    exec patch -d $folder -p1 -s < [file join $project_root tests faults search_decision_inverted.patch]
    set log [gate_level::read_log [gate_level::simulate $folder [file join $folder rtl sar_cal.sv]]]
    list [dict get [gate_level::results $log] errors] \
        [regexp -line {^FAIL .*search ended at CODE 11111, not 01101$} $log]
} -result {7 1}

test gate-level-2.3 {a missing netlist fails} -body {
    gate_level::simulate [new_folder] [file join $project_root build no_such_folder 6_final.v]
} -returnCodes error -match glob -result {gate-level bench: */no_such_folder/6_final.v is missing}

finish
