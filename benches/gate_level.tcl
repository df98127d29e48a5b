# The flow's final netlist in Icarus on the kit's cell models: reset from an unknown state and one search

source [file join [file dirname [info script]] common.tcl]

namespace eval gate_level {
    variable root $bench::root
    variable netlist [file join build flow results ihp-sg13g2 sar_cal base 6_final.v]
    variable testbench [file join rtl sar_cal_gates_tb.sv]

    # summary lines of the testbench, with the count that each must show where one is planned
    variable planned {checks 10 failures {} samples 1500 unknown_samples {}}
}

# The kit's Verilog models of the cells and of their primitives
proc gate_level::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "gate-level bench: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    return [list [file join $folder sg13g2_stdcell.v] [file join $folder sg13g2_udp.v]]
}

# The counts of a testbench's log as a dict, with errors, the failed checks plus
# the samples with an unknown output. A missing or repeated summary line, a
# count that is not one, or a count off its plan fails, so that a run cut short
# cannot read as clean.
proc gate_level::results {log} {
    variable planned
    set counts [dict create]
    foreach {name expected} $planned {
        set found [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $log]
        if {[llength $found] != 2} {
            error "gate-level bench: [expr {[llength $found] / 2}] lines of $name, not one"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "gate-level bench: $name '$value' is not a count"
        }
        set value [scan $value %d]
        if {$expected ne "" && $value != $expected} {
            error "gate-level bench: $name = $value where $expected are planned"
        }
        dict set counts $name $value
    }
    dict set counts errors [expr {[dict get $counts failures] + [dict get $counts unknown_samples]}]
    return $counts
}

proc gate_level::read_log {path} {
    if {![file isfile $path]} {
        error "gate-level bench: no log at $path"
    }
    return [bench::file_text $path]
}

# Runs a command in folder, its output in log. A non-zero exit is an error.
proc gate_level::run {folder log command} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$command >& $log < /dev/null} problem]
    } finally {
        cd $here
    }
    if {$status} {
        error "gate-level bench: [lindex $command 0] failed ($problem):\n[bench::file_text [file join $folder $log]]"
    }
}

# Compiles and runs the testbench on netlist in folder and gives the path of its log
proc gate_level::simulate {folder netlist} {
    variable root
    variable testbench
    set sources [list [file join $root $testbench] $netlist {*}[gate_level::models]]
    foreach source $sources {
        if {![file isfile $source]} {
            error "gate-level bench: $source is missing"
        }
    }
    gate_level::run $folder gates.compile.log [list iverilog -g2012 -s sar_cal_gates_tb -o gates.vvp {*}$sources]
    gate_level::run $folder gates.log [list vvp -n gates.vvp]
    return [file join $folder gates.log]
}

proc gate_level::main {} {
    variable root
    variable netlist
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "gate-level bench: SIGNOFF_DIR is not set; run the bench through signoff"
    }
    set path [file join $root $netlist]
    if {![file isfile $path]} {
        error "gate-level bench: no netlist at $path; make logic-gds builds it"
    }
    set log [gate_level::read_log [gate_level::simulate [file normalize $::env(SIGNOFF_DIR)] $path]]

    foreach line [lrange [lsearch -all -inline -regexp [split $log \n] {^(FAIL|ERROR|unknown output)}] 0 19] {
        puts $line
    }
    set counts [gate_level::results $log]
    foreach name {checks failures samples unknown_samples} {
        puts "$name = [dict get $counts $name]"
    }
    puts "gate_level_errors = [dict get $counts errors]"
}

# A run that measured exits with 0 whatever it found, because signoff takes no
# figure from a command that exits non-zero, and a planted fault caught that way
# does not count. Its row holds gate_level_errors to 0.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch gate_level::main problem]} {
        puts stderr $problem
        exit 1
    }
}
