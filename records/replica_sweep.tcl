#!/usr/bin/env tclsh
# Replica gm against current, and the static search of the analog top over corners, IREF and mismatch
# Run from the project root: tclsh records/replica_sweep.tcl [folder] [--jobs N]

set record_root [file dirname [file normalize [info script]]]
source [file join $record_root .. benches common.tcl]
source [file join $record_root lib range.tcl]

namespace eval replica_sweep {
    variable script [file normalize [info script]]
    variable currents {45u 50u 55u}
    variable seeds {1 2 3 4 5 6 7 8 9 10}
    variable reference 50u
    variable gates {0.60 0.65 0.70 0.75 0.80 0.85 0.90}

    # printed at every code of a search run
    variable quantities {diff mirror pair bias drain drop}
}

# Tables of a signoff file in order, as pairs of name and entries
# Entries at the top come first under an empty name, and quoted values lose
# their quotes. Only the flat tables that the signoff files use are read.
proc replica_sweep::toml_tables {text} {
    set tables {}
    set name ""
    set entries {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?([A-Za-z_][A-Za-z0-9_.]*)\]\]?$} $line -> next]} {
            lappend tables $name $entries
            set name $next
            set entries {}
        } elseif {[regexp {^([A-Za-z_]\w*)\s*=\s*"([^"]*)"\s*(?:#.*)?$} $line -> key value]
                || [regexp {^([A-Za-z_]\w*)\s*=\s*(\[.*\])\s*$} $line -> key value]
                || [regexp {^([A-Za-z_]\w*)\s*=\s*(\{.*\})\s*(?:#.*)?$} $line -> key value]
                || [regexp {^([A-Za-z_]\w*)\s*=\s*([^"#\s]+)\s*(?:#.*)?$} $line -> key value]} {
            dict set entries $key $value
        } else {
            error "replica sweep: cannot read the line '$line'"
        }
    }
    lappend tables $name $entries
    return $tables
}

# Corners of the lock, each with its process, supply, temperature and passives
proc replica_sweep::corners {text} {
    set corners {}
    foreach {table entries} [replica_sweep::toml_tables $text] {
        if {$table ne "corner"} { continue }
        foreach key {name process vdd temp} {
            if {![dict exists $entries $key]} { error "replica sweep: a corner of the lock has no $key" }
        }
        foreach key {vdd temp} {
            if {![regexp "^$::meas::number\$" [dict get $entries $key]]} {
                error "replica sweep: corner [dict get $entries name] has $key '[dict get $entries $key]'"
            }
        }
        lappend corners [dict merge {res typ cap typ hbt typ} $entries]
    }
    if {[llength $corners] == 0} { error "replica sweep: the lock holds no corner" }
    return $corners
}

# Simulator options, included files and the cells around the drawn core, from the configuration
proc replica_sweep::settings {text} {
    set tables [replica_sweep::toml_tables $text]
    set settings [dict create]
    foreach {table keys} {spice {options include} library {cells}} {
        set index [lsearch -exact $tables $table]
        if {$index < 0 || $index % 2} { error "replica sweep: the configuration has no \[$table\] table" }
        set entries [lindex $tables $index+1]
        foreach key $keys {
            if {![dict exists $entries $key]} { error "replica sweep: the \[$table\] table has no $key" }
            dict set settings $key [dict get $entries $key]
        }
    }
    foreach key {include cells} {
        set quoted [regexp -all -inline {"[^"]*"} [dict get $settings $key]]
        dict set settings $key [lmap item $quoted {string trim $item \"}]
    }
    dict set settings blocks [lsearch -all -inline -exact -not [dict get $settings cells] core]
    dict unset settings cells
    return $settings
}

proc replica_sweep::models {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return $pdk/ihp-sg13g2/libs.tech/ngspice
}

# Model lines at a corner as signoff writes them; a seed above 0 draws a mismatch sample
proc replica_sweep::header {corner seed spice} {
    set models [replica_sweep::models]/models
    set end [expr {$seed > 0 ? "_mismatch" : ""}]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end \
            RES res_[dict get $corner res]$end CAP cap_[dict get $corner cap]$end \
            HBT hbt_[dict get $corner hbt]$end DIO dio_$diode] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=[expr {max($seed, 1)}] [dict get $spice options]"
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach file [dict get $spice include] {
        lappend lines ".include \"[file join $bench::root $file]\""
    }
    return [join $lines \n]
}

proc replica_sweep::seed_name {seed} {
    return [expr {$seed > 0 ? "seed$seed" : "nominal"}]
}

# The held analog top with the sensor on and the given reference current
# bench::held_circuit takes the current from SIGNOFF_IREF, as a record sets it.
proc replica_sweep::held {iref} {
    set saved [expr {[info exists ::env(SIGNOFF_IREF)] ? [list $::env(SIGNOFF_IREF)] : {}}]
    set ::env(SIGNOFF_IREF) $iref
    try {
        set text [bench::held_circuit 0 1]
    } finally {
        if {[llength $saved]} { set ::env(SIGNOFF_IREF) [lindex $saved 0] } else { unset ::env(SIGNOFF_IREF) }
    }
    set off "Vhold_sense sense_en_d 0 0\n"
    if {[string first $off $text] < 0} { error "replica sweep: the held circuit has no sensor enable to turn on" }
    return [string map [list $off "Vhold_sense sense_en_d 0 {vdd}\n"] $text]
}

# The core's post-layout netlist and the schematic blocks around it, every device on the plain card
# The cards have one DC, and an op of the whole top takes well under half the
# time on the plain card. The blocks' own includes are dropped, because the
# header includes the coil and transformer models from the configuration.
proc replica_sweep::cells {core blocks} {
    set text "* core, post-layout netlist\n[bench::file_text $core]\n"
    foreach block $blocks {
        set block_text [bench::circuit_text circuits/$block.sp]
        regsub -all -line {^\.include\s.*$} $block_text "" block_text
        append text "* $block\n$block_text\n"
    }
    return [bench::plain_card_text $text]
}

# Every code from 0 to 31 through op, with the sensor's difference and the
# currents and voltages printed at each
proc replica_sweep::search_deck {path corner iref seed spice cells} {
    set vdd [dict get $corner vdd]

    # 10 Gohm from every node to ground, as in the benches' calibration transients,
    # defines any floating node (the comparator's tail with its clock held) and
    # loads the sensor's R2 drain by under 100 pA; at 1 Tohm the first iteration of
    # some seeds' op met a singular matrix at that tail
    set control "option rshunt=1e10\n"
    for {set code 0} {$code < 32} {incr code} {
        for {set bit 0} {$bit < 5} {incr bit} {
            append control "alter vhold_code$bit dc = [expr {$code & (1 << $bit) ? $vdd : 0}]\n"
        }
        append control "op
let diff$code = v(xdut.cmp_p) - v(xdut.cmp_n)
let mirror$code = abs(@n.xdut.xdac.xmpm.nsg13_lv_pmos\[ids\])
let pair$code = abs(@n.xdut.xgain.xm2a.nsg13_lv_nmos\[ids\])
let bias$code = v(xdut.vb)
let drain$code = v(xdut.r1d)
let drop$code = v(xdut.r2s)
print diff$code mirror$code pair$code bias$code drain$code drop$code
"
    }
    set deck [open $path w]
    puts $deck "inabsorb static search at [dict get $corner name], IREF $iref, [replica_sweep::seed_name $seed]"
    puts $deck [replica_sweep::header $corner $seed $spice]
    puts $deck ".include $cells"
    puts $deck [bench::circuit_text circuits/inabsorb_analog.sp]
    puts $deck [replica_sweep::held $iref]
    puts $deck "* inputs floating, 100 ohm load\nRip inp 0 1g\nRin inn 0 1g\nRop outp outn 100"
    puts $deck ".control\n$control.endc\n.end"
    close $deck
}

# Sensor difference, currents and voltages at every code of a search run's log,
# as lists over the codes
proc replica_sweep::read_search {log} {
    variable quantities
    set sweep [dict create]
    for {set code 0} {$code < 32} {incr code} {
        set values [meas::read $log [lmap quantity $quantities {string cat $quantity $code}]]
        foreach quantity $quantities {
            dict lappend sweep $quantity [dict get $values $quantity$code]
        }
    }
    return $sweep
}

# DEC at each code: 1 where v(cmp_p) is above v(cmp_n), so R1 carries more
# current than R2 and gm is above the target
proc replica_sweep::decisions {differences} {
    return [lmap difference $differences {
        if {![regexp "^$::meas::number\$" $difference]} {
            error "replica sweep: sensor difference '$difference' is not a number"
        }
        expr {$difference > 0}
    }]
}

# Code the search ends at: from 10000, MSB first, a trial bit is kept where DEC is 0
proc replica_sweep::search {decisions} {
    if {[llength $decisions] != 32} {
        error "replica sweep: [llength $decisions] decisions, one for each of the 32 codes is needed"
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} { error "replica sweep: decision '$decision' is neither 0 nor 1" }
    }
    set code 0
    for {set bit 16} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code | $bit}]
        if {[lindex $decisions $trial] == 0} { set code $trial }
    }
    return $code
}

# DEC over the codes as text, - for 0 and + for 1
proc replica_sweep::signs {decisions} {
    return [join [lmap decision $decisions {expr {$decision ? "+" : "-"}}] ""]
}

proc replica_sweep::flips {decisions} {
    set count 0
    foreach previous [lrange $decisions 0 end-1] next [lrange $decisions 1 end] {
        if {$previous != $next} { incr count }
    }
    return $count
}

# VB, R1 drain, Rs drop and Mb current where the sensor's difference crosses
# zero, between the code found and the one above it
proc replica_sweep::balance {sweep code} {
    set differences [dict get $sweep diff]
    set next [expr {$code + 1}]
    if {$code < 0 || $next > 31} { error "replica sweep: no balance next to code $code, at the end of the range" }
    set below [lindex $differences $code]
    set above [lindex $differences $next]
    if {!($below <= 0 && $above > 0)} {
        error "replica sweep: the sensor does not change sign between codes $code and $next"
    }
    set fraction [expr {-$below / ($above - $below)}]
    set result [dict create]
    foreach quantity {bias drain drop mirror} {
        set low [lindex [dict get $sweep $quantity] $code]
        set high [lindex [dict get $sweep $quantity] $next]
        dict set result $quantity [expr {$low + $fraction * ($high - $low)}]
    }
    return $result
}

# The sensor's Rs as circuits/gm_sensor.sp places it, between node and ground
proc replica_sweep::rs_line {node} {
    set text [bench::file_text [file join $bench::root circuits gm_sensor.sp]]
    if {![regexp -line {^XRs\s+\S+\s+\S+\s+\S+\s+(rppd\s.*?)\s*$} $text -> device]} {
        error "replica sweep: circuits/gm_sensor.sp places no rppd XRs"
    }
    return "XRs $node 0 0 $device"
}

# R1 of the extracted core with its drain held and VB swept, and Rs at its drop
# Every other port of the core is grounded, so the drain source carries R1 alone.
proc replica_sweep::replica_deck {path corner spice cells balance} {
    variable gates
    set measures ""
    set index 0
    foreach gate [concat [list [dict get $balance bias]] $gates] {
        append measures "meas dc current_$index find current at=$gate\nmeas dc gm_$index find gm at=$gate\n"
        incr index
    }
    set deck [open $path w]
    puts $deck "inabsorb replica R1 at [dict get $corner name]"
    puts $deck [replica_sweep::header $corner 0 $spice]
    puts $deck ".include $cells"
    puts $deck "Vgate vb 0 0.7
Vdrain r1d 0 [dict get $balance drain]
Xcore 0 0 0 0 0 0 vb r1d 0 0 0 0 0 0 0 0 0 0 core
[replica_sweep::rs_line drop]
Vdrop drop 0 [dict get $balance drop]
.control
op
let rs = v(drop) / (-i(vdrop))
print rs
dc Vgate 0.50 0.95 1m
let current = -i(vdrain)
let gm = deriv(current)
$measures.endc
.end"
    close $deck
}

# Rs, and R1's current and gm at the balance and at each VB of the table
proc replica_sweep::read_replica {log} {
    variable gates
    set names rs
    for {set index 0} {$index <= [llength $gates]} {incr index} {
        lappend names current_$index gm_$index
    }
    set values [meas::read $log $names]
    set rows {}
    for {set index 1} {$index <= [llength $gates]} {incr index} {
        lappend rows [list [dict get $values current_$index] [dict get $values gm_$index]]
    }
    return [dict create rs [dict get $values rs] current [dict get $values current_0] \
        gm [dict get $values gm_0] rows $rows]
}

# Runs the decks, each through bench::run in a tclsh of its own, jobs at a time
proc replica_sweep::run_decks {decks jobs} {
    variable script
    variable running 0
    variable failures {}
    set queue $decks
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue deck]
            set pipe [open |[list [info nameofexecutable] $script --deck $deck 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list replica_sweep::child $pipe $deck]
            incr running
        }
        vwait [namespace current]::running
    }
    if {[llength $failures]} {
        error "replica sweep: [llength $failures] of [llength $decks] runs failed\n[join $failures \n]"
    }
}

proc replica_sweep::child {pipe deck} {
    variable running
    variable failures
    variable output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set text [string trim $output($pipe)]
        lappend failures "[file tail $deck]: [expr {$text eq "" ? $message : $text}]"
    }
    unset output($pipe)
    incr running -1
}

