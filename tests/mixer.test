# The mixer bench's sources and its device list

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches mixer_drive.tcl]

test mixer-1.1 {0 dBm from 100 ohm is 0.894 V of emf, 3 dBm 1.263 V} -body {
    list [mixer::emf 0] [mixer::emf 3]
} -match within -result {{0.89443 1.26341} 1e-5}

test mixer-1.1a {1 V peak in 100 ohm is 6.99 dBm, half of it 6 dB less} -body {
    list [mixer::dbm 1.0 100.0] [mixer::dbm 0.5 100.0]
} -match within -result {{6.9897 0.9691} 1e-4}

test mixer-1.1b {a zero amplitude fails rather than giving minus infinity} -body {
    mixer::dbm 0 100.0
} -returnCodes error -result "mixer: '0' is not a positive amplitude or load"

test mixer-1.2 {LO and two RF tones in one floating source, 50 ohm a side} -body {
    set lines [mixer::drive_lines 20e9 {{28e9 -40} {31.95e9 -40}}]
    list [regexp -all -line {^Vrf[0-9]} $lines] [regexp -line {^Vlo lo_emf_p lo_emf_n dc 0 sin\(0 1\.26341 2e\+10\)$} $lines] \
        [regexp -line {^Vrf2 rf_emf_p rf_emf_1 dc 0 sin\(0 0\.00894427 3\.195e\+10\)$} $lines] \
        [regexp -all -line {^R(lo|rf)_[pn] \S+ (lop|lon|rfp|rfn) 50$} $lines]
} -result {2 1 1 4}

test mixer-1.2a {a tone's phase goes into its source, the other tone keeps none} -body {
    set lines [mixer::drive_lines 20e9 {{28e9 -40} {31.95e9 -40 180}}]
    list [regexp -line {^Vrf1 rf_emf_1 rf_emf_n dc 0 sin\(0 0\.00894427 2\.8e\+10\)$} $lines] \
        [regexp -line {^Vrf2 rf_emf_p rf_emf_1 dc 0 sin\(0 0\.00894427 3\.195e\+10 0 0 180\)$} $lines]
} -result {1 1}

test mixer-1.2b {a phase that is not a number} -body {
    mixer::drive_lines 20e9 {{28e9 -40 half}}
} -returnCodes error -result "mixer: 'half' is not a phase in degrees"

test mixer-1.3 {no RF tone leaves the RF source's 100 ohm} -body {
    regexp -all -line {^Rrf_[pn] rf_emf (rfp|rfn) 50$} [mixer::drive_lines 20e9 {}]
} -result 2

test mixer-1.4 {a tone without its power} -body {
    mixer::drive_lines 20e9 {{28e9}}
} -returnCodes error -result "mixer: RF tone '28e9' is not a {frequency_hz available_dbm} pair"

test mixer-1.5 {an LO frequency that is not positive} -body {
    mixer::drive_lines -20e9 {{28e9 -40}}
} -returnCodes error -result "mixer: '-20e9' is not a frequency in Hz"

# Devices of circuits/mixer.sp and circuits/mixer_top.sp as a deck holds them

set mixer_text "[read_text [file join $project_root circuits mixer.sp]]\n[read_text [file join $project_root circuits mixer_top.sp]]"

test mixer-2.1 {four switches of eight devices and the follower in the drawn cell, with their nodes} -body {
    set devices [mixer::devices $mixer_text inp inn]
    list [dict size $devices] [dict get $devices xmixer.xcell.xsw1.xm1] [dict get $devices xmixer.xcell.xsw4.xm8] \
        [dict get $devices xmixer.xcell.xmfollow]
} -result {33 {xmixer.ra xmixer.lo_p xmixer.if_sw_p xmixer.xcell.well} {xmixer.rb xmixer.lo_n xmixer.if_sw_p xmixer.xcell.well} {vdd xmixer.xcell.well xmixer.gate_bias 0}}

test mixer-2.2 {a text without the subcircuit} -body {
    mixer::devices ".subckt other a b\n.ends other\n" inp inn
} -returnCodes error -result "mixer: the text holds no subcircuit mixer_top"

test mixer-2.3 {a MOS device with three terminals} -body {
    mixer::devices ".subckt mixer_top rfp rfn lop lon ifp ifn vdd vss\nXM1 ifp g ifn sg13_lv_pmos w=1u\n.ends mixer_top\n" inp inn
} -returnCodes error -result "mixer: xm1 has 3 terminals, not 4"

test mixer-2.4 {the instance names the cell with the lumped parts, whose ports are the benches' eight} -body {
    list [mixer::instance_line inp inn] \
        [regexp -line {^\.subckt mixer_top rfp rfn lop lon ifp ifn vdd vss$} $mixer_text]
} -result {{Xmixer rfp rfn lop lon inp inn vdd 0 mixer_top} 1}

# Files of the mixer beside a configuration's netlist

test mixer-3.1 {a netlist without the drawn cell takes the schematic and the lumped parts} -body {
    mixer::files ".subckt core a b\n.ends core\n.subckt mixer_top a b\n.ends mixer_top\n"
} -result {circuits/mixer.sp circuits/mixer_top.sp}

test mixer-3.2 {a netlist with the drawn cell takes the lumped parts alone} -body {
    list [mixer::files "* mixer\n.subckt mixer ra rb lo_p lo_n\n.ends mixer\n"] \
        [mixer::files ".SUBCKT MIXER RA RB\n.ENDS\n"]
} -result {circuits/mixer_top.sp circuits/mixer_top.sp}

test mixer-3.3 {the switch's subcircuit alone is not the drawn cell} -body {
    mixer::files ".subckt mixer_switch d g s well\n.ends mixer_switch\n"
} -result {circuits/mixer.sp circuits/mixer_top.sp}

finish
