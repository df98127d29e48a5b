# Shared steps of the inabsorb benches: decks, ngspice runs, the calibration run

set bench_root [file normalize [file join [file dirname [info script]] ..]]
foreach library [lsort [glob -directory [file join $bench_root benches lib] *.tcl]] {
    if {[file tail $library] ne "pkgIndex.tcl"} { source $library }
}

namespace eval bench {
    variable root $::bench_root
    variable bits {code0 code1 code2 code3 code4}

    # temperature and supply of the bench's own decks, empty for the corner's
    variable point {}

    # cells swapped in the top levels, each as {cell replacement file}
    variable swaps {}

    # options of the whole-circuit transient, which a tone run tightens
    variable transient_options "rshunt=1e10 reltol=1e-3 method=trap xmu=0.45"

    # A 1 kohm resistor of 1000 ppm/K about 0 C, fed 1 mA, reads 1 V + 1 mV/K.
    # It is a device, so it shows the temperature that the devices were given.
    variable probe_lines {
.model temperature_probe_tc r (tc1=1e-3 tnom=0)
Itemperature_probe 0 temperature_probe 1m
Rtemperature_probe temperature_probe 0 temperature_probe_tc r=1k}
}

# CPU seconds of a command bench, for the record of CI's cost
# On leaving, a bench run writes its own CPU time and that of every process it
# waited for (ngspice, Icarus, the flow) to bench.cpu in its run folder. Tcl
# ends every script through the exit command, after an error too.
if {[info commands bench::leave] eq ""} { rename exit bench::leave }
proc exit {{status 0}} {
    if {[info exists ::env(SIGNOFF_DIR)] && [file isdirectory $::env(SIGNOFF_DIR)]} {
        set seconds [cpu::seconds [cpu::stat_text self] [cpu::ticks_per_second] 1]
        set channel [open [file join $::env(SIGNOFF_DIR) bench.cpu] w]
        puts $channel [format %.2f $seconds]
        close $channel
    }
    bench::leave $status
}

proc bench::env {name} {
    if {![info exists ::env($name)]} { error "bench: $name is not set; run the bench through signoff" }
    return $::env($name)
}

# Later decks run at this temperature (C) and supply (V) in place of the corner's
proc bench::set_point {temp vdd} {
    variable point
    foreach value [list $temp $vdd] {
        if {![string is double -strict $value]} { error "bench: '$value' is not a temperature or supply" }
    }
    set point [dict create temp $temp vdd $vdd]
}

# Reference current into IREF, 50 uA unless a record sets it (--at iref=45u)
proc bench::iref {} {
    if {![info exists ::env(SIGNOFF_IREF)]} { return 50u }
    set value $::env(SIGNOFF_IREF)
    if {[catch {bench::number $value} amps] || $amps <= 0 || $amps > 1e-3} {
        error "bench: SIGNOFF_IREF '$value' is not a reference current"
    }
    return $value
}

proc bench::supply {} {
    variable point
    if {[dict size $point]} { return [dict get $point vdd] }
    return [bench::env SIGNOFF_VDD]
}

# Temperature in C from the probe's voltage
proc bench::probe_temperature {volts} {
    if {![string is double -strict $volts]} { error "bench: probe voltage '$volts' is not a number" }
    return [expr {($volts - 1.0) * 1e3}]
}

# Temperature and supply that a held-code run printed in its log
proc bench::printed_point {log} {
    return [lindex [bench::printed_points $log 1] 0]
}

# Temperatures and supplies of count points that one run printed in turn
proc bench::printed_points {log count} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach {key vector} {temp temperature_probe vdd vdd} {
        set pattern "^v\\($vector\\) = ($number)\\s*\$"
        set found {}
        foreach {-> value} [regexp -all -inline -line $pattern $log] { lappend found $value }
        if {[llength $found] != $count} {
            set wanted [expr {$count == 1 ? "one" : $count}]
            error "bench: the log holds [llength $found] values of v($vector), not $wanted"
        }
        dict set values $key $found
    }
    set result {}
    foreach probe [dict get $values temp] vdd [dict get $values vdd] {
        lappend result [dict create temp [bench::probe_temperature $probe] vdd $vdd]
    }
    return $result
}

# Control lines that move a run of the held circuit to another temperature and
# supply: option temp for the devices, which in a control block reaches them
# where a deck's .options temp= does not, and alter for every source at {vdd}
proc bench::move_lines {circuit temp vdd} {
    foreach value [list $temp $vdd] {
        if {![string is double -strict $value]} { error "bench: '$value' is not a temperature or supply" }
    }
    set lines "option temp=$temp\n"
    set sources [regexp -all -inline -line {^V\S+(?=\s+\S+\s+\S+\s+\{vdd\}\s*$)} $circuit]
    if {[llength $sources] == 0} { error "bench: the circuit holds no source at {vdd}" }
    foreach source $sources {
        append lines "alter @[string tolower $source]\[dc\] = $vdd\n"
    }
    return $lines
}