proc replica_sweep::options {arguments} {
    set folder build/replica_sweep
    set jobs 6
    set folders {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--jobs"} {
            set arguments [lassign $arguments jobs]
            if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 64} {
                error "replica sweep: --jobs takes a count of 1 to 64, not '$jobs'"
            }
        } elseif {[string match -* $argument]} {
            error "usage: tclsh records/replica_sweep.tcl \[folder\] \[--jobs N\]"
        } else {
            lappend folders $argument
        }
    }
    if {[llength $folders] > 1} { error "usage: tclsh records/replica_sweep.tcl \[folder\] \[--jobs N\]" }
    if {[llength $folders]} { set folder [lindex $folders 0] }
    return [list $folder $jobs]
}

# Nominal code, least and greatest code over the seeds, the pair and Mb current
# over all the searches, and how many of them land outside the codes allowed
proc replica_sweep::summary {nominal sampled} {
    if {[llength $sampled] == 0} { error "replica sweep: no seeds to summarize" }
    set codes [lmap case $sampled {dict get $case code}]
    set row [dict create nominal [dict get $nominal code] \
        least [tcl::mathfunc::min {*}$codes] greatest [tcl::mathfunc::max {*}$codes] outside 0]
    set group [concat [list $nominal] $sampled]
    foreach quantity {pair mirror} {
        set values [lmap case $group {dict get $case $quantity}]
        dict set row ${quantity}_least [tcl::mathfunc::min {*}$values]
        dict set row ${quantity}_greatest [tcl::mathfunc::max {*}$values]
    }
    foreach case $group {
        set code [dict get $case code]
        if {$code < $range::low || $code > $range::high} { dict incr row outside }
    }
    return $row
}

