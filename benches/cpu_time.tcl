# CPU seconds so far of the ngspice run above this process, written to a file
# A deck calls it at the end of its control block: shell tclsh ROOT/benches/cpu_time.tcl FILE
lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require inabsorb::cpu 1.0

if {$argc != 1} {
    puts stderr "usage: tclsh cpu_time.tcl FILE"
    exit 2
}
set seconds [cpu::seconds [cpu::ancestor ngspice] [cpu::ticks_per_second]]
set channel [open [lindex $argv 0] w]
puts $channel [format %.2f $seconds]
close $channel