# Stops the bench when a run's temperature or supply is not the one asked for
proc bench::check_point {asked used} {
    foreach {key tolerance unit} {temp 0.01 C vdd 1e-4 V} {
        set difference [expr {[dict get $used $key] - [dict get $asked $key]}]
        if {abs($difference) > $tolerance} {
            error [format "bench: ngspice ran at %g %s where %g %s was asked" \
                [dict get $used $key] $unit [dict get $asked $key] $unit]
        }
    }
}

proc bench::file_text {path} {
    if {![file readable $path]} { error "bench: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a circuit file with $ROOT put in, because ngspice itself never expands it
proc bench::circuit_text {relative} {
    variable root
    set text [bench::file_text [file join $root $relative]]
    return [string map [list {$ROOT} $root] $text]
}

# The logic's subcircuit for a deck that ngspice runs in folder, loading the
# product build or another build of make rtl named by vvp (sar_cal_interval8.vvp
# tracks every 8 cycles)
# ngspice folds a .model line to lower case, the sim_args path among them, so an
# absolute path through a folder with capitals never opens. The .vvp is copied
# into the run folder and named from there, as signoff does for its plain decks.
proc bench::logic_text {folder {vvp sar_cal.vvp}} {
    variable root
    if {![regexp {^[a-z0-9_]+\.vvp$} $vvp]} { error "bench: '$vvp' is not a logic build of build/rtl" }
    set built build/rtl/$vvp
    set path [file join $root $built]
    if {![file readable $path]} { error "bench: $path is missing; build it with make rtl" }
    file copy -force $path [file join $folder $vvp]

    set text [bench::file_text [file join $root circuits cal_logic.sp]]
    set named "\$ROOT/build/rtl/sar_cal.vvp"
    if {[string first $named $text] < 0} { error "bench: circuits/cal_logic.sp does not load $named" }
    return [string map [list $named ./$vvp {$ROOT} $root] $text]
}

# True when a line of ngspice's output says that the logic did not load
# d_cosim then leaves every output at 0 V, so a calibration would otherwise read
# as one in which DONE never rose.
proc bench::logic_unloaded {line} {
    foreach message {{Unable to open input file} {d_cosim failed to load} {mismatched XSPICE/co-simulator}} {
        if {[string first $message $line] >= 0} { return 1 }
    }
    return 0
}

# Stops the bench when a log shows that the logic did not load
proc bench::require_logic {text deck log} {
    foreach line [split $text \n] {
        if {[bench::logic_unloaded $line]} {
            error "bench: the calibration logic did not load in $deck, ngspice printed '[string trim $line]' (see $log)"
        }
    }
}

# A deck on the configuration's models and cells, with the project's top levels
proc bench::write_deck {name title body {tops {circuits/inabsorb_analog.sp}} {netlist {}}} {
    variable point
    variable probe_lines
    variable swaps
    set folder [bench::env SIGNOFF_DIR]
    set deck [open [file join $folder $name.sp] w]
    puts $deck $title
    puts $deck ".include [bench::env SIGNOFF_HEADER]"

    # The last .temp and .param of a deck win, while an .options temp= after the
    # header's .temp is ignored by ngspice 45.
    if {[dict size $point]} {
        puts $deck "* temperature and supply of this deck"
        puts $deck ".temp [dict get $point temp]"
        puts $deck ".param vdd=[dict get $point vdd]"
        puts $deck [string trim $probe_lines]
    }
    if {$netlist eq ""} { set netlist [bench::env SIGNOFF_NETLIST] }
    puts $deck ".include $netlist"
    set text ""
    foreach top $tops {
        append text "* $top\n" [bench::circuit_text $top] "\n"
    }
    puts -nonewline $deck [bench::swap_text $text]
    foreach swap $swaps {
        set file [lindex $swap 2]
        puts $deck "* $file"
        puts $deck [bench::circuit_text $file]
    }
    puts $deck $body
    puts $deck ".end"
    close $deck
    return [file join $folder $name.sp]
}

# Later decks instantiate a bench's own cell from file in place of cell
proc bench::swap_cell {cell replacement file} {
    variable swaps
    lappend swaps [list $cell $replacement $file]
}

# Instance lines that end in a swapped cell's name, or in its name and parameters,
# name the replacement instead. A swap that finds no instance stops the bench.
proc bench::swap_text {text} {
    variable swaps
    foreach swap $swaps {
        lassign $swap cell replacement
        set pattern "^(\[xX+\].*\\s)${cell}((?:\\s+\\S+=\\S+)*\\s*)\$"
        if {[regsub -all -line -nocase $pattern $text "\\1$replacement\\2" text] == 0} {
            error "bench: no instance of $cell to replace with $replacement"
        }
    }
    return $text
}

# Runs one deck in the run folder; any ngspice error stops the bench
# The output is read as it comes, because a run whose logic did not load mostly
# hangs at its first time step, so ngspice is stopped at the message.
proc bench::run {deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    # stdout line-buffered, so that ngspice's notes on stderr land between whole
    # lines and never inside a printed value
    set status [catch {open |[list stdbuf -oL ngspice -b [file tail $deck] < /dev/null 2>@1] r} pipe]
    cd $here
    if {$status} { error "bench: ngspice did not start on [file tail $deck]: $pipe" }

    set channel [open $log w]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $channel $line
        append text $line \n
        if {[bench::logic_unloaded $line]} {
            exec kill {*}[pid $pipe]
            break
        }
    }
    close $channel
    set status [catch {close $pipe} message]
    bench::require_logic $text [file tail $deck] $log
    if {$status} { error "bench: ngspice failed on [file tail $deck]: $message (see $log)" }
    foreach pattern {{Error} {error:} {Simulation interrupted} {Timestep too small} {singular matrix}} {
        if {[string first $pattern $text] >= 0} {
            error "bench: ngspice reported '$pattern' on [file tail $deck] (see $log)"
        }
    }
    return $text
}

# Value of one vector at time t, by linear interpolation
proc bench::sample {record name t} {
    set times [dict get $record time]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "bench: time $t lies outside the record of $name"
    }
    return [kick::value_at $times [dict get $record $name] $t]
}

