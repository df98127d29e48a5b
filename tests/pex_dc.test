# DC branch currents of every drawn block at tt on Magic's netlist and on the
# post-layout netlist of layout/pex.tcl, which must agree within 0.1%. Needs
# make pex.

source [file join [file dirname [info script]] support.tcl]

set blocks {core input_network gain_stage bias_dac gm_sensor strongarm logic_io mixer}
set tolerance 1e-3
# The compact model splits gate leakage by finger, so a port that carries only
# leakage (under 100 nA, where the gates' few hundred pA differ by up to 1.3%)
# is held to 0.1% of 100 nA instead of its own current.
set floor 1e-7

# every port at its own voltage between 0.2 and 1.1 V, the rails at theirs, so
# that each branch conducts
proc port_voltage {port index} {
    switch -- [string tolower $port] {
        vdd { return 1.2 }
        vss { return 0 }
    }
    format %.4f [expr {0.2 + 0.9 * fmod(($index + 1) * 0.618034, 1.0)}]
}

proc dc_deck {block magic written} {
    set ports [lrange [regexp -line -inline "^\\.subckt $block .*\$" $written] 0 0]
    set ports [lrange [lindex $ports 0] 2 end]
    set magic [regsub -line "^\\.subckt $block " $magic ".subckt ${block}_magic "]
    set magic [regsub -line "^\\.ends $block\\s*\$" $magic ".ends ${block}_magic"]

    set text "DC branch currents of $block on both netlists\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append text ".lib [file join $::kit_root models $lib] $section\n"
    }
    append text ".temp 27\n$magic\n$written\n"
    set magic_nets {}
    set written_nets {}
    set index 0
    foreach port $ports {
        set volts [port_voltage $port $index]
        append text "vm$index m_$port 0 dc $volts\nvw$index w_$port 0 dc $volts\n"
        lappend magic_nets m_$port
        lappend written_nets w_$port
        incr index
    }
    append text "xmagic [join $magic_nets] ${block}_magic\nxwritten [join $written_nets] $block\n"
    append text ".control\nop\n"
    for {set k 0} {$k < [llength $ports]} {incr k} {
        append text "let im = vm$k#branch\nlet iw = vw$k#branch\necho branch [lindex $ports $k] \$&im \$&iw\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# port -> {Magic's current, written current} from the echo lines of a run
proc branch_currents {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^branch (\S+) (\S+) (\S+)$} $line -> port magic written]} {
            if {![string is double -strict $magic] || ![string is double -strict $written]} {
                error "unparsed branch line: $line"
            }
            dict set result $port [list $magic $written]
        }
    }
    return $result
}

proc worst_difference {currents} {
    set worst 0.0
    set where ""
    dict for {port pair} $currents {
        lassign $pair magic written
        set error [expr {abs($written - $magic) / max(abs($magic), $::floor)}]
        if {$error >= $worst} {
            set worst $error
            set where $port
        }
    }
    list $worst $where
}

test pex-dc-worst {the worst difference is found in either order, leakage against the floor} -body {
    set first [worst_difference {a {1e-3 1.002e-3} b {-2e-3 -2.001e-3}}]
    set second [worst_difference {b {-2e-3 -2.001e-3} a {1e-3 1.002e-3}}]
    list [format %.5f [lindex $first 0]] [lindex $first 1] [format %.5f [lindex $second 0]] [lindex $second 1] \
        [format %.5f [lindex [worst_difference {g {1e-10 3e-10}}] 0]]
} -result {0.00200 a 0.00200 a 0.00200}

test pex-dc-unparsed {a garbled branch line fails} -body {
    branch_currents "branch vdd 1e-3 nan?"
} -returnCodes error -match glob -result {unparsed branch line*}

foreach block $blocks {
    test pex-dc-$block "DC branch currents of $block agree on both netlists" -body {
        set magic [read_text [file join $project_root build pex magic $block.spice]]
        set written [read_text [file join $project_root build pex $block.spice]]
        set folder [run_text pex_dc_$block.sp [dc_deck $block $magic $written] {psp103.osdi psp103_nqs.osdi r3_cmc.osdi}]
        set currents [branch_currents [read_text [file join $folder ngspice.log]]]
        set ports [lrange [lindex [regexp -line -inline "^\\.subckt $block .*\$" $written] 0] 2 end]
        if {[dict size $currents] != [llength $ports]} {
            error "[dict size $currents] branch currents for [llength $ports] ports"
        }
        lassign [worst_difference $currents] worst port
        puts "$block: worst branch current difference [format %.2e $worst] at $port"
        expr {$worst <= $tolerance}
    } -result 1
}


finish
