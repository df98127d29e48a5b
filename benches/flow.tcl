# Calibration logic through the stock OpenROAD flow: routing violations and worst slack at each Liberty corner

source [file join [file dirname [info script]] common.tcl]

namespace eval flow_bench {
    variable root $bench::root
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# The one value of a line "prefix N" (or "prefix = N"), which must appear exactly once
proc flow_bench::single {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] != 2} {
        error "flow bench: [expr {[llength $found] / 2}] lines of $what, not one"
    }
    return [lindex $found 1]
}

# Entries of the detailed router's DRC report. The router's log ends with its own
# count, and the two must agree, so that a report in a new format cannot read as clean.
proc flow_bench::route_violations {report log} {
    set entries [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "flow bench: the router's log holds no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $entries} {
        error "flow bench: the router's log counts $last violations and its report holds $entries"
    }
    return $entries
}

# Net and pin violations of the last antenna check in the router's log, the one
# after the last repair
proc flow_bench::antenna_violations {log} {
    set total 0
    foreach kind {net pin} {
        set counts [regexp -all -inline -line "Found (\[0-9\]+) $kind violations\\.?\\s*\$" $log]
        if {[llength $counts] == 0} {
            error "flow bench: the router's log holds no count of antenna $kind violations"
        }
        incr total [lindex $counts end]
    }
    return $total
}

# Slew, capacitance and fanout violations of the flow's final report
proc flow_bench::electrical_violations {report} {
    set total 0
    foreach kind {slew fanout cap} {
        incr total [flow_bench::single $report "^max $kind violation count (\[0-9\]+)\\s*\$" \
            "max $kind violation count"]
    }
    return $total
}

# Worst setup and hold slack of one corner's timing log, and the worse of the two
proc flow_bench::corner_slack {log} {
    variable number
    set result {}
    foreach check {setup hold} {
        set value [flow_bench::single $log "^${check}_slack_ns = ($number)\\s*\$" "${check}_slack_ns"]
        if {![string is double -strict $value]} {
            error "flow bench: ${check}_slack_ns '$value' is not a number"
        }
        dict set result $check $value
    }
    dict set result worst [expr {min([dict get $result setup], [dict get $result hold])}]
    return $result
}

proc flow_bench::run {command log} {
    if {[catch {exec {*}$command >& $log < /dev/null} problem]} {
        set lines [split [bench::file_text $log] \n]
        error "flow bench: [lindex $command 0] failed ($problem):\n[join [lrange $lines end-30 end] \n]"
    }
}

# Sources of the flow's build, as the Makefile's rule for build/flow lists them
proc flow_bench::sources {} {
    variable root
    set sources [list [file join $root rtl sar_cal.sv]]
    foreach file [lsort [glob -directory [file join $root flow] *]] {
        if {[file tail $file] ne "gates.tcl"} { lappend sources $file }
    }
    return $sources
}

# A result older than a source is an earlier flow's
proc flow_bench::require_current {results sources} {
    foreach result $results {
        if {![file isfile $result] || [file size $result] == 0} {
            error "flow bench: the flow left no [file tail $result]; build it with make logic-gds"
        }
        foreach source $sources {
            if {[file mtime $source] > [file mtime $result]} {
                error "flow bench: [file tail $result] is older than [file tail $source]; build it again with make logic-gds"
            }
        }
    }
}

proc flow_bench::main {} {
    variable root
    variable corners
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists ::env($name)]} { error "flow bench: $name is not set" }
    }

    # The flow's build in build/flow is the one that the macro places, so the
    # bench judges that build and does not run the flow again.
    set work [file join $root build flow]
    set design [file join ihp-sg13g2 sar_cal base]
    set results [file join $work results $design]
    set reports [file join $work reports $design]
    set logs [file join $work logs $design]
    flow_bench::require_current [lmap result {6_final.odb 6_final.spef 6_final.gds 6_final.v} {
        file join $results $result
    }] [flow_bench::sources]
    puts "flow: the build of make logic-gds, log in [file join $work flow.log]"

    set route [flow_bench::route_violations [bench::file_text [file join $reports 5_route_drc.rpt]] \
        [bench::file_text [file join $logs 5_2_route.log]]]
    set antenna [flow_bench::antenna_violations [bench::file_text [file join $logs 5_2_route.log]]]
    set electrical [flow_bench::electrical_violations [bench::file_text [file join $reports 6_finish.rpt]]]
    puts "route_drc_violations = $route"
    puts "antenna_violations = $antenna"
    puts "electrical_violations = $electrical"
    puts "violations = [expr {$route + $antenna + $electrical}]"

    # one Liberty corner loaded at a time
    foreach {corner library} $corners {
        set ::env(TIMING_ODB) [file join $results 6_final.odb]
        set ::env(TIMING_SPEF) [file join $results 6_final.spef]
        set ::env(TIMING_LIB) [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $library]
        set log [file join $::env(SIGNOFF_DIR) timing_$corner.log]
        flow_bench::run [list openroad -exit -no_init [file join $root flow timing.tcl]] $log
        set slack [flow_bench::corner_slack [bench::file_text $log]]
        puts "setup_slack_${corner}_ns = [dict get $slack setup]"
        puts "hold_slack_${corner}_ns = [dict get $slack hold]"
        puts "slack_${corner}_ns = [dict get $slack worst]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow_bench::main problem]} {
        puts stderr $problem
        exit 1
    }
}