# DONE and CODE read from the pins at time t, and the time DONE first rose
proc bench::logic_state {record t vdd} {
    variable bits
    set threshold [expr {$vdd / 2.0}]
    set done [expr {[bench::sample $record v(done) $t] > $threshold}]
    set code 0
    set weight 1
    foreach bit $bits {
        set level [bench::sample $record v($bit) $t]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "bench: $bit sits at $level V at $t s, neither 0 nor 1"
        }
        if {$level > $threshold} { incr code $weight }
        set weight [expr {$weight * 2}]
    }
    set done_ns ""
    foreach time [dict get $record time] level [dict get $record v(done)] {
        if {$level > $threshold} {
            set done_ns [expr {$time * 1e9}]
            break
        }
    }
    set why ""
    if {!$done} {
        set why "DONE never rose"
    } elseif {$code == 0 || $code == 31} {
        set why "the search ended at the range end, code $code"
    }
    return [dict create done $done code $code done_ns $done_ns why $why]
}

proc bench::calibrated {state} {
    return [expr {[dict get $state why] eq ""}]
}

# The cells' netlist with every device of the kit's RF card put on its plain card
# The two cards have one DC, and the search reads the sensor 50 ns after each step
# of the code, so the calibration transient finds the same code on either, in about
# a third of the time. The RF devices draw other mismatch on the plain card, but
# they are the pair and cascodes, outside the search's loop (design note
# "Calibration transient on the plain card").
proc bench::plain_card_text {netlist} {
    regsub -all -nocase {\mrfmode\s*=\s*1\M} $netlist rfmode=0 text
    return $text
}

# Cascodes of the gain stage by side, the devices whose channel runs from the
# pair's drain to the primary (dp to xdp, dn to xdn, either way round), each as a
# dict of name, gate, model, parameters (the rest of its line) and fingers.
# The post-layout netlist keeps every drawn instance one device, so a side may
# hold several. Magic's own netlist lists every finger as a device of its own,
# so a side of several devices is refused where one of them has a single
# finger: those are the fingers of one drawn instance, on which the card would
# put a tenth of its gate resistance.
proc bench::cascode_instances {netlist} {
    set sides {dp xdp dn xdn}
    set found [dict create dp {} dn {}]
    set names {}
    set inside 0
    set last ""
    foreach line [split $netlist \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {[string index $first 0] eq "+" && $last ne ""} {
            error "bench: the gain stage's cascode $last goes on over a continuation line"
        }
        set last ""
        if {$first eq ".subckt"} { set inside [expr {[string tolower [lindex $fields 1]] eq "gain_stage"}] }
        if {$first eq ".ends"} { set inside 0 }
        if {!$inside || ![string match x* $first] || ![regexp -nocase {\msg13_\w+mos\M} $line]} { continue }
        lassign [string tolower $fields] name drain gate source body model
        if {[llength $fields] < 6 || ![regexp {^sg13_\w+mos$} $model]} {
            error "bench: cannot read the gain stage's device line '$line'"
        }
        foreach {pair primary} $sides {
            if {[lsort [list $drain $source]] ne [lsort [list $pair $primary]]} { continue }
            if {$name in $names} { error "bench: the gain stage holds two devices named [lindex $fields 0]" }
            lappend names $name
            set parameters [join [lrange $fields 6 end]]
            set fingers 1
            if {[regexp -nocase {(?:^|\s)ng\s*=\s*(\S+)} $parameters -> fingers]
                    && (![string is integer -strict $fingers] || $fingers < 1)} {
                error "bench: cannot read the finger count of cascode [lindex $fields 0] from '$fingers'"
            }
            dict lappend found $pair [dict create name [lindex $fields 0] gate [lindex $fields 2] \
                model $model parameters $parameters fingers $fingers]
            set last [lindex $fields 0]
        }
    }

    foreach {pair primary} $sides {
        set instances [dict get $found $pair]
        if {[llength $instances] == 0} { error "bench: the gain stage holds no cascode from $pair to $primary" }
        set gates [lsort -unique [lmap instance $instances { string tolower [dict get $instance gate] }]]
        if {[llength $gates] > 1} {
            error "bench: the cascodes on $pair have their gates on [join $gates {, }], not on one net"
        }
        if {[llength $instances] > 1} {
            foreach instance $instances {
                if {[dict get $instance fingers] == 1} {
                    error "bench: cascode [dict get $instance name] is one of [llength $instances] devices on $pair with a single finger, the fingers of one drawn instance as Magic lists them"
                }
            }
        }
    }
    return $found
}