proc replica_sweep::find {cases corner iref seed} {
    foreach case $cases {
        if {[dict get $case corner] eq $corner && [dict get $case iref] eq $iref && [dict get $case seed] == $seed} {
            return $case
        }
    }
    error "replica sweep: no search at $corner, IREF $iref, [replica_sweep::seed_name $seed]"
}

proc replica_sweep::amps {value} {
    return [format %.3f [expr {$value * 1e3}]]
}

# R1 gm against current, and the balance at each corner
proc replica_sweep::print_replicas {replicas} {
    variable gates
    variable reference
    puts "R1, 12 units of the extracted core, drain at the sensor's diode voltage: current (mA) / gm (mS)"
    set line [format %-6s VB_V]
    foreach {name replica} $replicas { append line [format " %15s" $name] }
    puts $line
    set index 0
    foreach gate $gates {
        set line [format %-6s $gate]
        foreach {name replica} $replicas {
            lassign [lindex [dict get $replica result rows] $index] current gm
            append line [format " %15s" "[replica_sweep::amps $current] / [format %.2f [expr {$gm * 1e3}]]"]
        }
        puts $line
        incr index
    }
    puts ""

    puts "Balance of the nominal search at IREF $reference, between the code found and the next"
    puts [format "%-11s %4s %8s %8s %8s %8s %8s %8s %6s %8s" corner code VB_V drain_V drop_V Rs_ohm R1_mA R1_gm_mS gm_Rs Mb_mA]
    foreach {name replica} $replicas {
        set balance [dict get $replica balance]
        set result [dict get $replica result]
        puts [format "%-11s %4d %8.4f %8.4f %8.4f %8.2f %8.3f %8.2f %6.3f %8.3f" $name [dict get $replica code] \
            [dict get $balance bias] [dict get $balance drain] [dict get $balance drop] [dict get $result rs] \
            [expr {[dict get $result current] * 1e3}] [expr {[dict get $result gm] * 1e3}] \
            [expr {[dict get $result gm] * [dict get $result rs]}] [expr {[dict get $balance mirror] * 1e3}]]
    }
    puts ""
}

