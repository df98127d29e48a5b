# Post-layout netlist writer, layout/pex.tcl, on hand-written netlists

source [file join [file dirname [info script]] support.tcl]
source [file join $project_root layout pex.tcl]

set pex_cases [file join $case_root pex]

proc pex_case {block {magic ""} {hierarchy ""}} {
    if {$magic eq ""} {set magic $block}
    if {$hierarchy eq ""} {set hierarchy $block}
    set magic_text [pex::read_file [file join $::pex_cases $magic.magic.spice] "Magic's netlist"]
    set hierarchy_text [pex::read_file [file join $::pex_cases $hierarchy.hier.spice] "the hierarchy"]
    lindex [pex::write $block $magic_text $hierarchy_text] 0
}

# device lines of a written netlist: name -> {nets model params}
proc pex_devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            set tokens [regexp -all -inline {\S+} $line]
            set params {}
            foreach token [lrange $tokens 6 end] {
                lassign [split $token =] key value
                dict set params $key $value
            }
            dict set result [lindex $tokens 0] [list [lrange $tokens 1 4] [lindex $tokens 5] $params]
        }
    }
    return $result
}

proc pex_param {text device key} {
    pex::number [dict get [lindex [dict get [pex_devices $text] $device] 2] $key]
}

test pex-both-orientations {fingers listed either way round make one device with the drain side's sums} -body {
    set text [pex_case unit]
    set device [dict get [pex_devices $text] Xpair_unit_0]
    list [lindex $device 0] [pex_param $text Xpair_unit_0 ng] \
        [format %.3g [expr {[pex_param $text Xpair_unit_0 w] * 1e6}]] \
        [format %.3g [expr {[pex_param $text Xpair_unit_0 ad] * 1e12}]] \
        [format %.3g [expr {[pex_param $text Xpair_unit_0 as] * 1e12}]] \
        [format %.3g [expr {[pex_param $text Xpair_unit_0 pd] * 1e6}]] \
        [format %.3g [expr {[pex_param $text Xpair_unit_0 ps] * 1e6}]]
} -result {{d g s vss} 2.0 4 1.36 0.76 9.36 4.76}

test pex-copies-parameters {every parameter but the sums is copied, pre_layout among them} -body {
    dict get [lindex [dict get [pex_devices [pex_case unit]] Xpair_unit_0] 2] pre_layout
} -result 0

test pex-dummies-out {devices with every terminal on one net are left out, MOS and resistor alike} -body {
    set text [pex_case unit]
    list [dict keys [pex_devices $text]] [regexp -line {vss vss vss} $text]
} -result {{Xpair_unit_0 X4} 0}

test pex-capacitors-kept {every capacitor and other element of Magic's netlist is kept as it was} -body {
    set text [pex_case unit]
    list [regexp -line {^Cw0 d g 1.5e-15$} $text] [regexp -line {^Cw1 g vss 2.25e-15$} $text] \
        [regexp -line {^X4 d vss cap_cmim l=9u w=9u$} $text]
} -result {1 1 1}

test pex-ports {the subcircuit keeps the port order of Magic's netlist} -body {
    regexp -line -inline {^\.subckt .*$} [pex_case unit]
} -result {{.subckt unit d g s vss}}

test pex-ten-finger-rf {ten RF fingers become one device of ng=10 with rfmode kept} -body {
    set text [pex_case cascode]
    set device [dict get [pex_devices $text] Xcascode_device_0]
    list [dict size [pex_devices $text]] [lindex $device 0] [dict get [lindex $device 2] rfmode] \
        [pex_param $text Xcascode_device_0 ng] \
        [format %.4g [expr {[pex_param $text Xcascode_device_0 w] * 1e6}]] \
        [format %.4g [expr {[pex_param $text Xcascode_device_0 ad] * 1e12}]] \
        [format %.4g [expr {[pex_param $text Xcascode_device_0 as] * 1e12}]]
} -result {1 {dp vdd xdp vss} 1 10.0 210 46.2 39.9}

