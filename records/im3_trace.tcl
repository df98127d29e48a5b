#!/usr/bin/env tclsh
# Shares of the lines at the amplifier's pins in the im3 cases' products, from make record-im3-trace
# Run from the project root: tclsh records/im3_trace.tcl build/record/im3_trace
set record_root [file dirname [file normalize [info script]]]
source [file join $record_root .. benches common.tcl]

if {[llength $argv] != 1} { error "usage: tclsh records/im3_trace.tcl RECORD_FOLDER" }
set record [lindex $argv 0]

# Run folders of one step, keyed by case or by case and run
proc step_folders {step} {
    set folders [dict create]
    foreach folder [glob -nocomplain -types d [file join $::record $step spec im3 *]] {
        set name [file tail $folder]
        if {![regexp {im3_case_([123])(?:\.0)?(?:_|$)} $name -> case]} { continue }
        if {$step eq "pins"} {
            dict set folders $case $folder
        } elseif {[regexp {im3_drive_([1-5])(?:\.0)?(?:_|$)} $name -> drive]} {
            dict set folders $case,$drive $folder
        }
    }
    return $folders
}

# Figures that a run folder's bench printed, and its CPU seconds
proc figures {folder prefix names} {
    set log [bench::file_text [file join $folder command.log]]
    set values [dict create]
    foreach name $names {
        dict set values $name [dict get [meas::read $log ${prefix}_$name] ${prefix}_$name]
    }
    dict set values cpu [string trim [bench::file_text [file join $folder bench.cpu]]]
    return $values
}

proc line_name {case ghz} {
    set plan [im3::case_plan $case]
    foreach entry [im3::trace_lines $plan 5 0.05e9 60e9] {
        if {round([lindex $entry 0] / 50e6) == round($ghz * 20)} {
            set tones [llength [dict get $plan rf]]
            return [join [lmap term [lindex $entry 2] {im3::term_name $term $tones}] /]
        }
    }
    error "im3_trace: case $case traces no line at $ghz GHz"
}

set pins [step_folders pins]
set drives [step_folders drive]
set failed 0
foreach case {1 2 3} {
    set plan [im3::case_plan $case]
    set product_name [im3::term_name [dict get $plan terms] [llength [dict get $plan rf]]]
    puts [format "case %d: %s at %.2f GHz" $case $product_name [expr {[dict get $plan product] * 1e-9}]]
    if {[catch {
        if {![dict exists $pins $case]} { error "no record of the pins" }
        set first [figures [dict get $pins $case] trace_case$case {out_dbc out_floor_dbc port_dbc pins_if_check_db}]
        set runs [dict create]
        foreach drive {1 2 3 4 5} {
            if {![dict exists $drives $case,$drive]} { error "no folder of run $drive" }
            set names {product_dbc product_re product_im if_v floor_dbc resolved product_change_db product_error_dbc
                if_change_db pins_error_dbc}
            if {$drive > 2} { lappend names removed_ghz removed_dm_dbc removed_cm_dbc residual_dm_dbc residual_cm_dbc }
            dict set runs $drive [figures [dict get $drives $case,$drive] trace_case${case}_drive$drive $names]
        }
    } why]} {
        puts "case $case: $why"
        set failed 1
        continue
    }

    puts [format "  mixer and transistors: %.2f dBc at the output, %.2f dBc at the pins, floor %.2f dBc, %s s of CPU" \
        [dict get $first out_dbc] [dict get $first port_dbc] [dict get $first out_floor_dbc] [dict get $first cpu]]
    set all [dict get $runs 1]
    puts [format "  every line driven: %.2f dBc (floor %.2f), %+.2f dB and %.2f dBc of vector error against the mixer's run, pins within %.2f dBc, IF %+.3f dB" \
        [dict get $all product_dbc] [dict get $all floor_dbc] [dict get $all product_change_db] \
        [dict get $all product_error_dbc] [dict get $all pins_error_dbc] [dict get $all if_change_db]]
    set whole [list [dict get $all product_re] [dict get $all product_im]]
    set carrier [dict get $all if_v]

    puts "  | Run | Lines at the pins | DM, CM at the pins (dBc) | Product (dBc) | Change (dB) | Share (dBc) | Floor (dBc) | CPU (s) |"
    puts "  |---|---|---|---|---|---|---|---|"
    puts [format "  | 1 | every traced line | | %.2f | | | %.2f | %s |" [dict get $all product_dbc] [dict get $all floor_dbc] [dict get $all cpu]]
    foreach drive {2 3 4 5} {
        set run [dict get $runs $drive]
        set share [im3::share $whole [list [dict get $run product_re] [dict get $run product_im]] $carrier]
        if {$drive == 2} {
            set lines "IF and $product_name alone"
            set levels ""
        } else {
            set ghz [dict get $run removed_ghz]
            set lines [format "without %s at %.2f GHz" [line_name $case $ghz] $ghz]
            set levels [format "%.2f, %.2f" [dict get $run removed_dm_dbc] [dict get $run removed_cm_dbc]]
        }
        puts [format "  | %d | %s | %s | %.2f | %+.2f | %.2f | %.2f | %s |" $drive $lines $levels \
            [dict get $run product_dbc] [dict get $share change_db] [dict get $share share_dbc] \
            [dict get $run floor_dbc] [dict get $run cpu]]
    }
    foreach drive {1 2 3 4 5} {
        if {![dict get $runs $drive resolved]} {
            puts "  run $drive: the product lies less than 6 dB above its floor"
            set failed 1
        }
    }
}
exit $failed
