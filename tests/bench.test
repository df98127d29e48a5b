# The benches' own readings: logic state from pin voltages, headroom from an ngspice log

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches common.tcl]

# A record of the logic pins, code given as bits LSB first, sampled at 1 ns steps
proc pins {code_bits done_level {done_rise_ns 5}} {
    set record [dict create time {0 1e-9 2e-9 5e-9 6e-9 10e-9}]
    set done {}
    foreach t [dict get $record time] {
        lappend done [expr {$t >= ($done_rise_ns - 0.01) * 1e-9 ? $done_level : 0.0}]
    }
    dict set record v(done) $done
    foreach bit {code0 code1 code2 code3 code4} level $code_bits {
        dict set record v($bit) [lrepeat 6 $level]
    }
    return $record
}

# Logic state

test bench-1.1 {code 01100 with DONE high reads 12, calibrated} -body {
    set state [bench::logic_state [pins {0 0 1.2 1.2 0} 1.2] 8e-9 1.2]
    list [dict get $state done] [dict get $state code] [bench::calibrated $state]
} -result {1 12 1}

test bench-1.2 {code 00011 reads 3, so the bit order is LSB first} -body {
    dict get [bench::logic_state [pins {1.2 1.2 0 0 0} 1.2] 8e-9 1.2] code
} -result 3

test bench-1.3 {the time DONE rose is the first sample above half supply} -body {
    dict get [bench::logic_state [pins {0 0 1.2 1.2 0} 1.2 6] 8e-9 1.2] done_ns
} -match within -result {6.0 1e-9}

test bench-1.4 {DONE low is a failed calibration} -body {
    set state [bench::logic_state [pins {0 0 1.2 1.2 0} 0.0] 8e-9 1.2]
    list [dict get $state done] [bench::calibrated $state] [dict get $state why]
} -result {0 0 {DONE never rose}}

test bench-1.5 {a search that ends at 11111 is a failed calibration} -body {
    set state [bench::logic_state [pins {1.2 1.2 1.2 1.2 1.2} 1.2] 8e-9 1.2]
    list [dict get $state code] [bench::calibrated $state]
} -result {31 0}

test bench-1.6 {a search that ends at 00000 is a failed calibration} -body {
    set state [bench::logic_state [pins {0 0 0 0 0} 1.2] 8e-9 1.2]
    list [dict get $state code] [bench::calibrated $state]
} -result {0 0}

test bench-1.7 {a bit halfway between the rails is refused} -body {
    bench::logic_state [pins {0 0.6 1.2 1.2 0} 1.2] 8e-9 1.2
} -returnCodes error -match glob -result "bench: code1 sits at 0.6 V *"

test bench-1.8 {a time outside the record is refused} -body {
    bench::logic_state [pins {0 0 1.2 1.2 0} 1.2] 20e-9 1.2
} -returnCodes error -match glob -result "bench: time 20e-9 lies outside the record of v(done)"

test bench-1.9 {a missing pin vector is refused} -body {
    set record [pins {0 0 1.2 1.2 0} 1.2]
    dict unset record v(code3)
    bench::logic_state $record 8e-9 1.2
} -returnCodes error -match glob -result "*v(code3)*"

# Headroom from printed VDS and VDSAT

set devices {xcore.xm1a_1 nmos xcore.xm1b_1 nmos xgain.xm2a nmos xgain.xm2b nmos
    xcore.xmu_base_1 nmos xdac.xmc_base nmos xdac.xmpm pmos}

proc headroom_log {margins} {
    set log "Doing analysis at TEMP = 27.000000\n"
    foreach {device kind} $::devices margin $margins {
        set sign [expr {$kind eq "pmos" ? -1 : 1}]
        set vdsat 0.200
        set vds [expr {$vdsat + $margin / 1000.0}]
        append log "@n.xdut.$device.nsg13_lv_$kind\[vds\] = [expr {$sign * $vds}]\n"
        append log "@n.xdut.$device.nsg13_lv_$kind\[vdss\] = [expr {$sign * $vdsat}]\n"
    }
    return $log
}

test bench-2.1 {the least margin, found first in the list} -body {
    bench::headroom [headroom_log {60 300 250 240 230 220 210}] $devices
} -match within -result {60.0 1e-9}

test bench-2.2 {the least margin, found last in the list, on the PMOS mirror} -body {
    bench::headroom [headroom_log {300 250 240 230 220 210 75}] $devices
} -match within -result {75.0 1e-9}

test bench-2.3 {a PMOS prints negative VDS and VDSAT, and its margin stays positive} -body {
    set log [headroom_log {300 300 300 300 300 300 120}]
    list [regexp {xmpm\.nsg13_lv_pmos\[vds\] = -} $log] [bench::headroom $log $devices]
} -match within -result {{1 120.0} 1e-9}

test bench-2.4 {a device that printed nothing fails} -body {
    set log [headroom_log {60 300 250 240 230 220 210}]
    regsub -all {[^\n]*xm2b[^\n]*\n} $log "" log
    bench::headroom $log $devices
} -returnCodes error -result "bench: no vds printed for xgain.xm2b"

test bench-2.10 {the device with the least margin, first or last in the list} -body {
    set result {}
    foreach margins {{60 300 250 240 230 220 210} {300 250 240 230 220 210 75}} {
        lassign [bench::headroom_least [headroom_log $margins] $devices] margin device
        lappend result [format %.1f $margin] $device
    }
    set result
} -result {60.0 xcore.xm1a_1 75.0 xdac.xmpm}

test bench-2.11 {an empty device list fails} -body {
    bench::headroom_least "Doing analysis at TEMP = 27.000000\n" {}
} -returnCodes error -result "bench: no devices for the headroom"

test bench-2.5 {a garbled value fails} -body {
    set log [headroom_log {60 300 250 240 230 220 210}]
    regsub {(xm2a\.nsg13_lv_nmos\[vdss\] = )\S+} $log {\1nan} log
    bench::headroom $log $devices
} -returnCodes error -result "bench: no vdss printed for xgain.xm2a"