# Ohms a side, from one resistance for both sides or a dict of dp and dn
proc bench::side_ohms {ohms} {
    if {[llength $ohms] == 1} { set ohms [list dp $ohms dn $ohms] }
    if {[llength $ohms] != 4 || [lsort [dict keys $ohms]] ne {dn dp}} {
        error "bench: '$ohms' is not a gate resistance"
    }
    foreach side {dp dn} {
        set value [dict get $ohms $side]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "bench: '$value' is not a gate resistance"
        }
    }
    return [dict create dp [dict get $ohms dp] dn [dict get $ohms dn]]
}

# The cells' netlist with every cascode of a side moved onto one node,
# gate_series_dp or gate_series_dn, and one resistor of the side's ohms from
# that node to the gate net. ohms is one value for both sides or a dict of dp
# and dn. The resistance is the side's, however many instances the side holds.
proc bench::cascode_gate_text {netlist ohms} {
    set resistance [bench::side_ohms $ohms]
    set cascodes [bench::cascode_instances $netlist]
    set moved {}
    foreach side {dp dn} {
        set node gate_series_$side
        if {[regexp -nocase "\\m$node\\M" $netlist]} { error "bench: the netlist already holds a net $node" }
        foreach instance [dict get $cascodes $side] {
            dict set moved [string tolower [dict get $instance name]] $side
        }
    }

    set inside 0
    set placed {}
    set text ""
    foreach line [split $netlist \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} { set inside [expr {[string tolower [lindex $fields 1]] eq "gain_stage"}] }
        if {$first eq ".ends"} { set inside 0 }
        if {$inside && [dict exists $moved $first]} {
            set side [dict get $moved $first]
            set node gate_series_$side
            set gate [lindex $fields 2]
            set line [join [lreplace $fields 2 2 $node]]
            if {$side ni $placed} {
                append line "\nRgate_series_$side $node $gate [dict get $resistance $side]"
                lappend placed $side
            }
        }
        append text $line \n
    }
    return [string range $text 0 end-1]
}

proc bench::cascode_gate_netlist {ohms} {
    return [bench::folder_netlist cells_cascode_gate.spice [bench::cascode_gate_text [bench::netlist] $ohms]]
}

# Resistance of resistors in parallel
proc bench::parallel_ohms {values} {
    if {[llength $values] == 0} { error "bench: no resistance to put in parallel" }
    set conductance 0.0
    foreach value $values {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "bench: '$value' is not a resistance"
        }
        set conductance [expr {$conductance + 1.0 / $value}]
    }
    return [expr {1.0 / $conductance}]
}

# Gate resistance that the RF card gives each side's cascode, as a dict of dp
# and dn in ohm, from one op run of every instance with its own line's
# parameters on the corner's models. PSP's operating-point rg is the whole
# instance's (RGO and the poly terms of its fingers, divided by m), and the
# instances of a side are in parallel.
proc bench::cascode_gate_card {netlist} {
    set cascodes [bench::cascode_instances $netlist]
    set circuit "Vcard_bias card_bias 0 0.6\n"
    set prints ""
    foreach side {dp dn} {
        set index 0
        foreach instance [dict get $cascodes $side] {
            set name xcard_${side}_$index
            append circuit "$name card_bias card_bias 0 0 [dict get $instance model] [dict get $instance parameters]\n"
            append prints "print @n.$name.n[dict get $instance model]\[rg\]\n"
            incr index
        }
    }
    set deck [bench::write_deck cascode_gate_card "inabsorb cascodes' gate resistance on the RF card" \
        "$circuit.control\nop\n$prints.endc" {}]
    return [bench::card_gate_ohms [bench::run $deck] $cascodes]
}

# Each side's rg in parallel, as the card's run for the cascodes printed it
proc bench::card_gate_ohms {log cascodes} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set result {}
    foreach side {dp dn} {
        set values {}
        set index 0
        foreach instance [dict get $cascodes $side] {
            set path "@n.xcard_${side}_$index.n[dict get $instance model]\[rg\]"
            set pattern "^[string map {. {\.} [ {\[} ] {\]}} $path] = ($number)\\s*\$"
            if {![regexp -line -nocase $pattern $log -> value]} {
                error "bench: the card's run gives no rg for cascode [dict get $instance name] on $side"
            }
            lappend values $value
            incr index
        }
        dict set result $side [bench::parallel_ohms $values]
    }
    return $result
}