proc replica_sweep::print_cases {cases} {
    puts "Static search: DEC at codes 0 to 31 (+ where R1 carries more than R2), the code found, Mb and pair current there"
    puts [format "%-11s %4s %-7s %-32s %5s %4s %7s %7s" corner IREF sample DEC flips code Mb_mA pair_mA]
    foreach case $cases {
        puts [format "%-11s %4s %-7s %-32s %5d %4d %7s %7s" [dict get $case corner] [dict get $case iref] \
            [replica_sweep::seed_name [dict get $case seed]] [replica_sweep::signs [dict get $case decisions]] \
            [replica_sweep::flips [dict get $case decisions]] [dict get $case code] \
            [replica_sweep::amps [dict get $case mirror]] [replica_sweep::amps [dict get $case pair]]]
    }
    puts ""
}

# The summary table; returns the count of searches outside the codes allowed
proc replica_sweep::print_summary {corners cases} {
    variable currents
    variable seeds
    puts "Codes over nominal and [llength $seeds] seeds, with the pair and Mb current over the same"
    puts [format "%-11s %4s %7s %5s %8s %15s %13s" corner IREF nominal least greatest pair_mA Mb_mA]
    set outside 0
    foreach corner $corners {
        set name [dict get $corner name]
        foreach iref $currents {
            set nominal [replica_sweep::find $cases $name $iref 0]
            set sampled [lmap seed $seeds {replica_sweep::find $cases $name $iref $seed}]
            set row [replica_sweep::summary $nominal $sampled]
            incr outside [dict get $row outside]
            puts [format "%-11s %4s %7d %5d %8d %15s %13s" $name $iref [dict get $row nominal] \
                [dict get $row least] [dict get $row greatest] \
                "[replica_sweep::amps [dict get $row pair_least]] to [replica_sweep::amps [dict get $row pair_greatest]]" \
                "[replica_sweep::amps [dict get $row mirror_least]] to [replica_sweep::amps [dict get $row mirror_greatest]]"]
        }
    }
    puts ""
    puts "cases outside codes $range::low to $range::high: $outside of [llength $cases]"
    return $outside
}