# Core devices by their nets, since the extraction renumbers them

set netlist {* cells
.subckt gain_stage dp dn xdp xdn outp outn vdd vss
XM2a xdp vdd dp vss sg13_lv_nmos w=210u l=0.13u ng=70
XM2b xdn vdd dn vss sg13_lv_nmos w=210u l=0.13u ng=70
.ends gain_stage
.subckt bias_dac iref vs vb dac_base dac0 dac1 dac2 dac3 dac4 vdd vss
XMxn xb iref xs vss sg13_lv_nmos w=8u l=4u ng=4
XMpy vcas xb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMc_base sum vcas dac_base vss sg13_lv_nmos w=6u l=0.3u ng=6
XMc1 sum cas1 dac1 vss sg13_lv_nmos w=2u l=0.3u ng=2
XMc4 sum cas4 dac4 vss sg13_lv_nmos w=16u l=0.3u ng=16
XMpm vs sum vdd vdd sg13_lv_pmos w=456u l=0.5u ng=76
.ends bias_dac
.subckt core gp gn dp dn sp sn vs r1d r2d r2s nbias dac_base dac0 dac1 dac2 dac3 dac4 vss
X0 vss nbias dac1 vss sg13_lv_nmos ad=0.68p w=2u l=4u
X7 dp gp sp vss sg13_lv_nmos w=2u l=0.13u rfmode=1
X12 sn gn dn vss sg13_lv_nmos w=2u l=0.13u rfmode=1
X3 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u
X5 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u
.ends core
}

test bench-2.6 {a core device is found by drain, gate and source} -body {
    bench::core_device $netlist dp gp sp
} -result x7

test bench-2.7 {a device drawn with drain and source swapped is found too} -body {
    list [bench::core_device $netlist dn gn sn] [bench::core_device $netlist dac_base nbias vss]
} -result {x12 x3}

test bench-2.8 {a device outside the core is not taken} -body {
    bench::core_device $netlist xdp vdd dp
} -returnCodes error -result "bench: no device of core between xdp and dp with its gate on vdd"

test bench-2.8.1 {a device of another block is found in its own subcircuit only} -body {
    list [bench::cell_device $netlist gain_stage dp vdd xdp] [bench::cell_device $netlist bias_dac vs sum vdd] \
        [catch {bench::cell_device $netlist bias_dac xdp vdd dp} message] $message
} -result {xm2a xmpm 1 {bench: no device of bias_dac between xdp and dp with its gate on vdd}}

set fixed {xcore.x7 nmos xcore.x12 nmos xcore.x3 nmos xgain.xm2a nmos xgain.xm2b nmos xdac.xmc_base nmos xdac.xmpm pmos
    xdac.xmxn nmos xdac.xmpy pmos}

test bench-2.9 {at code 0 the headroom list names the found core devices and the fixed ones} -body {
    bench::headroom_devices $netlist 0
} -result [list {*}$fixed]

test bench-2.12 {a bit that is on adds its unit and its cascode, one that is off adds nothing} -body {
    list [lrange [bench::headroom_devices $netlist 2] 18 end] [lrange [bench::headroom_devices $netlist 16] 18 end] \
        [lrange [bench::headroom_devices $netlist 18] 18 end]
} -result {{xcore.x0 nmos xdac.xmc1 nmos} {xcore.x5 nmos xdac.xmc4 nmos} {xcore.x0 nmos xdac.xmc1 nmos xcore.x5 nmos xdac.xmc4 nmos}}

test bench-2.13 {a bit whose unit is missing from the core fails} -body {
    bench::headroom_devices $netlist 1
} -returnCodes error -result "bench: no device of core between dac0 and vss with its gate on nbias"

# The pair's own headroom, from the same printed VDS and VDSAT

set pair_devices {xcore.x7 nmos xgain.xm2a nmos xcore.x12 nmos xdac.xmpm pmos}

proc pair_log {margins} {
    set log ""
    foreach {device kind} $::pair_devices margin $margins {
        set sign [expr {$kind eq "pmos" ? -1 : 1}]
        append log "@n.xdut.$device.nsg13_lv_$kind\[vds\] = [expr {$sign * (0.2 + $margin / 1000.0)}]\n"
        append log "@n.xdut.$device.nsg13_lv_$kind\[vdss\] = [expr {$sign * 0.2}]\n"
    }
    return $log
}

test bench-2.16 {the pair's least margin leaves out lower margins of other devices, either side} -body {
    set result {}
    foreach margins {{90 40 120 30} {120 40 90 30}} {
        lassign [bench::headroom_pair [pair_log $margins] $pair_devices $netlist] margin device
        lappend result [format %.1f $margin] $device
    }
    set result
} -result {90.0 xcore.x7 90.0 xcore.x12}

test bench-2.17 {a list without the pair fails} -body {
    bench::headroom_pair [pair_log {90 40 120 30}] {xgain.xm2a nmos xdac.xmpm pmos} $netlist
} -returnCodes error -result "bench: the headroom list holds no device of the pair"

test bench-2.18 {a pair device that printed nothing fails} -body {
    set log [pair_log {90 40 120 30}]
    regsub -all {[^\n]*x12[^\n]*\n} $log "" log
    bench::headroom_pair $log $pair_devices $netlist
} -returnCodes error -result "bench: no vds printed for xcore.x12"

test bench-2.15 {a core device of the list is named by its role, any other by its instance} -body {
    list [bench::headroom_role $netlist xcore.x7] [bench::headroom_role $netlist xcore.x12] \
        [bench::headroom_role $netlist xcore.x5] [bench::headroom_role $netlist xdac.xmpm]
} -result {{xcore.x7 (pair M1a)} {xcore.x12 (pair M1b)} {xcore.x5 (DAC bit 4 unit)} xdac.xmpm}

