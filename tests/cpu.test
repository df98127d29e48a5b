# CPU time read from /proc stat lines

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require inabsorb::cpu 1.0

# A stat line with utime 1234, stime 56, cutime 700 and cstime 10 ticks
proc stat_line {pid name parent {user 1234} {system 56}} {
    return "$pid ($name) S $parent $parent 4 0 -1 4194560 2279 0 0 0 $user $system 700 10 20 0 1 0 1126 12345 678"
}

# Fields

test cpu-1.1 {pid, name, parent and the four tick counts} -body {
    cpu::fields [stat_line 4711 ngspice 4700]
} -result {pid 4711 name ngspice parent 4700 user 1234 system 56 children_user 700 children_system 10}

test cpu-1.2 {a name with spaces and parentheses is read whole} -body {
    dict get [cpu::fields [stat_line 12 {a (b) c} 1]] name
} -result {a (b) c}

test cpu-1.3 {a missing, cut or garbled line fails} -body {
    list [catch {cpu::fields ""} one] $one \
        [catch {cpu::fields "4711 (ngspice) S 4700 1 2"} two] $two \
        [catch {cpu::fields [stat_line 4711 ngspice 4700 12x4]} three] $three
} -result {1 {cpu::fields: '' is not a stat line} 1 {cpu::fields: the stat line of 4711 has 4 fields after its name, not 15 or more} 1 {cpu::fields: user of 4711 is '12x4', not a count of clock ticks}}

# Seconds

test cpu-2.1 {user and system ticks at 100 a second, then with the children} -body {
    list [cpu::seconds [stat_line 1 x 0] 100] [cpu::seconds [stat_line 1 x 0] 100 1]
} -result {12.9 20.0}

test cpu-2.2 {the tick rate divides, so 250 a second gives 0.4 of the time} -body {
    cpu::seconds [stat_line 1 x 0] 250
} -result 5.16

test cpu-2.3 {a tick rate of zero or text fails} -body {
    list [catch {cpu::seconds [stat_line 1 x 0] 0}] [catch {cpu::seconds [stat_line 1 x 0] fast}]
} -result {1 1}

test cpu-2.4 {this process has a stat line with a rate from getconf} -body {
    set seconds [cpu::seconds [cpu::stat_text self] [cpu::ticks_per_second] 1]
    expr {$seconds >= 0 && $seconds < 3600}
} -result 1

# Ancestors

proc fake_reader {table pid} {
    if {![dict exists $table $pid]} { error "cpu: cannot read /proc/$pid/stat" }
    return [dict get $table $pid]
}

test cpu-3.1 {the nearest ngspice above a shell, whichever stands between} -body {
    set table [dict create self [stat_line 30 tclsh 20] 20 [stat_line 20 sh 10 5 5] \
        10 [stat_line 10 ngspice 5 900 100] 5 [stat_line 5 ngspice 1 1 1] 1 [stat_line 1 init 0]]
    set direct [dict create self [stat_line 30 tclsh 10] 10 [stat_line 10 ngspice 5 900 100] 5 [stat_line 5 bash 1]]
    list [dict get [cpu::fields [cpu::ancestor ngspice self [list fake_reader $table]]] pid] \
        [cpu::seconds [cpu::ancestor ngspice self [list fake_reader $direct]] 100]
} -result {10 10.0}

test cpu-3.2 {no ngspice above, or a loop, fails} -body {
    set none [dict create self [stat_line 30 tclsh 20] 20 [stat_line 20 sh 1] 1 [stat_line 1 init 0]]
    set loop [dict create self [stat_line 30 tclsh 20] 20 [stat_line 20 sh 21] 21 [stat_line 21 sh 20]]
    list [catch {cpu::ancestor ngspice self [list fake_reader $none]} one] $one \
        [catch {cpu::ancestor ngspice self [list fake_reader $loop]} two] $two
} -result {1 {cpu::ancestor: no process named ngspice above self} 1 {cpu::ancestor: the parents of self loop at 20}}

test cpu-3.3 {a parent that cannot be read fails} -body {
    cpu::ancestor ngspice self [list fake_reader [dict create self [stat_line 30 tclsh 20]]]
} -returnCodes error -result {cpu: cannot read /proc/20/stat}

# Whole runs, against the CPU time that this process sees its children take

proc children_seconds {} {
    set fields [cpu::fields [cpu::stat_text self]]
    return [expr {([dict get $fields children_user] + [dict get $fields children_system]) / double([cpu::ticks_per_second])}]
}

test cpu-4.1 {a deck's shell line writes the CPU time that its ngspice took} -body {
    set folder [new_folder]
    set script [file join $project_root benches cpu_time.tcl]
    set deck "cpu time of a busy deck
R1 in 0 1k
V1 in 0 SIN(0 1 1e6)
.control
tran 1n 300u
shell tclsh $script deck.cpu
.endc
.end
"
    set before [children_seconds]
    run_text deck.sp $deck {} $folder
    set taken [expr {[children_seconds] - $before}]
    set written [string trim [read_text [file join $folder deck.cpu]]]
    list [expr {$taken > 0.3}] [expr {abs($written - $taken) <= 0.1 + 0.1 * $taken}]
} -result {1 1}

test cpu-4.2 {a bench run writes its own CPU time and its children's on leaving} -body {
    set folder [new_folder]
    set script [file join $folder busy.tcl]
    set channel [open $script w]
    puts $channel [string map [list @common [file join $project_root benches common.tcl]] {
        source @common
        for {set i 0} {$i < 500000} {incr i} {}
        exec tclsh << {for {set i 0} {$i < 500000} {incr i} {}}
        error {a bench that fails still writes its time}
    }]
    close $channel
    set before [children_seconds]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh $script} message]
    set taken [expr {[children_seconds] - $before}]
    set written [string trim [read_text [file join $folder bench.cpu]]]
    list $status [expr {$taken > 0.3}] [expr {abs($written - $taken) <= 0.1 + 0.1 * $taken}]
} -result {1 1 1}

finish
