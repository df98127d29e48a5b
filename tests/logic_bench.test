# Parsers and runs of the logic bench: summary counts, planned counts, compile and run failures

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches logic.tcl]

# Summary lines

test logic-bench-1.1 {counts of a testbench's summary} -body {
    set log "FAIL at 2276.0 ns, threshold 0: ends at 11111\nchecks = 1696\nfailures = 3\n"
    list [logic_bench::summary $log checks] [logic_bench::summary $log failures]
} -result {1696 3}

test logic-bench-1.2 {a count with leading zeros reads in decimal} -body {
    logic_bench::summary "unknowns = 010\n" unknowns
} -result 10

test logic-bench-1.3 {a missing summary line fails} -body {
    logic_bench::summary "checks = 1696\n" failures
} -returnCodes error -result {logic bench: 0 lines of failures, not one}

test logic-bench-1.4 {a summary line given twice fails} -body {
    logic_bench::summary "failures = 0\nfailures = 4\n" failures
} -returnCodes error -result {logic bench: 2 lines of failures, not one}

test logic-bench-1.5 {garbled counts fail} -body {
    set problems {}
    foreach value {3x -1 {} 1.5 x} {
        lappend problems [catch {logic_bench::summary "failures = $value\n" failures}]
    }
    set problems
} -result {1 1 1 1 1}

test logic-bench-1.6 {a count below or above the plan fails} -body {
    list [catch {logic_bench::expect_count "checks = 1695\n" checks 1696} problem] $problem \
        [catch {logic_bench::expect_count "checks = 1697\n" checks 1696}] \
        [logic_bench::expect_count "checks = 1696\n" checks 1696]
} -result {1 {logic bench: checks = 1695 where 1696 are planned} 1 1696}

# Runs

test logic-bench-2.1 {the project's logic passes every check of both testbenches} -body {
    set folder [new_folder]
    set bench [logic_bench::simulate $folder testbench sar_cal_tb {rtl/sar_cal.sv rtl/sar_cal_tb.sv}]
    set reset [logic_bench::simulate $folder reset sar_cal_reset_tb {rtl/sar_cal.sv rtl/sar_cal_reset_tb.sv}]
    list [logic_bench::summary $bench checks] [logic_bench::summary $bench failures] \
        [logic_bench::summary $reset samples] [logic_bench::summary $reset unknowns]
} -result {2882 0 10000 0}

test logic-bench-2.2 {a compile error fails the run} -body {
    set folder [new_folder]
    set channel [open [file join $folder broken.sv] w]
    puts $channel "module broken; initial begin \$display(\"failures = 0\") end endmodule"
    close $channel
    logic_bench::simulate $folder broken broken [list [file join $folder broken.sv]]
} -returnCodes error -match glob -result {logic bench: iverilog failed*}

test logic-bench-2.3 {a testbench that stops on a fatal error fails the run} -body {
    set folder [new_folder]
    set channel [open [file join $folder fatal.sv] w]
    puts $channel "module fatal; initial begin \$display(\"failures = 0\"); \$fatal(1); end endmodule"
    close $channel
    logic_bench::simulate $folder fatal fatal [list [file join $folder fatal.sv]]
} -returnCodes error -match glob -result {logic bench: vvp failed*}

finish