# Resistance added again a side for the gate margin: the card's own, and at
# least floor ohm for the gate straps that a capacitance-only extraction leaves out
proc bench::cascode_gate_added {card {floor 20}} {
    set added {}
    foreach side {dp dn} {
        dict set added $side [expr {max([dict get $card $side], $floor)}]
    }
    return $added
}

# Each side's cascodes and gate resistance, with the larger side as the figures
proc bench::print_cascode_gates {cascodes card added} {
    foreach side {dp dn} {
        set count [llength [dict get $cascodes $side]]
        puts [format "cascodes on %s: %d %s, %.2f ohm of the card, %.2f ohm added" $side $count \
            [expr {$count == 1 ? "instance" : "instances"}] [dict get $card $side] [dict get $added $side]]
    }
    puts "cascode_gate_card_ohm = [format %.2f [tcl::mathfunc::max {*}[dict values $card]]]"
    puts "cascode_gate_added_ohm = [format %.2f [tcl::mathfunc::max {*}[dict values $added]]]"
}

proc bench::plain_card_netlist {} {
    return [bench::folder_netlist cells_plain_card.spice [bench::plain_card_text [bench::netlist]]]
}

# A netlist written to the run folder as file, for write_deck
proc bench::folder_netlist {file text} {
    set path [file join [bench::env SIGNOFF_DIR] $file]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Whole circuit from power-up through calibration, with no tone, on the plain card
# 10 Gohm from every node to ground lets the ramp through half supply converge,
# where one mismatch draw stopped with 'Timestep too small' on the CLK input.
# reltol=1e-3, the trapezoidal rule and a 5 ns step limit take far fewer steps,
# and found the same code on every sample tried (design note "Calibration
# transient on the plain card"). xmu=0.45 damps the trapezoidal rule a little,
# because one draw stopped with 'Timestep too small' in a comparator decision
# (design note "Comparator decision stops the trapezoidal rule"). Control lines
# given run after the transient.
# The run stops 8 ns after DONE, which rises near 711.5 ns at every corner at
# 20 MHz.
# The comparator's periods run at ngspice's trtol of 1 for XSPICE devices, where
# a looser error control stalls the latch near balance, and the rest at SPICE's
# 7, as in the chain (design notes "Cost of CI" and "Time reversal in the
# calibration transient").
# A calibration is shared between the benches of one signoff run that run the
# same deck (bench::shared_run).
proc bench::calibrate {{stop 720n} {saves {}} {name calibration} {control {}}} {
    set vectors [concat {v(done) v(code0) v(code1) v(code2) v(code3) v(code4)} $saves]
    lassign [bench::whole_transient $name "inabsorb calibration transient" $vectors \
        [bench::comparator_periods] $stop $control sar_cal.vvp {} {} 1] record log
    set state [bench::logic_state $record [expr {[bench::number $stop] - 1e-9}] [bench::supply]]
    dict set state record $record
    dict set state log $log
    return $state
}

# One transient of the whole circuit on the plain card, with trtol 1 inside the
# windows, its vectors written to name.dat and read back as {record log}. The
# stimulus is the calibration's unless given, vvp names the logic's build, and
# netlist replaces the plain card's cells (the configuration's, for a tone).
# With shared 1 the record of the same deck is read where another bench of the
# signoff run has already run it.
proc bench::whole_transient {name title vectors windows stop {control {}} {vvp sar_cal.vvp} {stimulus {}} {netlist {}} {shared 0}} {
    if {$stimulus eq ""} { set stimulus [bench::circuit_text benches/calibration.inc] }
    lassign [steps::control_lines $windows "tran 5n $stop"] stops run
    set body [bench::circuit_text circuits/inabsorb.sp]
    append body "\n" [bench::logic_text [bench::env SIGNOFF_DIR] $vvp]
    append body "\n.param vtone=0\n" $stimulus
    append body "\n.param iref=[bench::iref]\n"
    if {[info exists ::env(SIGNOFF_TCLK)]} { append body ".param tclk=$::env(SIGNOFF_TCLK)\n" }
    append body "
.control
${stops}save $vectors
option $::bench::transient_options
${run}$control
set wr_singlescale
set wr_vecnames
wrdata $name.dat $vectors
.endc"
    if {$netlist eq ""} { set netlist [bench::plain_card_netlist] }
    set deck [bench::write_deck $name $title $body {circuits/inabsorb_analog.sp} $netlist]
    if {$shared} {
        set log [bench::shared_run $deck $name.dat $netlist $vvp]
    } else {
        set log [bench::run $deck]
    }
    steps::check $log $windows
    set record [table::read [file join [bench::env SIGNOFF_DIR] $name.dat] [concat time $vectors]]
    return [list $record $log]
}

# Runs of one signoff run keep their shared records beside its spec folder,
# which signoff empties at every run. A run folder outside a spec folder shares nothing.
proc bench::shared_store {folder} {
    set spec [file dirname [file dirname [file normalize $folder]]]
    if {[file tail $spec] ne "spec"} { return "" }
    return [file join [file dirname $spec] shared]
}

proc bench::file_bytes {path} {
    if {![file readable $path]} { error "bench: cannot read $path" }
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# All that decides a whole-circuit run's result, with its run folder's path
# taken out: the deck, the header with the corner and seed, the cells and the
# logic's build. Comment lines are left out of the SPICE files, because
# signoff names the bench in the first line of its cells.
proc bench::run_key {deck netlist vvp} {
    set folder [file dirname [file normalize $deck]]
    set key ""
    foreach {label path} [list deck $deck header [bench::env SIGNOFF_HEADER] cells $netlist] {
        set lines [lsearch -all -inline -not -regexp [split [bench::file_bytes $path] \n] {^\s*\*}]
        append key "== $label\n" [string map [list $folder <run>] [join $lines \n]] "\n"
    }
    append key "== logic\n" [bench::file_bytes [file join $folder $vvp]] "\n"
    return $key
}

# Runs a deck, or copies the record and log of a run of the same deck on the
# same header, cells and logic that another bench of this signoff run has
# made. Identical inputs give ngspice's identical result, so every bench at a
# corner need not calibrate again. A finished run is published by renaming
# its folder into place, so a reader never sees a part. Two benches that run
# the same deck at once both run it, and the first to finish publishes.
proc bench::shared_run {deck record netlist vvp} {
    set folder [file dirname [file normalize $deck]]
    set log_path [file rootname $deck].log
    set store [bench::shared_store $folder]
    if {$store eq ""} { return [bench::run $deck] }

    set key [bench::run_key $deck $netlist $vvp]
    set entry [file join $store [format %08x [zlib crc32 $key]]]
    if {[file isdirectory $entry]} {
        foreach part {key record log source} {
            if {![file isfile [file join $entry $part]]} { error "bench: the shared run $entry has no $part" }
        }
        if {[bench::file_bytes [file join $entry key]] eq $key} {
            file copy -force [file join $entry record] [file join $folder $record]
            file copy -force [file join $entry log] $log_path
            puts "[file tail $deck]: the same deck ran in [bench::file_text [file join $entry source]], whose record is read"
            return [bench::file_text $log_path]
        }
        return [bench::run $deck]
    }

    set log [bench::run $deck]
    set spec [file dirname [file dirname $folder]]
    set partial $entry.[pid]
    file mkdir $partial
    set channel [open [file join $partial key] wb]
    puts -nonewline $channel $key
    close $channel
    set channel [open [file join $partial source] w]
    puts -nonewline $channel [string range $folder [string length $spec/] end]
    close $channel
    file copy [file join $folder $record] [file join $partial record]
    file copy $log_path [file join $partial log]
    if {[catch {file rename $partial $entry}]} { file delete -force $partial }
    return $log
}

# Edges in seconds of the comparator's decisions, each from 1 ns before the CLK
# fall that clocks the latch to 2 ns after the CLK rise that reads it, for the
# tolerance by phase of the chain and the calibration transient
# EN comes 10 ns before a CLK edge, the synchroniser takes two edges, and each of
# the five bits takes two CLK periods, the comparator deciding while CLK is low
# in the second. CLK falls half a period after it rises. At trtol 7 the latch can
# stall near balance, because the looser error control takes long steps there
# and damps its regeneration (design note "Cost of CI").
proc bench::comparator_periods {} {
    variable root
    set enable [bench::deck_param [file join $root benches calibration.inc] ten]
    set period [bench::clock_period]
    set windows {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set enabled [expr {$enable + 10e-9 + (2 + 2 * $bit) * $period}]
        lappend windows [expr {$enabled + $period / 2 - 1e-9}] [expr {$enabled + $period + 2e-9}]
    }
    return $windows
}

# CLK period in seconds, the deck's unless a record sets one (--at tclk=25n)
# EN comes 10 ns before a CLK edge only when the period divides its time.
proc bench::clock_period {} {
    variable root
    set stimulus [file join $root benches calibration.inc]
    set enable [bench::deck_param $stimulus ten]
    if {[info exists ::env(SIGNOFF_TCLK)]} {
        set value $::env(SIGNOFF_TCLK)
        if {[catch {bench::number $value} period]} {
            error "bench: SIGNOFF_TCLK '$value' is not a CLK period"
        }
    } else {
        set period [bench::deck_param $stimulus tclk]
    }
    if {$period < 4e-9} { error "bench: a CLK period of [format %g $period] s leaves no time between its 1 ns edges" }
    set cycles [expr {$enable / $period}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "bench: a CLK period of [format %g $period] s does not divide the EN time of [format %g $enable] s"
    }
    return $period
}

proc bench::number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([0-9.eE+-]+)([fpnum]?)$} $value -> number unit]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    error "bench: cannot read the number $value"
}

