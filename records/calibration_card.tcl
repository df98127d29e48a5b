# Code of one sparam calibration transient against the same deck as it ran on the
# RF card, in one run folder of a signoff sim
source [file join [file dirname [file normalize [info script]]] .. benches common.tcl]

if {[llength $argv] != 2} { error "usage: tclsh records/calibration_card.tcl SIM_FOLDER RUN" }
lassign $argv out run
set out [file normalize $out]

# signoff's own ngspice start-up file, which loads the kit's models
set init [file join $out spice]
if {![file readable [file join $init .spiceinit]]} { error "calibration_card: $init holds no .spiceinit" }
set env(SPICE_USERINIT_DIR) $init

set deck [file join $out spec sparam $run calibration.sp]
if {![file readable $deck]} { error "calibration_card: no sparam calibration deck $deck" }

proc final_state {folder data} {
    set vdd [bench::deck_param [file join $folder header.spice] vdd]
    set record [table::read [file join $folder $data] {time v(done) v(code0) v(code1) v(code2) v(code3) v(code4)}]
    return [bench::logic_state $record [expr {[lindex [dict get $record time] end] - 1e-9}] $vdd]
}

set folder [file dirname $deck]
set text [bench::file_text $deck]

# the deck as it ran before: every device on its own card, the configuration's
# gear method and reltol, and a 1 ns step limit
set edits [regsub {cells_plain_card\.spice} $text cells.spice text]
incr edits [regsub -line {^(option rshunt=1e10) reltol=1e-3 method=trap xmu=0.45$} $text {\1} text]
incr edits [regsub -line {^tran 5n (\S+)$} $text {tran 1n \1} text]
incr edits [regsub {wrdata calibration\.dat} $text {wrdata reference.dat} text]
if {$edits != 4} { error "calibration_card: $deck is not a calibration deck of this bench" }
set channel [open [file join $folder reference.sp] w]
puts -nonewline $channel $text
close $channel
bench::run [file join $folder reference.sp]

set plain [final_state $folder calibration.dat]
set rf [final_state $folder reference.dat]
puts [format "%-18s plain card code %2d DONE %.1f ns, RF card code %2d DONE %.1f ns, %s" $run \
    [dict get $plain code] [dict get $plain done_ns] [dict get $rf code] [dict get $rf done_ns] \
    [expr {[dict get $plain code] == [dict get $rf code] ? "same" : "DIFFERENT"}]]