test bench-2.16 {a core device that is on no list fails} -body {
    bench::headroom_role $netlist xcore.x99
} -returnCodes error -result "bench: xcore.x99 is no device of the headroom list"

test bench-2.14 {a code outside 0 to 31 fails} -body {
    list [catch {bench::headroom_devices $netlist 32} one] $one [catch {bench::headroom_devices $netlist x} two] $two
} -result {1 {bench: '32' is not a code of 0 to 31} 1 {bench: 'x' is not a code of 0 to 31}}

# SPICE numbers

test bench-3.1 {SPICE scale suffixes} -body {
    list [bench::number 790n] [bench::number 1.5u] [bench::number 2e-9]
} -match within -result {{790e-9 1.5e-6 2e-9} 1e-15}

test bench-3.2 {an unknown suffix fails} -body {
    bench::number 10x
} -returnCodes error -result "bench: cannot read the number 10x"

# Deck parameters

proc deck_file {text} {
    set folder [new_folder]
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test bench-4.1 {a .param with a scale suffix, among others on its line} -body {
    bench::deck_param [deck_file "title\n.param ttone=800n vtone=28.28m\nR1 a 0 1k\n"] vtone
} -match within -result {0.02828 1e-12}

test bench-4.2 {the last setting wins, in both orders} -body {
    list [bench::deck_param [deck_file ".param vtone=10m\n.param vtone=30m\n"] vtone] \
        [bench::deck_param [deck_file ".param vtone=30m\n.param vtone=10m\n"] vtone]
} -match within -result {{0.03 0.01} 1e-12}

test bench-4.3 {a name that only ends the same is not taken} -body {
    bench::deck_param [deck_file ".param xvtone=5m\n"] vtone
} -returnCodes error -match glob -result "bench: * sets no .param vtone"

test bench-4.4 {a garbled value fails} -body {
    bench::deck_param [deck_file ".param vtone=abc\n"] vtone
} -returnCodes error -result "bench: cannot read the number abc"

test bench-4.5 {a missing deck fails} -body {
    bench::deck_param /nonexistent/run.sp vtone
} -returnCodes error -result "bench: cannot read /nonexistent/run.sp"

# Temperature and supply of a deck, read back from ngspice

proc point_folder {} {
    set folder [new_folder]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set channel [open $::env(SIGNOFF_HEADER) w]
    puts $channel ".temp 27\n.param vdd=1.2"
    close $channel
    set channel [open $::env(SIGNOFF_NETLIST) w]
    puts $channel "* no cells"
    close $channel
    return $folder
}

# Writes a deck at a point on a header at 27 C and 1.2 V, runs it and reads its log
proc point_run {temp vdd} {
    point_folder
    bench::set_point $temp $vdd
    set deck [bench::write_deck point "point test" \
        "Vsupply vdd 0 {vdd}\nRload vdd 0 1k\n.control\nop\nprint v(temperature_probe) v(vdd)\n.endc" {}]
    set bench::point {}
    set folder [run_text point.sp [read_text $deck]]
    return [bench::printed_point [read_text [file join $folder ngspice.log]]]
}

test bench-5.1 {a deck at 105 C and 1.08 V on a header at 27 C and 1.2 V runs there} -body {
    set used [point_run 105 1.08]
    list [dict get $used temp] [dict get $used vdd]
} -match within -result {{105 1.08} 1e-6}

test bench-5.2 {a deck at -40 C and 1.32 V} -body {
    set used [point_run -40 1.32]
    list [dict get $used temp] [dict get $used vdd]
} -match within -result {{-40 1.32} 1e-6}

test bench-5.3 {an .options temp= after the header's .temp is ignored, so decks use .temp} -body {
    set text "options test\n.temp 27\n.options temp=105\n$bench::probe_lines\n"
    append text "Vsupply vdd 0 1.2\n.control\nop\nprint v(temperature_probe) v(vdd)\n.endc\n.end\n"
    set folder [run_text options.sp $text]
    dict get [bench::printed_point [read_text [file join $folder ngspice.log]]] temp
} -match within -result {27 1e-6}

test bench-5.4 {the probe reads 1 V at 0 C and 1 mV/K} -body {
    list [bench::probe_temperature 1.105] [bench::probe_temperature 0.96]
} -match within -result {{105 -40} 1e-9}

test bench-5.5 {a log without the supply fails} -body {
    bench::printed_point "v(temperature_probe) = 1.105\n"
} -returnCodes error -result "bench: the log holds 0 values of v(vdd), not one"

test bench-5.6 {a garbled probe value fails} -body {
    bench::printed_point "v(temperature_probe) = nan\nv(vdd) = 1.08\n"
} -returnCodes error -result "bench: the log holds 0 values of v(temperature_probe), not one"

test bench-5.7 {a log with two probe values fails} -body {
    bench::printed_point "v(temperature_probe) = 1.105\nv(temperature_probe) = 1.027\nv(vdd) = 1.08\n"
} -returnCodes error -result "bench: the log holds 2 values of v(temperature_probe), not one"

test bench-5.8 {a set point with a garbled value fails} -body {
    bench::set_point 105C 1.08
} -returnCodes error -result "bench: '105C' is not a temperature or supply"

test bench-5.9 {one run moved from 27 C and 1.2 V to 105 C and 1.08 V, then to -40 C and 1.32 V, runs at each} -body {
    point_folder
    set circuit "Vsupply vdd 0 {vdd}\nVenable en 0 {vdd}\nRload vdd 0 1k\nRenable en 0 1k\n"
    set control "op\nprint v(temperature_probe) v(vdd)\n"
    append control [bench::move_lines $circuit 105 1.08] "op\nprint v(temperature_probe) v(vdd)\nprint v(en)\n"
    append control [bench::move_lines $circuit -40 1.32] "op\nprint v(temperature_probe) v(vdd)\n"
    bench::set_point 27 1.2
    set deck [bench::write_deck moved "moved point test" "$circuit.control\n$control.endc" {}]
    set bench::point {}
    set folder [run_text moved.sp [read_text $deck]]
    set log [read_text [file join $folder ngspice.log]]
    regexp -line {^v\(en\) = (\S+)} $log -> enable
    set points [bench::printed_points $log 3]
    list {*}[lmap point $points { list [dict get $point temp] [dict get $point vdd] }] $enable
} -match within -result {{{27 1.2} {105 1.08} {-40 1.32} 1.08} 1e-6}

test bench-5.10 {a run that printed fewer points than asked fails} -body {
    bench::printed_points "v(temperature_probe) = 1.105\nv(vdd) = 1.08\n" 2
} -returnCodes error -result "bench: the log holds 1 values of v(temperature_probe), not 2"

test bench-5.11 {a circuit with no source at the supply, or a garbled point, fails} -body {
    list [catch {bench::move_lines "Vsupply vdd 0 1.2\n" 105 1.08} one] $one \
        [catch {bench::move_lines "Vsupply vdd 0 {vdd}\n" 105C 1.08}]
} -result {1 {bench: the circuit holds no source at {vdd}} 1}

# Point check

test bench-6.1 {a run at the point asked for passes} -body {
    bench::check_point {temp 105 vdd 1.08} {temp 105.004 vdd 1.08005}
} -result {}

test bench-6.2 {a run 1 K off either way fails} -body {
    list [catch {bench::check_point {temp 105 vdd 1.08} {temp 104 vdd 1.08}} message] $message \
        [catch {bench::check_point {temp -40 vdd 1.08} {temp -39 vdd 1.08}} message] $message
} -result {1 {bench: ngspice ran at 104 C where 105 C was asked} 1 {bench: ngspice ran at -39 C where -40 C was asked}}

test bench-6.3 {a run at the corner's temperature under another name fails} -body {
    bench::check_point {temp -40 vdd 1.32} {temp 27 vdd 1.32}
} -returnCodes error -result "bench: ngspice ran at 27 C where -40 C was asked"

test bench-6.4 {a probe's rounding is not printed} -body {
    bench::check_point {temp 105 vdd 1.08} {temp 26.999999999999915 vdd 1.08}
} -returnCodes error -result "bench: ngspice ran at 27 C where 105 C was asked"

test bench-6.5 {a run at the wrong supply fails} -body {
    bench::check_point {temp 27 vdd 1.08} {temp 27 vdd 1.2}
} -returnCodes error -result "bench: ngspice ran at 1.2 V where 1.08 V was asked"

# Cell swap

proc swapped {text} {
    set bench::swaps {{input_network input_network_noabs benches/input_network_noabs.sp}}
    try {
        return [bench::swap_text $text]
    } finally {
        set bench::swaps {}
    }
}

test bench-7.1 {an instance line that ends in the cell names the replacement} -body {
    swapped "Xinput inp inn vb vss input_network\nXcore inp inn dp dn core\n"
} -result "Xinput inp inn vb vss input_network_noabs\nXcore inp inn dp dn core\n"

test bench-7.2 {parameters after the cell are kept, and a continuation line is swapped} -body {
    swapped "Xa inp inn vb vss input_network lzl=400p\nXb inp inn\n+ vb vss INPUT_NETWORK\n"
} -result "Xa inp inn vb vss input_network_noabs lzl=400p\nXb inp inn\n+ vb vss input_network_noabs\n"

test bench-7.3 {comments, the definition and longer names are left alone} -body {
    swapped "* input_network\n.subckt input_network inp inn vb vss\nXc a b c d input_network_old\nXinput a b c d input_network\n"
} -result "* input_network\n.subckt input_network inp inn vb vss\nXc a b c d input_network_old\nXinput a b c d input_network_noabs\n"

test bench-7.4 {a text without an instance of the cell fails} -body {
    swapped "Xcore inp inn dp dn core\n"
} -returnCodes error -result "bench: no instance of input_network to replace with input_network_noabs"

# Plain card for the calibration transient

test bench-8.1 {every RF device goes onto the plain card, and nothing else changes} -body {
    bench::plain_card_text "X2 dp gp sp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1\nX3 r2s vb r2d vss sg13_lv_nmos w=2u\nX4 sp gp dp vss sg13_lv_nmos RFMODE = 1 w=2u\n"
} -result "X2 dp gp sp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=0\nX3 r2s vb r2d vss sg13_lv_nmos w=2u\nX4 sp gp dp vss sg13_lv_nmos rfmode=0 w=2u\n"

test bench-8.2 {a value that only starts with 1, and another parameter ending in rfmode, are left alone} -body {
    bench::plain_card_text "X5 a b c d sg13_lv_nmos rfmode=10 xrfmode=1\n"
} -result "X5 a b c d sg13_lv_nmos rfmode=10 xrfmode=1\n"

# Series resistance in the cascodes' gates

set cascode_netlist {* cells
.subckt core gp gn dp dn sp sn vss
X1 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
.ends core
.subckt gain_stage dp dn xdp xdn outp outn vdd vss
Xgain_stage_cascode_0 dp vdd xdp vss sg13_lv_nmos ad=46.2p w=210u l=0.13u ng=10 rfmode=1
Xgain_stage_cascode_1 xdn vdd dn vss sg13_lv_nmos ad=46.2p w=210u l=0.13u ng=10 rfmode=1
X0 xdp xdn vss rppd l=19u w=2u
C1 xdp vdd 1f
.ends gain_stage
}

test bench-12.1 {each cascode's gate moves behind its own resistor, either way round, and nothing else changes} -body {
    bench::cascode_gate_text $cascode_netlist 44
} -result {* cells
.subckt core gp gn dp dn sp sn vss
X1 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
.ends core
.subckt gain_stage dp dn xdp xdn outp outn vdd vss
Xgain_stage_cascode_0 dp gate_series_dp xdp vss sg13_lv_nmos ad=46.2p w=210u l=0.13u ng=10 rfmode=1
Rgate_series_dp gate_series_dp vdd 44
Xgain_stage_cascode_1 xdn gate_series_dn dn vss sg13_lv_nmos ad=46.2p w=210u l=0.13u ng=10 rfmode=1
Rgate_series_dn gate_series_dn vdd 44
X0 xdp xdn vss rppd l=19u w=2u
C1 xdp vdd 1f
.ends gain_stage
}

test bench-12.2 {a missing cascode fails, on either side} -body {
    set one [regsub -line {^Xgain_stage_cascode_1 .*\n} $cascode_netlist ""]
    set other [regsub -line {^Xgain_stage_cascode_0 .*\n} $cascode_netlist ""]
    list [catch {bench::cascode_gate_text $one 44} message_one] $message_one \
        [catch {bench::cascode_gate_text $other 44} message_other] $message_other
} -result {1 {bench: the gain stage holds no cascode from dn to xdn} 1 {bench: the gain stage holds no cascode from dp to xdp}}

test bench-12.3 {a cascode line with a net missing fails} -body {
    bench::cascode_gate_text [string map {"_1 xdn vdd dn vss" "_1 xdn vdd vss"} $cascode_netlist] 44
} -returnCodes error -result "bench: cannot read the gain stage's device line 'Xgain_stage_cascode_1 xdn vdd vss sg13_lv_nmos ad=46.2p w=210u l=0.13u ng=10 rfmode=1'"

test bench-12.4 {ten one-finger devices a side, as in Magic's netlist, are the fingers of one instance and fail} -body {
    set fingers ""
    for {set index 2} {$index < 11} {incr index} {
        append fingers "X$index dp vdd xdp vss sg13_lv_nmos w=21u l=0.13u rfmode=1\n"
    }
    bench::cascode_gate_text [string map [list "rfmode=1\nXgain_stage_cascode_1" "rfmode=1\n${fingers}Xgain_stage_cascode_1"] \
        [string map {"w=210u l=0.13u ng=10 rfmode=1\nXgain_stage_cascode_1" "w=21u l=0.13u rfmode=1\nXgain_stage_cascode_1"} $cascode_netlist]] 44
} -returnCodes error -result "bench: cascode Xgain_stage_cascode_0 is one of 10 devices on dp with a single finger, the fingers of one drawn instance as Magic lists them"

test bench-12.5 {cascodes outside the gain stage are not taken} -body {
    bench::cascode_gate_text [string map {".subckt gain_stage" ".subckt gain_stage_old"} $cascode_netlist] 44
} -returnCodes error -result "bench: the gain stage holds no cascode from dp to xdp"

test bench-12.6 {a resistance that is not positive fails} -body {
    list [catch {bench::cascode_gate_text $cascode_netlist 0} one] $one \
        [catch {bench::cascode_gate_text $cascode_netlist 44ohm} two] $two
} -result {1 {bench: '0' is not a gate resistance} 1 {bench: '44ohm' is not a gate resistance}}

test bench-12.6.1 {a resistance a side that is not positive, or a side missing, fails} -body {
    list [catch {bench::cascode_gate_text $cascode_netlist {dp 44 dn -1}} one] $one \
        [catch {bench::cascode_gate_text $cascode_netlist {dp 44}} two] $two \
        [catch {bench::cascode_gate_text $cascode_netlist {dp 44 xdn 20}} three] $three
} -result {1 {bench: '-1' is not a gate resistance} 1 {bench: 'dp 44' is not a gate resistance} 1 {bench: 'dp 44 xdn 20' is not a gate resistance}}

# The drawn cascode split into instances, each one device line
set split_netlist {.subckt gain_stage dp dn xdp xdn outp outn vdd vss
Xgain_stage_cascode_0 dp vdd xdp vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
Xgain_stage_cascode_1 xdp vdd dp vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
X4 xdp xdn vss rppd l=10u w=2u
Xgain_stage_cascode_2 dn vdd xdn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
Xgain_stage_cascode_3 xdn vdd dn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
.ends gain_stage}

test bench-12.7 {two instances a side, either way round, share one series node and one resistor a side} -body {
    bench::cascode_gate_text $split_netlist 22
} -result {.subckt gain_stage dp dn xdp xdn outp outn vdd vss
Xgain_stage_cascode_0 dp gate_series_dp xdp vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
Rgate_series_dp gate_series_dp vdd 22
Xgain_stage_cascode_1 xdp gate_series_dp dp vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
X4 xdp xdn vss rppd l=10u w=2u
Xgain_stage_cascode_2 dn gate_series_dn xdn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
Rgate_series_dn gate_series_dn vdd 22
Xgain_stage_cascode_3 xdn gate_series_dn dn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5 rfmode=1
.ends gain_stage}

# Resistors of a rewritten netlist as {name from to ohms}, and the gates of its cascodes
proc series_resistors {text} {
    lmap line [regexp -all -inline -line {^R\S+ .*$} $text] { regexp -all -inline {\S+} $line }
}

proc cascode_gates {text} {
    lmap line [regexp -all -inline -line {^Xgain_stage_cascode_\S+ .*$} $text] { lindex $line 2 }
}

test bench-12.8 {four instances a side take each side's own resistance, in either order of the sides} -body {
    set four ""
    foreach side {dp dn} {
        for {set index 0} {$index < 4} {incr index} {
            set primary x$side
            if {$index % 2} { lassign [list $primary $side] side primary }
            append four "Xgain_stage_cascode_${side}_$index $side vdd $primary vss sg13_lv_nmos w=52.5u l=0.13u ng=10 rfmode=1\n"
            if {$index % 2} { lassign [list $primary $side] side primary }
        }
    }
    set netlist ".subckt gain_stage dp dn xdp xdn outp outn vdd vss\n${four}.ends gain_stage"
    set one [bench::cascode_gate_text $netlist {dp 10.5 dn 31}]
    set other [bench::cascode_gate_text $netlist {dn 10.5 dp 31}]
    list [series_resistors $one] [lsort -unique [cascode_gates $one]] [llength [cascode_gates $one]] \
        [series_resistors $other]
} -result {{{Rgate_series_dp gate_series_dp vdd 10.5} {Rgate_series_dn gate_series_dn vdd 31}} {gate_series_dn gate_series_dp} 8 {{Rgate_series_dp gate_series_dp vdd 31} {Rgate_series_dn gate_series_dn vdd 10.5}}}

test bench-12.9 {cascodes of one side with their gates on two nets fail} -body {
    bench::cascode_gate_text [string map {"_1 xdp vdd dp" "_1 xdp vcas dp"} $split_netlist] 22
} -returnCodes error -result {bench: the cascodes on dp have their gates on vcas, vdd, not on one net}

test bench-12.10 {a netlist that already holds a series node fails} -body {
    bench::cascode_gate_text [string map {"X4 xdp xdn vss" "X4 xdp gate_series_dn vss"} $split_netlist] 22
} -returnCodes error -result {bench: the netlist already holds a net gate_series_dn}

test bench-12.11 {a cascode line that goes on over a continuation line fails} -body {
    bench::cascode_gate_text [string map {"ng=5 rfmode=1\nX4" "ng=5\n+ rfmode=1\nX4"} $split_netlist] 22
} -returnCodes error -result {bench: the gain stage's cascode Xgain_stage_cascode_1 goes on over a continuation line}

test bench-12.12 {a finger count that is not a whole number fails} -body {
    bench::cascode_gate_text [string map {"_3 xdn vdd dn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5" "_3 xdn vdd dn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=2.5"} $split_netlist] 22
} -returnCodes error -result {bench: cannot read the finger count of cascode Xgain_stage_cascode_3 from '2.5'}

test bench-12.13 {two devices of one name fail} -body {
    bench::cascode_gate_text [string map {Xgain_stage_cascode_1 Xgain_stage_cascode_0} $split_netlist] 22
} -returnCodes error -result {bench: the gain stage holds two devices named Xgain_stage_cascode_0}

# The card's gate resistance of the cascodes

test bench-13.1 {each side's instances with their line's parameters, name and finger count} -body {
    set found [bench::cascode_instances $split_netlist]
    list [lmap instance [dict get $found dp] { dict get $instance name }] \
        [lmap instance [dict get $found dn] { dict get $instance name }] \
        [dict get [lindex [dict get $found dn] 1] parameters] [dict get [lindex [dict get $found dp] 0] fingers] \
        [dict get [lindex [dict get $found dp] 0] model] [dict get [lindex [dict get $cascode_netlist_found dn] 0] fingers]
} -setup {
    set cascode_netlist_found [bench::cascode_instances [string map {" ng=10" ""} $cascode_netlist]]
} -result {{Xgain_stage_cascode_0 Xgain_stage_cascode_1} {Xgain_stage_cascode_2 Xgain_stage_cascode_3} {ad=23.1p w=105u l=0.13u ng=5 rfmode=1} 5 sg13_lv_nmos 1}

test bench-13.2 {resistances in parallel, in either order} -body {
    list [bench::parallel_ohms {30 60}] [bench::parallel_ohms {60 30}] [bench::parallel_ohms {20 30 60}] [bench::parallel_ohms 44.63]
} -match within -result {{20 20 10 44.63} 1e-9}

test bench-13.3 {a resistance in parallel that is not positive, or none at all, fails} -body {
    list [catch {bench::parallel_ohms {30 0}} one] $one [catch {bench::parallel_ohms {30 nan}} two] $two \
        [catch {bench::parallel_ohms {}} three] $three
} -result {1 {bench: '0' is not a resistance} 1 {bench: 'nan' is not a resistance} 1 {bench: no resistance to put in parallel}}

# The log of the card's run as ngspice prints it, one rg for each instance
proc card_log {values} {
    set log "Circuit: inabsorb cascodes' gate resistance on the RF card\nNo. of Data Rows : 1\n"
    foreach {instance value} $values { append log "@n.$instance.nsg13_lv_nmos\[rg\] = $value\n" }
    return $log
}

test bench-13.4 {each side's rg in parallel, the sides kept apart} -body {
    set cascodes [bench::cascode_instances $split_netlist]
    set card [bench::card_gate_ohms [card_log {xcard_dp_0 3.0e+01 xcard_dp_1 6.0e+01 xcard_dn_0 4.926190e+01 xcard_dn_1 4.926190e+01}] $cascodes]
    list [dict get $card dp] [dict get $card dn]
} -match within -result {{20 24.63095} 1e-6}

test bench-13.5 {an instance with no rg in the log fails} -body {
    bench::card_gate_ohms [card_log {xcard_dp_0 30 xcard_dp_1 60 xcard_dn_0 49.26}] [bench::cascode_instances $split_netlist]
} -returnCodes error -result {bench: the card's run gives no rg for cascode Xgain_stage_cascode_3 on dn}

test bench-13.6 {an rg that is not a number fails} -body {
    bench::card_gate_ohms [card_log {xcard_dp_0 30 xcard_dp_1 nan xcard_dn_0 49.26 xcard_dn_1 49.26}] [bench::cascode_instances $split_netlist]
} -returnCodes error -result {bench: the card's run gives no rg for cascode Xgain_stage_cascode_1 on dp}

test bench-13.7 {the added resistance is the card's, at least 20 ohm, and the larger side is printed, in either order} -body {
    set cascodes [bench::cascode_instances $split_netlist]
    set added [bench::cascode_gate_added {dp 44.63 dn 12.5}]
    bench::print_cascode_gates $cascodes {dp 44.63 dn 12.5} $added
    set other [bench::cascode_gate_added {dp 12.5 dn 44.63}]
    bench::print_cascode_gates $cascodes {dp 12.5 dn 44.63} $other
    list $added $other
} -output {cascodes on dp: 2 instances, 44.63 ohm of the card, 44.63 ohm added
cascodes on dn: 2 instances, 12.50 ohm of the card, 20.00 ohm added
cascode_gate_card_ohm = 44.63
cascode_gate_added_ohm = 44.63
cascodes on dp: 2 instances, 12.50 ohm of the card, 20.00 ohm added
cascodes on dn: 2 instances, 44.63 ohm of the card, 44.63 ohm added
cascode_gate_card_ohm = 44.63
cascode_gate_added_ohm = 44.63
} -result {{dp 44.63 dn 20} {dp 20 dn 44.63}}

# The card's run on the kit's models at tt, for the instances of a known rg
proc card_run {netlist} {
    set folder [new_folder]
    write_run $folder header.spice ".lib $::kit_root/models/cornerMOSlv.lib mos_tt\n.temp 27\n" {psp103.osdi psp103_nqs.osdi}
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts $channel $netlist
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) $cells
    set card [bench::cascode_gate_card $netlist]
    list [dict get $card dp] [dict get $card dn]
}

test bench-13.8 {one instance of 10 fingers of 21 um a side has the card's 44.63 ohm} -body {
    card_run [string map {"ng=10 rfmode=1" "ng=10 rfmode=1 pre_layout=0"} $cascode_netlist]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -match within -result {{44.63 44.63} 0.01}

test bench-13.9 {two instances of 5 fingers a side have half of 49.26 ohm, and unequal sides stay apart} -body {
    card_run [string map {"_2 dn vdd xdn vss sg13_lv_nmos ad=23.1p w=105u l=0.13u ng=5" "_2 dn vdd xdn vss sg13_lv_nmos ad=23.1p w=52.5u l=0.13u ng=10"} \
        [string map {"ng=5 rfmode=1" "ng=5 rfmode=1 pre_layout=0"} $split_netlist]]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -match within -result {{24.63 22.97} 0.01}

# Runs, and logs of a logic that did not load

test bench-9.1 {a deck runs in its own folder and its log is kept beside it} -body {
    set folder [new_folder]
    set deck [write_run $folder run.sp "run test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"]
    set log [bench::run $deck]
    list [regexp -line {^v\(a\) = 1} $log] [string equal $log [read_text [file join $folder run.log]]]
} -result {1 1}

test bench-9.2 {every message of a logic that did not load stops the bench, with the line} -body {
    set results {}
    foreach line {
        {./sar_cal.vvp: Unable to open input file.}
        {Instance: xlogic.acal_search   Message: d_cosim failed to load simulation binary.}
        {Instance: xlogic.acal_search   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.}
    } {
        catch {bench::require_logic "Circuit: run\n$line\nNo. of Data Rows : 1006\n" deck.sp deck.log} problem
        lappend results $problem
    }
    join $results \n
} -result "bench: the calibration logic did not load in deck.sp, ngspice printed './sar_cal.vvp: Unable to open input file.' (see deck.log)
bench: the calibration logic did not load in deck.sp, ngspice printed 'Instance: xlogic.acal_search   Message: d_cosim failed to load simulation binary.' (see deck.log)
bench: the calibration logic did not load in deck.sp, ngspice printed 'Instance: xlogic.acal_search   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.' (see deck.log)"

test bench-9.3 {a log of a logic that loaded passes} -body {
    bench::require_logic "Circuit: run\nReducing trtol to 1 for xspice 'A' devices\nNo. of Data Rows : 1006\n" deck.sp deck.log
} -result {}

# Reference current of a record run

test bench-10.1 {the reference current is 50 uA unless a run sets it} -body {
    unset -nocomplain ::env(SIGNOFF_IREF)
    set nominal [bench::iref]
    set ::env(SIGNOFF_IREF) 45u
    list $nominal [bench::iref]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_IREF)
} -result {50u 45u}

test bench-10.2 {a reference current that is not one fails} -body {
    set result {}
    foreach value {abc -5u 0 2m} {
        set ::env(SIGNOFF_IREF) $value
        lappend result [catch {bench::iref}]
    }
    set result
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_IREF)
} -result {1 1 1 1}

# Nodes of one instance or .subckt line, continuation lines joined and parameters dropped
proc spice_nodes {text first} {
    set joined ""
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            append joined " [string range $line 1 end]"
        } else {
            append joined "\n$line"
        }
    }
    foreach line [split $joined \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] ne [string tolower $first]} continue
        return [lmap field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} continue
            set field
        }]
    }
    error "no line starting with $first"
}

