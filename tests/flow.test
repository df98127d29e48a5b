# Parsers of the flow bench: router, antenna and electrical counts, and the worst slack of a corner

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches flow.tcl]

proc case_text {name} {
    return [read_text [file join $::case_root $name]]
}

# Routing violations

test flow-1.1 {a clean route from the flow reads 0, after an iteration with 2} -body {
    flow_bench::route_violations "" [case_text flow_route_clean.log]
} -result 0

test flow-1.2 {two entries of the report, with the log's count agreeing} -body {
    flow_bench::route_violations [case_text flow_route_two.rpt] \
        "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 2.\n"
} -result 2

test flow-1.3 {a report that disagrees with the log's last count fails} -body {
    flow_bench::route_violations "" "\[INFO DRT-0199\]   Number of violations = 2.\n"
} -returnCodes error -result {flow bench: the router's log counts 2 violations and its report holds 0}

test flow-1.4 {a log without the router's count fails} -body {
    flow_bench::route_violations "" "Complete detail routing.\n"
} -returnCodes error -match glob -result {*holds no count of violations}

test flow-1.5 {a missing report fails} -body {
    bench::file_text [file join $case_root flow_no_such.rpt]
} -returnCodes error -match glob -result {bench: cannot read *flow_no_such.rpt}

# Antenna violations

test flow-2.1 {the flow's clean antenna checks read 0} -body {
    flow_bench::antenna_violations [case_text flow_route_clean.log]
} -result 0

test flow-2.2 {the last check's nets and pins are summed, not the first check's} -body {
    flow_bench::antenna_violations "Found 5 net violations.\nFound 7 pin violations.\nFound 1 net violations.\nFound 2 pin violations.\n"
} -result 3

test flow-2.3 {a log without the pin count fails} -body {
    flow_bench::antenna_violations "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -match glob -result {*no count of antenna pin violations}

# Electrical violations

test flow-3.1 {the flow's final report reads 0} -body {
    flow_bench::electrical_violations [case_text flow_finish.rpt]
} -result 0

test flow-3.2 {slew, fanout and capacitance counts are summed} -body {
    flow_bench::electrical_violations "max slew violation count 4\nmax fanout violation count 2\nmax cap violation count 1\n"
} -result 7

test flow-3.3 {a report without the fanout count fails} -body {
    flow_bench::electrical_violations "max slew violation count 0\nmax cap violation count 0\n"
} -returnCodes error -match glob -result {*0 lines of max fanout violation count*}

test flow-3.4 {a count given twice fails} -body {
    flow_bench::electrical_violations "max slew violation count 0\nmax slew violation count 3\nmax fanout violation count 0\nmax cap violation count 0\n"
} -returnCodes error -match glob -result {*2 lines of max slew violation count*}

# Worst slack of a corner

test flow-4.1 {the fast corner of a flow run: hold is the worse} -body {
    set slack [flow_bench::corner_slack [case_text flow_timing_fast.log]]
    list [dict get $slack setup] [dict get $slack hold] [dict get $slack worst]
} -result {9.5890 0.1356 0.1356}

test flow-4.2 {setup the worse, negative} -body {
    dict get [flow_bench::corner_slack "setup_slack_ns = -0.25\nhold_slack_ns = 0.1\n"] worst
} -result -0.25

test flow-4.3 {hold the worse, negative} -body {
    dict get [flow_bench::corner_slack "setup_slack_ns = 0.1\nhold_slack_ns = -0.25\n"] worst
} -result -0.25

test flow-4.4 {a log without the hold slack fails} -body {
    flow_bench::corner_slack "setup_slack_ns = 9.0\n"
} -returnCodes error -match glob -result {*0 lines of hold_slack_ns*}

test flow-4.5 {a slack that is not a number fails} -body {
    flow_bench::corner_slack "setup_slack_ns = INF\nhold_slack_ns = 0.1\n"
} -returnCodes error -match glob -result {*0 lines of setup_slack_ns*}

# The build that the bench reads

proc flow_files {names {text x}} {
    set folder [new_folder]
    set paths {}
    foreach name $names {
        set path [file join $folder $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend paths $path
    }
    return $paths
}

test flow-5.1 {results newer than every source pass} -body {
    lassign [flow_files {source.sv}] source
    set results [flow_files {6_final.odb 6_final.gds}]
    foreach result $results { file mtime $result [expr {[file mtime $source] + 10}] }
    flow_bench::require_current $results [list $source]
} -result {}

test flow-5.2 {a result older than one source fails} -body {
    lassign [flow_files {config.mk source.sv}] config source
    set results [flow_files {6_final.odb 6_final.gds}]
    file mtime $config [expr {[file mtime $source] + 20}]
    foreach result $results { file mtime $result [expr {[file mtime $source] + 10}] }
    flow_bench::require_current $results [list $source $config]
} -returnCodes error -result "flow bench: 6_final.odb is older than config.mk; build it again with make logic-gds"

test flow-5.3 {a missing or empty result fails} -body {
    lassign [flow_files {source.sv}] source
    lassign [flow_files {6_final.odb} ""] empty
    list [catch {flow_bench::require_current [list [file join [file dirname $source] 6_final.gds]] [list $source]} missing] $missing \
        [catch {flow_bench::require_current [list $empty] [list $source]} problem] $problem
} -result {1 {flow bench: the flow left no 6_final.gds; build it with make logic-gds} 1 {flow bench: the flow left no 6_final.odb; build it with make logic-gds}}

test flow-5.4 {the sources are the RTL and the flow's files without the gate-level generator} -body {
    set sources [lmap path [flow_bench::sources] {file tail $path}]
    list [lindex $sources 0] [expr {"config.mk" in $sources}] [expr {"gates.tcl" in $sources}]
} -result {sar_cal.sv 1 0}

finish