# Stops the bench with no figure when calibration failed
proc bench::require_calibration {state name {figure code}} {
    puts "$figure = [dict get $state code]"
    if {![bench::calibrated $state]} {
        puts "$name: calibration failed ([dict get $state why]), so no figure is printed"
        exit 1
    }
}

# The analog top with the logic's outputs held by sources at its output buffers
# Calibrated: the code found and DONE high.  Reset: 10000 with DONE low, as with no CLK.
# TRACK, OVR and CODE_IN[4:0] are tied to VSS, for search and hold.
# Parameters given (lin=1n) go on the analog top's instance line.
proc bench::held_circuit {code done {parameters {}}} {
    variable bits
    set text "Vsupply vdd 0 {vdd}\nIreference 0 iref [bench::iref]\nRreference iref 0 1meg\n"
    append text "Vclock clk 0 0\nVenable en 0 {vdd}\n"
    set weight 1
    foreach bit $bits {
        set level [expr {($code & $weight) ? "{vdd}" : "0"}]
        append text "Vhold_$bit ${bit}_d 0 $level\n"
        set weight [expr {$weight * 2}]
    }
    append text "Vhold_done done_d 0 [expr {$done ? "{vdd}" : "0"}]\n"
    append text "Vhold_cmp cmp_en_d 0 0\nVhold_sense sense_en_d 0 0\n"
    append text "Cdone done 0 1p\n"
    foreach bit $bits { append text "C$bit $bit 0 1p\n" }
    append text "Xdut inp inn outp outn vdd 0 iref clk en done code0 code1 code2 code3 code4\n"
    append text "+ 0 0 0 0 0 0 0\n"
    append text "+ clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d\n"
    append text "+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d\n"
    append text "+ inabsorb_analog"
    foreach parameter $parameters { append text " $parameter" }
    append text "\n"
    return $text
}