test bench-11.1 {the held circuit gives the analog top every port, with the mode pins at VSS} -body {
    set ports [lrange [spice_nodes [bench::circuit_text circuits/inabsorb_analog.sp] .subckt] 1 end]
    set nodes [lrange [spice_nodes [bench::held_circuit 11 1] Xdut] 0 end-1]
    set mode [lsearch -exact $ports track]
    list [llength $nodes] [llength $ports] [lrange $ports $mode [expr {$mode + 6}]] \
        [lrange $nodes $mode [expr {$mode + 6}]] [lindex $nodes [lsearch -exact $ports sense_en_d]+1]
} -result {40 40 {track ovr code_in0 code_in1 code_in2 code_in3 code_in4} {0 0 0 0 0 0 0} track_d}

test bench-11.2 {the calibration stimulus gives the whole circuit every port, with the mode pins at VSS} -body {
    set ports [lrange [spice_nodes [bench::circuit_text circuits/inabsorb.sp] .subckt] 1 end]
    set nodes [lrange [spice_nodes [bench::circuit_text benches/calibration.inc] Xdut] 0 end-1]
    set mode [lsearch -exact $ports track]
    list [llength $nodes] [llength $ports] [lrange $nodes $mode end]
} -result {22 22 {0 0 0 0 0 0 0}}

