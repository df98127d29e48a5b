# The calibration logic under d_cosim with its interface buffers, at tt

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches common.tcl]

# Runs the logic deck with its circuits put in as the benches do, and returns its log
proc logic_run {} {
    set folder [new_folder]
    set text [bench_deck_text [file join $::case_root logic_cosim.sp] $folder]
    run_text logic_cosim.sp $text psp103.osdi $folder
    set log [read_text [file join $folder ngspice.log]]
    bench::require_logic $log logic_cosim.sp [file join $folder ngspice.log]
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value]} {
        error "logic_cosim.sp printed no $name"
    }
    return $value
}

set log ""
catch {set log [logic_run]} problem

test logic-1.1 {the search against a stand-in comparator ends at 01010 with DONE high} -body {
    if {$log eq ""} { error $problem }
    list [figure $log done] [figure $log code]
} -result {1 10}

test logic-1.2 {every check of the deck passed, reset at once on EN low included} -body {
    if {$log eq ""} { error $problem }
    figure $log failures
} -result 0

test logic-1.3 {DONE rises 11 to 12 cycles after EN} -body {
    if {$log eq ""} { error $problem }
    set cycles [figure $log done_after_en_cycles]
    expr {$cycles >= 11.0 && $cycles <= 12.0}
} -result 1

finish