test pex-instances-apart {two instances on the same nets stay two devices} -body {
    set text [pex_case units]
    set devices [pex_devices $text]
    list [lsort [dict keys $devices]] [pex_param $text Xpair_unit_0 ng] [pex_param $text Xpair_unit_1 ng] \
        [format %.3g [expr {[pex_param $text Xpair_unit_1 ad] * 1e12}]]
} -result {{Xpair_unit_0 Xpair_unit_1} 2.0 2.0 1.36}

test pex-instances-by-junctions {instances of other sizes on the same nets take the fingers of their own junctions} -body {
    set text [pex_case twins]
    list [pex_param $text Xtwo_0 ng] [pex_param $text Xthree_0 ng] \
        [format %.3g [expr {[pex_param $text Xtwo_0 ad] * 1e12}]] \
        [format %.3g [expr {[pex_param $text Xthree_0 ad] * 1e12}]] \
        [format %.3g [expr {[pex_param $text Xthree_0 as] * 1e12}]]
} -result {2.0 3.0 1.36 1.5 0.9}

test pex-garbled-line {a line that cannot be parsed stops the writer with its line number} -body {
    pex_case unit garbled unit
} -returnCodes error -match glob -result {pex: Magic's netlist of unit line 4: cannot parse*}

test pex-stray-finger {a finger that fits no drawn instance stops the writer} -body {
    pex_case unit stray unit
} -returnCodes error -match glob -result {pex: unit: *cannot be placed*}

test pex-top-finger {a finger drawn in the top cell, outside any device cell, stops the writer} -body {
    pex_case unit unit top_finger
} -returnCodes error -match glob -result {pex: finger X9 is drawn in the top cell*}

test pex-missing-netlist {a missing Magic's netlist stops the writer and fails its command} -body {
    set folder [makeDirectory pex_missing]
    set status [catch {exec tclsh [file join $project_root layout pex.tcl] nosuch 2>@1} output]
    list $status $output
} -setup {
    set here [pwd]
    cd [makeDirectory pex_missing]
} -cleanup {
    cd $here
    removeDirectory pex_missing
} -match glob -result {1 {*Magic's netlist build/pex/magic/nosuch.spice is missing*}}

# The macro: a block of one drawn instance of two fingers beside the logic,
# whose one standard-cell device drives a net inside it from clk_d
proc pex_macro {{magic_edit {}} {hierarchy_edit {}}} {
    set magic [pex::read_file [file join $::pex_cases macro.magic.spice] "Magic's netlist"]
    set hierarchy [pex::read_file [file join $::pex_cases macro.hier.spice] "the hierarchy"]
    foreach {pattern replacement} $magic_edit {
        set magic [regsub -all -line $pattern $magic $replacement]
    }
    foreach {pattern replacement} $hierarchy_edit {
        set hierarchy [regsub -all -line $pattern $hierarchy $replacement]
    }
    pex::write macro $magic $hierarchy sar_cal
}

proc pex_line {text name} {
    lindex [regexp -line -inline "^$name .*\$" $text] 0
}

test pex-macro-block {the block's two fingers in the macro become one device of ng=2} -body {
    set text [lindex [pex_macro] 0]
    set device [dict get [pex_devices $text] Xamp_0_pair_unit_0]
    list [lindex $device 0] [pex_param $text Xamp_0_pair_unit_0 ng] \
        [format %.3g [expr {[pex_param $text Xamp_0_pair_unit_0 w] * 1e6}]] \
        [format %.3g [expr {[pex_param $text Xamp_0_pair_unit_0 ad] * 1e12}]] \
        [format %.3g [expr {[pex_param $text Xamp_0_pair_unit_0 as] * 1e12}]]
} -result {{outp inp xamp_tail vss} 2.0 4 1.36 0.76}

test pex-macro-logic {the logic's device and every capacitor are written as Magic gives them} -body {
    lassign [pex_macro] text counts
    list [pex_line $text X2] [pex_line $text Cw1] [pex_line $text Cw4] [dict get $counts logic] \
        [lsort [dict keys [pex_devices $text]]]
} -result {{X2 xlogic_x_12__net1 clk_d vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0} {Cw1 clk_d xlogic_x_12__net1 2e-16} {Cw4 xlogic__05_ xlogic_x_12__net1 1e-16} 1 {X2 Xamp_0_pair_unit_0}}

test pex-macro-analog-ports {macro_analog has the macro's ports and then the logic's interface nets} -body {
    set analog [string map {"\n+" ""} [lindex [pex_macro] 2]]
    lrange [lindex [regexp -line -inline {^\.subckt .*$} $analog] 0] 1 end
} -result {macro_analog inp outp vdd vss clk_d cmp_en_d dec_d done_d en_d ovr_d sense_en_d track_d code0_d code1_d code2_d code3_d code4_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d}

test pex-macro-analog {macro_analog keeps the block's device, leaves out the logic's, and moves a capacitor on a net inside the logic to vss} -body {
    set analog [lindex [pex_macro] 2]
    list [lsort [dict keys [pex_devices $analog]]] [pex_line $analog Cw0] [pex_line $analog Cw1] \
        [pex_line $analog Cw2] [pex_line $analog Cw3] [pex_line $analog Cw4] [pex_line $analog Cw5] \
        [regexp {xlogic_} $analog]
} -result {Xamp_0_pair_unit_0 {Cw0 inp outp 1.5e-15} {Cw1 clk_d vss 2e-16} {Cw2 vdd vss 4e-16} {} {} {Cw5 cmp_en_d vss 1e-16} 0}

# macro_analog with lines added to Magic's netlist after its last capacitor
proc pex_analog {lines} {
    lindex [pex_macro [list {^(Cw21 .*)$} "\\1\n[join $lines \n]"]] 2
}

# capacitors of a netlist: unordered pair of nets -> values in fF
proc pex_capacitors {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match C* $line]} {
            lassign $line name a b value
            dict lappend result [lsort [list $a $b]] [format %.4g [expr {[pex::number $value] * 1e15}]]
        }
    }
    return $result
}