test bench-11.3 {an instance line with a port missing is told apart} -body {
    set ports [lrange [spice_nodes [bench::circuit_text circuits/inabsorb.sp] .subckt] 1 end]
    set nodes [lrange [spice_nodes "Xdut inp inn outp outn vdd 0 iref clk en done code0 code1 code2 code3 code4\n+ 0 0 0 0 0 0 inabsorb" Xdut] 0 end-1]
    expr {[llength $nodes] == [llength $ports]}
} -result 0

test bench-11.4 {a deck without the instance fails} -body {
    spice_nodes "* no instance here\nR1 a 0 1k" Xdut
} -returnCodes error -result {no line starting with Xdut}

# Whole-circuit runs shared between the benches of one signoff run

# A run folder spec/BENCH/tt under root with its header, cells and logic build
proc shared_folder {root bench {header ".temp 27\n.param vdd=1.2"} {cells "* no cells"} {logic "logic build 1"}} {
    set folder [file join $root spec $bench tt]
    file mkdir $folder
    foreach {file text} [list header.spice $header cells.spice $cells sar_cal.vvp $logic] {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    return $folder
}

proc shared_deck {folder {ohms 1k}} {
    set deck [file join $folder calibration.sp]
    set channel [open $deck w]
    puts $channel "shared run test\n.include $folder/header.spice\n.include $folder/cells.spice"
    puts $channel "Vsupply vdd 0 {vdd}\nRload vdd 0 $ohms\n.control\ntran 1n 10n\nwrdata run.dat i(vsupply)\n.endc\n.end"
    close $channel
    return $deck
}

# bench::run counting its calls
proc counted_runs {script} {
    set ::shared_runs 0
    rename bench::run bench::counted_run
    proc bench::run {deck} {
        incr ::shared_runs
        bench::counted_run $deck
    }
    try {
        uplevel 1 $script
    } finally {
        rename bench::run {}
        rename bench::counted_run bench::run
    }
    return $::shared_runs
}

proc shared_call {folder {ohms 1k}} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    bench::shared_run [shared_deck $folder $ohms] run.dat [file join $folder cells.spice] sar_cal.vvp
}

