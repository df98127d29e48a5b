# Shared set-up of the measurement library tests

package require tcltest 2.5
namespace import ::tcltest::*

set test_root [file dirname [file normalize [info script]]]
set project_root [file dirname $test_root]
set case_root [file join $test_root cases]
lappend auto_path [file join $project_root benches lib] [file join $project_root records lib]
package require inabsorb::measure 1.0

set kit_root /opt/pdk/ihp-sg13g2/libs.tech/ngspice
set boltzmann 1.380649e-23

# Numbers within a tolerance: the expected result is {values tolerance}, where
# values is one number or a nested list of them shaped like the actual result
proc flatten {value} {
    if {[llength $value] == 1 && [lindex $value 0] eq $value} {
        return [list $value]
    }
    set result {}
    foreach item $value {
        lappend result {*}[flatten $item]
    }
    return $result
}

proc within {expected actual} {
    lassign $expected values tolerance
    set values [flatten $values]
    set actual [flatten $actual]
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# Every run gets its own folder under the temporary directory with its own
# .spiceinit, so neither HOME nor the checkout is read or written by ngspice.
set run_folders {}

proc new_folder {{prefix inabsorb_test_}} {
    set channel [file tempfile name [file join [temporary_root] $prefix]]
    close $channel
    file delete $name
    file mkdir $name
    lappend ::run_folders $name
    return $name
}

proc temporary_root {} {
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        return $::env(TMPDIR)
    }
    return /tmp
}

# Runs one deck of tests/cases with ngspice -b on one thread and returns its
# folder. A missing ngspice, a non-zero exit or an error line in the log
# fails the calling test.
proc run_deck {deck {osdi {}}} {
    set source [file join $::case_root $deck]
    if {![file exists $source]} {
        error "deck $source is missing"
    }
    return [run_text $deck [read_text $source] $osdi]
}

# The same for a deck given as text, written under the name deck, in folder
# or in a new one
proc run_text {deck text {osdi {}} {folder {}}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {$folder eq ""} {
        set folder [new_folder]
    }
    write_run $folder $deck $text $osdi

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck < /dev/null >& ngspice.log} message]
    } finally {
        cd $here
    }
    set log [read_text [file join $folder ngspice.log]]
    if {$status} {
        error "ngspice failed on $deck ($message):\n$log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted} $line]} {
            error "ngspice reported an error on $deck: $line\n$log"
        }
    }
    return $folder
}

# A deck and its .spiceinit, on one thread with the kit's OSDI models given
proc write_run {folder deck text {osdi {}}} {
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model $osdi {
        set path [file join $::kit_root osdi $model]
        if {![file exists $path]} {
            close $channel
            error "OSDI model $path is missing"
        }
        puts $channel "osdi $path"
    }
    close $channel
    return [file join $folder $deck]
}

# Text of a deck whose .include $ROOT/... lines are put in whole, as the benches
# write them. The logic comes through bench::logic_text for a run in folder, from
# the logic build vvp, so the calling test must have sourced benches/common.tcl.
proc bench_deck_text {path folder {vvp sar_cal.vvp}} {
    set text ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> relative]} {
            if {$relative eq "circuits/cal_logic.sp"} {
                set line [bench::logic_text $folder $vvp]
            } else {
                set line [bench::circuit_text $relative]
            }
        }
        append text $line \n
    }
    return $text
}

# One run per deck and test file, shared by the tests that read it. A failed
# run fails every test that asks for it, with the same message.
set runs [dict create]

proc cached_run {deck {osdi {}}} {
    if {![dict exists $::runs $deck]} {
        set status [catch {run_deck $deck $osdi} result]
        dict set ::runs $deck [list $status $result]
    }
    lassign [dict get $::runs $deck] status result
    if {$status} {
        error $result
    }
    return $result
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc db_list {values} {
    set result {}
    foreach value $values {
        lappend result [complex::db20 $value]
    }
    return $result
}

proc finish {} {
    foreach folder $::run_folders {
        file delete -force $folder
    }
    cleanupTests
}