test pex-floating-series {a floating net between two nets becomes their series capacitor, and its Rfloat goes} -body {
    set analog [pex_analog {{Ca0 inp float_a 2e-15} {Ca1 float_a vdd 3e-15} {Rfloat0 float_a 0 1e15}}]
    list [dict get [pex_capacitors $analog] {inp vdd}] [regexp -line {float_a|^Rfloat} $analog] \
        [regexp -inline {\d+ nets reduced, \d+ capacitors written} $analog]
} -result {1.2 0 {{1 nets reduced, 21 capacitors written}}}

test pex-floating-star {a floating net with three neighbours gives the star-mesh capacitor of each pair} -body {
    set capacitors [pex_capacitors [pex_analog {{Ca0 inp float_a 1e-15} {Ca1 vdd float_a 2e-15} {Ca2 float_a en_d 3e-15}}]]
    list [dict get $capacitors {inp vdd}] [dict get $capacitors {en_d inp}] [dict get $capacitors {en_d vdd}]
} -result {0.3333 0.5 1}

test pex-floating-chain {two floating nets in a chain reduce to the series capacitor} -body {
    set analog [pex_analog {{Ca0 inp float_a 2e-15} {Ca1 float_a float_b 3e-15} {Ca2 float_b vdd 6e-15}
        {Rfloat0 float_a 0 1e15} {Rfloat1 float_b 0 1e15}}]
    list [dict get [pex_capacitors $analog] {inp vdd}] [regexp -line {float_|^Rfloat} $analog]
} -result {1 0}

test pex-parallel-merged {parallel capacitors in either node order merge into one of their sum} -body {
    set analog [pex_analog {{Ca0 inp vdd 1e-15} {Ca1 vdd inp 2e-15} {Ca2 outp inp 5e-16}}]
    list [pex_line $analog Ca0] [pex_line $analog Ca1] [pex_line $analog Cw0] [pex_line $analog Ca2]
} -result {{Ca0 inp vdd 3e-15} {} {Cw0 inp outp 2e-15} {}}