proc run_current {folder} {
    format %.6g [lindex [split [string trim [read_text [file join $folder run.dat]]] \n] end 1]
}

test bench-12.1 {a second bench's run of the same deck reads the first's record and log} -body {
    set root [new_folder]
    set first [shared_folder $root sparam]
    set second [shared_folder $root noise]
    set runs [counted_runs {
        set first_log [shared_call $first]
        set second_log [shared_call $second]
    }]
    list $runs [expr {$first_log eq $second_log}] [run_current $second] \
        [expr {[read_text [file join $first run.dat]] eq [read_text [file join $second run.dat]]}]
} -match glob -output "*calibration.sp: the same deck ran in sparam/tt, whose record is read*" -result {1 1 -0.0012 1}

test bench-12.1.1 {cells that differ only in a comment line are the same cells} -body {
    set root [new_folder]
    set first [shared_folder $root sparam ".temp 27\n.param vdd=1.2" "* The cells of bench sparam\n* no cells"]
    set second [shared_folder $root noise ".temp 27\n.param vdd=1.2" "* The cells of bench noise\n* no cells"]
    counted_runs {
        shared_call $first
        shared_call $second
    }
} -output "calibration.sp: the same deck ran in sparam/tt, whose record is read\n" -result 1

test bench-12.2 {a deck that differs in one value runs on its own} -body {
    set root [new_folder]
    set first [shared_folder $root sparam]
    set second [shared_folder $root noise]
    set runs [counted_runs {
        shared_call $first 1k
        shared_call $second 2k
    }]
    list $runs [run_current $first] [run_current $second]
} -result {2 -0.0012 -0.0006}