proc replica_sweep::main {arguments} {
    variable currents
    variable seeds
    variable reference
    lassign [replica_sweep::options $arguments] folder jobs
    set root $bench::root

    # inputs
    set core [file join $root build pex core.spice]
    if {![file readable $core]} {
        error "replica sweep: $core is missing; make pex writes it"
    }
    if {[auto_execok ngspice] eq ""} { error "replica sweep: ngspice is not on PATH" }
    set corners [replica_sweep::corners [bench::file_text [file join $root signoff inabsorb.limits.toml]]]
    set spice [replica_sweep::settings [bench::file_text [file join $root signoff inabsorb.toml]]]

    # run folder with the kit's start-up file on one thread
    file mkdir $folder
    set folder [file normalize $folder]
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit [bench::file_text [file join [replica_sweep::models] .spiceinit]]
    puts $spiceinit "set num_threads=1"
    close $spiceinit
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts -nonewline $channel [replica_sweep::cells $core [dict get $spice blocks]]
    close $channel

    # static search at every corner, IREF and seed
    set cases {}
    foreach corner $corners {
        foreach iref $currents {
            foreach seed [concat 0 $seeds] {
                set deck [file join $folder search_[dict get $corner name]_${iref}_[replica_sweep::seed_name $seed].sp]
                replica_sweep::search_deck $deck $corner $iref $seed $spice $cells
                lappend cases [dict create corner [dict get $corner name] iref $iref seed $seed deck $deck]
            }
        }
    }
    replica_sweep::run_decks [lmap case $cases {dict get $case deck}] $jobs
    set cases [lmap case $cases {
        set sweep [replica_sweep::read_search [bench::file_text [file rootname [dict get $case deck]].log]]
        set decisions [replica_sweep::decisions [dict get $sweep diff]]
        set code [replica_sweep::search $decisions]
        dict merge $case [dict create sweep $sweep decisions $decisions code $code \
            mirror [lindex [dict get $sweep mirror] $code] pair [lindex [dict get $sweep pair] $code]]
    }]

    # R1 at the balance of the nominal search
    set replicas {}
    foreach corner $corners {
        set name [dict get $corner name]
        set nominal [replica_sweep::find $cases $name $reference 0]
        set balance [replica_sweep::balance [dict get $nominal sweep] [dict get $nominal code]]
        set deck [file join $folder replica_$name.sp]
        replica_sweep::replica_deck $deck $corner $spice $cells $balance
        lappend replicas $name [dict create deck $deck balance $balance code [dict get $nominal code]]
    }
    replica_sweep::run_decks [lmap {name replica} $replicas {dict get $replica deck}] $jobs
    foreach {name replica} $replicas {
        dict set replicas $name result [replica_sweep::read_replica [bench::file_text [file rootname [dict get $replica deck]].log]]
    }

    replica_sweep::print_replicas $replicas
    replica_sweep::print_cases $cases
    return [replica_sweep::print_summary $corners $cases]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--deck"} {
        if {[llength $argv] != 2} { puts stderr "usage: tclsh records/replica_sweep.tcl --deck DECK"; exit 1 }
        set status [catch {bench::run [lindex $argv 1]} problem]
    } else {
        set status [catch {replica_sweep::main $argv} problem]
        if {!$status && $problem > 0} { exit 2 }
    }
    if {$status} {
        puts stderr $problem
        exit 1
    }
}