test pex-floating-kept {a net with a device terminal or a resistor other than Rfloat keeps its capacitors} -body {
    set analog [pex_analog {{Ca0 inp xamp_tail 2e-15} {Ca1 xamp_tail vdd 3e-15} {Rfloat0 xamp_tail 0 1e15}
        {Ca2 inp node_r 2e-15} {Ca3 node_r vdd 3e-15} {Ra0 node_r vdd 100}}]
    set capacitors [pex_capacitors $analog]
    list [dict get $capacitors {inp xamp_tail}] [dict get $capacitors {vdd xamp_tail}] \
        [dict get $capacitors {inp node_r}] [dict get $capacitors {node_r vdd}] [dict exists $capacitors {inp vdd}] \
        [pex_line $analog Ra0] [pex_line $analog Rfloat0]
} -result {2 3 2 3 0 {Ra0 node_r vdd 100} {Rfloat0 xamp_tail 0 1e15}}

test pex-capacitor-garbled {a capacitor without a value or with one that is not a number stops the writer} -body {
    list [catch {pex_analog {{Ca0 inp float_a}}} missing] $missing \
        [catch {pex_analog {{Ca0 inp float_a 2x}}} garbled] $garbled
} -result {1 {pex: Magic's netlist of macro line 28: cannot parse (expected NAME NET NET VALUE): Ca0 inp float_a} 1 {pex: Magic's netlist of macro line 28: cannot parse (not a number: 2x): Ca0 inp float_a 2x}}

test pex-macro-tied-logic {a logic device with every terminal on its interface or the rails goes with the logic} -body {
    set tied {X3 cmp_en_d clk_d vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0}
    set magic_edit [list {^(X2 .*)$} "\\1\n$tied"]
    set hierarchy_edit [list {^(Xstd_nmos_0 .*)$} "\\1\nXstd_nmos_1 CLK VSS CMP_EN std_nmos"]
    lassign [pex_macro $magic_edit $hierarchy_edit] text counts analog
    list [dict get $counts logic] [expr {[pex_line $text X3] eq $tied}] [pex_line $analog X3]
} -result {2 1 {}}

test pex-macro-no-logic-instance {a hierarchy without the logic's instance stops the writer} -body {
    pex_macro {} {{^Xsar_cal_0 .*$} {}}
} -returnCodes error -match glob -result {pex: macro: the top cell of the hierarchy holds 0 instances of the logic's cell sar_cal, not one}

test pex-macro-no-logic-nets {a Magic's netlist without the logic's inner nets stops the writer} -body {
    pex_macro {xlogic_ logic_}
} -returnCodes error -match glob -result {pex: macro: no net of Magic's netlist starts with xlogic_*}

test pex-macro-logic-count {logic devices that differ from the hierarchy's stop the writer} -body {
    pex_macro {{^(X2 .*) w=0.74u} {\1 w=0.84u}}
} -returnCodes error -match glob -result {pex: macro: Magic's netlist gives the logic 0 devices of sg13_lv_nmos w=7.4e-07 l=1.3e-07, where its instance sar_cal_0 in the hierarchy holds 1}

test pex-macro-interface {a Magic's netlist without a net of the logic's interface stops the writer} -body {
    pex_macro {{^Cw9 .*$} {}}
} -returnCodes error -result {pex: macro: Magic's netlist has no net ovr_d of the logic's interface}

test pex-macro-block-cell-finger {a finger drawn in a block cell itself, outside any device cell, stops the writer} -body {
    pex_macro {} {{^(\.subckt amp .*)$} "\\1\nX9 d g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u"}
} -returnCodes error -result {pex: finger X9 is drawn in amp_0 itself, outside any device cell, so it cannot be placed in an instance}

test pex-number {SPICE numbers with their suffixes} -body {
    list [pex::number 7.14p] [pex::number 3.33629m] [pex::number 2.1e-4] [pex::number 1Meg]
} -result {7.14e-12 0.00333629 0.00021 1000000.0}

test pex-number-garbled {a number that is not one fails} -body {
    pex::number 4.2x
} -returnCodes error -result {not a number: 4.2x}

cleanupTests