# The held circuit with the conventional input of benches/input_network_conventional.sp:
# its series gate coil on the analog top and its capacitors at the pins. The
# caller swaps the twin's network in for input_network.
proc bench::conventional_circuit {code} {
    set text [bench::held_circuit $code 1 {lin1={lin_conventional} lin2=0 lgate=0}]
    append text "Xmatch inp inn 0 input_match_conventional\n"
    return $text
}

# Ports of the differential two-port for the sp analysis, 100 ohm and floating
# on both sides. A port source puts its z0 in series with itself in every
# analysis, so the input port takes no DC from VB.
proc bench::port_lines {{input {inp inn}} {output {outp outn}}} {
    foreach nodes [list $input $output] {
        if {[llength $nodes] != 2} { error "bench: a port needs two nodes, not '$nodes'" }
    }
    return "Vport1 [join $input] dc 0 portnum 1 z0 100\nVport2 [join $output] dc 0 portnum 2 z0 100"
}

# wrdata lines for a table of vectors with a header line naming its columns
proc bench::table_lines {file vectors} {
    return "set wr_singlescale\nset wr_vecnames\nwrdata $file [join $vectors]"
}

# The held circuit between the two ports through op and the sp analysis, with
# op_lines after the operating point and control after sp, on netlist in place
# of the configuration's cells where given; returns the log
# Newton from zero never finds the held circuit's operating point, so each op
# (and the one that sp runs first) goes straight to gmin stepping (noopiter),
# which saves about 100 iterations an op.
proc bench::sp_run {name code done sweep {op_lines {}} {control {}} {circuit {}} {netlist {}}} {
    set body [expr {$circuit eq "" ? [bench::held_circuit $code $done] : $circuit}]
    append body "
* ports, floating 100 ohm
[bench::port_lines]
.control
option noopiter
op
$op_lines
sp $sweep
$control
.endc"
    return [bench::run [bench::write_deck $name "inabsorb two-port at code $code" $body \
        {circuits/inabsorb_analog.sp} $netlist]]
}

# The four S-parameters of an sp run in a table, read back as complex lists
proc bench::sp_table {file} {
    return [bench::table_lines $file {s_1_1 s_2_1 s_1_2 s_2_2}]
}

proc bench::sp_read {path} {
    set record [table::read $path {frequency s_1_1 s_2_1 s_1_2 s_2_2}]
    return [dict create frequency [dict get $record frequency] \
        s11 [dict get $record s_1_1] s21 [dict get $record s_2_1] \
        s12 [dict get $record s_1_2] s22 [dict get $record s_2_2]]
}

# S-parameters of the held circuit from one sp run
proc bench::two_port {name code done sweep {op_lines {}}} {
    set log [bench::sp_run $name $code $done $sweep $op_lines [bench::sp_table $name.dat]]
    set s [bench::sp_read [file join [bench::env SIGNOFF_DIR] $name.dat]]
    dict set s log $log
    return $s
}

proc bench::db_list {values} {
    set result {}
    foreach value $values { lappend result [complex::db20 $value] }
    return $result
}