test bench-12.3 {other cells, another seed in the header or another logic build run on their own} -body {
    set root [new_folder]
    set folders [list [shared_folder $root sparam] \
        [shared_folder $root noise ".temp 27\n.param vdd=1.2" "Rcells cells 0 1k"] \
        [shared_folder $root stab ".option seed=2\n.temp 27\n.param vdd=1.2"] \
        [shared_folder $root model ".temp 27\n.param vdd=1.2" "* no cells" "logic build 2"]]
    counted_runs {
        foreach folder $folders { shared_call $folder }
    }
} -result 4

test bench-12.4 {a run folder outside a spec folder runs alone and leaves no shared record} -body {
    set root [new_folder]
    set folder [file join $root sparam tt]
    file mkdir $folder
    foreach {file text} {header.spice ".param vdd=1.2" cells.spice "* no cells" sar_cal.vvp "logic build 1"} {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    set runs [counted_runs {
        shared_call $folder
        shared_call $folder
    }]
    list $runs [glob -nocomplain -directory $root -tails *]
} -result {2 sparam}

test bench-12.5 {a shared run without its record fails} -body {
    set root [new_folder]
    set first [shared_folder $root sparam]
    set second [shared_folder $root noise]
    shared_call $first
    foreach entry [glob -directory [file join $root shared] *] { file delete [file join $entry record] }
    shared_call $second
} -returnCodes error -match glob -result "bench: the shared run */shared/* has no record"

test bench-12.6 {a run that fails publishes nothing, so the next bench runs and fails too} -body {
    set root [new_folder]
    set first [shared_folder $root sparam ".temp 27\n.param vdd=1.2\n.include /nonexistent/models.lib"]
    set second [shared_folder $root noise ".temp 27\n.param vdd=1.2\n.include /nonexistent/models.lib"]
    set results {}
    set runs [counted_runs {
        foreach folder [list $first $second] { lappend results [catch {shared_call $folder}] }
    }]
    list $runs $results [glob -nocomplain -directory [file join $root shared] *]
} -result {2 {1 1} {}}

finish
