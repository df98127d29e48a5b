# Calibration logic in Icarus: the self-checking testbench and the reset test, built from rtl/ at every run

source [file join [file dirname [info script]] common.tcl]

namespace eval logic_bench {
    variable root $bench::root

    # name, top, sources, and the summary lines with the count that each must show
    variable runs {
        testbench sar_cal_tb {rtl/sar_cal.sv rtl/sar_cal_tb.sv} {checks 2882}
        reset sar_cal_reset_tb {rtl/sar_cal.sv rtl/sar_cal_reset_tb.sv} {samples 10000}
    }
}

# The count on the one line "name = N" of a log
proc logic_bench::summary {log name} {
    set found [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "logic bench: [expr {[llength $found] / 2}] lines of $name, not one"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "logic bench: $name '$value' is not a count"
    }
    return [scan $value %d]
}

# A run that stopped early, or a testbench cut short, shows a wrong count.
proc logic_bench::expect_count {log name expected} {
    set count [logic_bench::summary $log $name]
    if {$count != $expected} {
        error "logic bench: $name = $count where $expected are planned"
    }
    return $count
}

# Runs a command in folder, its output in log. A non-zero exit is an error.
proc logic_bench::run {folder log command} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$command >& $log < /dev/null} problem]
    } finally {
        cd $here
    }
    if {$status} {
        error "logic bench: [lindex $command 0] failed ($problem):\n[bench::file_text [file join $folder $log]]"
    }
    return [bench::file_text [file join $folder $log]]
}

# Compiles and runs one testbench in folder and returns its log
proc logic_bench::simulate {folder name top sources} {
    variable root
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    logic_bench::run $folder $name.compile.log [list iverilog -g2012 -s $top -o $name.vvp {*}$paths]
    return [logic_bench::run $folder $name.log [list vvp -n $name.vvp]]
}

proc logic_bench::main {} {
    variable runs
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "logic bench: SIGNOFF_DIR is not set; run the bench through signoff"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    foreach {name top sources planned} $runs {
        set log [logic_bench::simulate $folder $name $top $sources]
        dict set logs $name $log
        foreach {count expected} $planned {
            puts "$count = [logic_bench::expect_count $log $count $expected]"
        }
    }
    set failed [lsearch -all -inline [split [dict get $logs testbench] \n] FAIL*]
    foreach line [lrange $failed 0 19] {
        puts $line
    }
    puts "failures = [logic_bench::summary [dict get $logs testbench] failures]"
    puts "unknowns = [logic_bench::summary [dict get $logs reset] unknowns]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic_bench::main problem]} {
        puts stderr $problem
        exit 1
    }
}