# Current sources whose VDS - VDSAT sets the headroom, below the analog top
# The sensor is off after DONE, so its devices are not among them, and a bit that
# is off has no current in its unit or cascode. An extraction renumbers a drawn
# block's devices, so each is named by its block, drain, gate and source.
namespace eval bench {
    variable headroom_nets {
        core dp gp sp nmos core dn gn sn nmos core dac_base nbias vss nmos
        gain_stage xdp vdd dp nmos gain_stage xdn vdd dn nmos
        bias_dac sum vcas dac_base nmos bias_dac vs sum vdd pmos
        bias_dac xb iref xs nmos bias_dac vcas xb vdd pmos
    }
    variable block_instance {core xcore gain_stage xgain bias_dac xdac}
}

# Name of the first device of subcircuit cell between drain and source, either
# way round, with its gate on gate
proc bench::cell_device {netlist cell drain gate source} {
    set inside 0
    foreach line [split $netlist \n] {
        set fields [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $fields 0] eq ".subckt"} { set inside [expr {[lindex $fields 1] eq $cell}] }
        if {[lindex $fields 0] eq ".ends"} { set inside 0 }
        if {!$inside || ![string match x* [lindex $fields 0]] || [llength $fields] < 6} { continue }
        lassign $fields name d g s
        if {$g eq $gate && (($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain))} {
            return $name
        }
    }
    error "bench: no device of $cell between $drain and $source with its gate on $gate"
}

proc bench::core_device {netlist drain gate source} {
    return [bench::cell_device $netlist core $drain $gate $source]
}

# The cells' netlist that signoff gives the bench
proc bench::netlist {} {
    return [bench::file_text [bench::env SIGNOFF_NETLIST]]
}

# Devices and kinds for the headroom at a code, found in the netlist that the bench
# simulates: one unit and the cascode of every bit that is on
proc bench::headroom_devices {netlist code} {
    variable headroom_nets
    variable block_instance
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "bench: '$code' is not a code of 0 to 31"
    }
    set devices {}
    foreach {cell drain gate source kind} $headroom_nets {
        lappend devices [dict get $block_instance $cell].[bench::cell_device $netlist $cell $drain $gate $source] $kind
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$code & (1 << $bit)} {
            lappend devices xcore.[bench::core_device $netlist dac$bit nbias vss] nmos \
                xdac.[bench::cell_device $netlist bias_dac sum cas$bit dac$bit] nmos
        }
    }
    return $devices
}

# What a device of the headroom list is, for the log: the core's devices by the
# net that tells them apart, the others by their instance
proc bench::headroom_role {netlist device} {
    if {![regexp {^xcore\.(\S+)$} $device -> name]} { return $device }
    foreach {drain gate source role} {dp gp sp {pair M1a} dn gn sn {pair M1b} dac_base nbias vss {DAC base unit}
            dac0 nbias vss {DAC bit 0 unit} dac1 nbias vss {DAC bit 1 unit} dac2 nbias vss {DAC bit 2 unit}
            dac3 nbias vss {DAC bit 3 unit} dac4 nbias vss {DAC bit 4 unit}} {
        if {![catch {bench::core_device $netlist $drain $gate $source} found] && $found eq $name} {
            return "$device ($role)"
        }
    }
    error "bench: $device is no device of the headroom list"
}

proc bench::headroom_probe {devices} {
    set lines ""
    foreach {device kind} $devices {
        set path "@n.xdut.$device.nsg13_lv_$kind"
        append lines "print ${path}\[vds\] ${path}\[vdss\]\n"
    }
    return $lines
}

# Least |VDS| - |VDSAT| in mV over the devices printed in an ngspice log
proc bench::headroom {log devices} {
    return [lindex [bench::headroom_least $log $devices] 0]
}

# The least margin in mV and the device that has it
proc bench::headroom_least {log devices} {
    set least ""
    set worst ""
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach {device kind} $devices {
        set found {}
        foreach quantity {vds vdss} {
            set pattern "@n\\.xdut\\.[string map {. \\.} $device]\\.nsg13_lv_$kind\\\[$quantity\\\] = ($number)\\s*$"
            if {![regexp -line -nocase $pattern $log -> value]} {
                error "bench: no $quantity printed for $device"
            }
            lappend found [expr {abs($value)}]
        }
        set margin [expr {([lindex $found 0] - [lindex $found 1]) * 1e3}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $device
        }
    }
    if {$least eq ""} { error "bench: no devices for the headroom" }
    return [list $least $worst]
}

# The least margin in mV of the pair's devices alone, which the source path's
# IR drop comes off, and the device that has it
proc bench::headroom_pair {log devices netlist} {
    set pair {}
    foreach {device kind} $devices {
        if {[string match {*(pair M1[ab])} [bench::headroom_role $netlist $device]]} { lappend pair $device $kind }
    }
    if {[llength $pair] == 0} { error "bench: the headroom list holds no device of the pair" }
    return [bench::headroom_least $log $pair]
}

# Value of a top-level .param as a deck sets it, the last setting winning as in ngspice
proc bench::deck_param {deck name} {
    set text [bench::file_text $deck]
    set value ""
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.param\\s+(?:.*\\s)?$name\\s*=\\s*(\\S+)" $line -> found]} {
            set value $found
        }
    }
    if {$value eq ""} { error "bench: $deck sets no .param $name" }
    return [bench::number $value]
}
