# In-band third-order mixing product behind the mixer, with the absorptive input
# and with its conventional twin, in the three cases of the reference's Section III.D
set root [file normalize [file join [file dirname [info script]] ..]]
set card_only 1
source [file join $root benches model.tcl]
source [file join $root benches mixer_drive.tcl]

# RF tones at equal levels, well inside the small-signal range of both inputs
# 2 LO - RF and RF2 - 2 LO are first order in the RF tone that makes them, so
# their level against the IF does not move with this level.
set rf_dbm -30

# 5 ns of start-up, then 20 ns, whole periods of the 50 MHz grid, on a 0.5 ps grid
set t_start 5e-9
set t_stop 25e-9
set step 0.5e-12
im3::check_window $t_start $t_stop

# Conventional twin on the model: the same card with R_zl at the 10 kohm bias,
# no L_zl, the twin's series gate coil with its loss as the ladder's only coil,
# no shunts and its pin capacitors
set twin [file join $root benches input_network_conventional.sp]
set lin_conventional [bench::deck_param $twin lin_conventional]
set c_conventional [bench::deck_param $twin c_conventional]
set cards(absorptive) [string map {"inabsorb_model " "inabsorb_absorptive "} $card]
set cards(conventional) [im3::card [string map {"inabsorb_model " "inabsorb_conventional "} $card] [dict create \
    rzl 10e3 lzl 0 rlzl 0 lin1 $lin_conventional rin1 [model::coil_loss $coil_text $lin_conventional] \
    lin2 0 rin2 0 lgate 0 rlgate 0 cshunt1 0 cshunt2 0 cmid 0 cjoin 0 cbridge1 0 cbridge2 0 \
    cpad [expr {$cpad + $c_conventional}]]]
set inputs {absorptive conventional}

# A record runs the transistor amplifier's cases with one input in place of the
# model's, im3_record=1 for the absorptive input and 2 for the conventional one,
# because signoff puts the value into the decks as a .param, which must be a number
set record_input ""
if {[info exists env(SIGNOFF_IM3_RECORD)]} {
    set value $env(SIGNOFF_IM3_RECORD)
    if {![string is double -strict $value] || $value ni {1 2 1.0 2.0}} {
        error "im3: im3_record is '$value', not 1 (absorptive) or 2 (conventional)"
    }
    set record_input [lindex $inputs [expr {round($value) - 1}]]
}

# A trace of the lines at the amplifier's pins that make a case's product on
# the transistors with the absorptive input: im3_trace=1 records the pins behind
# the mixer, and im3_trace=2 drives the amplifier alone from what that record
# measured, in the run that im3_drive names (1 to 5). The second step finds the
# first step's record under the run folder named by IM3_TRACE_PINS.
set trace ""
if {[info exists env(SIGNOFF_IM3_TRACE)]} {
    set value $env(SIGNOFF_IM3_TRACE)
    if {![string is double -strict $value] || $value ni {1 2 1.0 2.0}} {
        error "im3: im3_trace is '$value', not 1 (pins behind the mixer) or 2 (amplifier driven alone)"
    }
    if {$record_input ne ""} { error "im3: im3_trace runs the absorptive input alone, without im3_record" }
    set trace [expr {round($value)}]
}
set trace_drive ""
if {[info exists env(SIGNOFF_IM3_DRIVE)]} {
    set value $env(SIGNOFF_IM3_DRIVE)
    if {![string is double -strict $value] || $value ni {1 2 3 4 5 1.0 2.0 3.0 4.0 5.0}} {
        error "im3: im3_drive is '$value', not 1 to 5"
    }
    if {$trace ne 2} { error "im3: im3_drive is for the trace's second step, with im3_trace=2" }
    set trace_drive [expr {round($value)}]
}
if {$trace eq 2 && $trace_drive eq ""} { error "im3: im3_trace=2 needs im3_drive, 1 to 5" }

# One case alone (im3_case=1, 2 or 3), so that the cases run in folders side by
# side: CI's rows each take their own case on the model, and a record's case on
# the transistors leaves the model's cases to CI's own run
set record_case ""
if {[info exists env(SIGNOFF_IM3_CASE)]} {
    set value $env(SIGNOFF_IM3_CASE)
    if {![string is double -strict $value] || $value ni {1 2 3 1.0 2.0 3.0}} {
        error "im3: im3_case is '$value', not 1, 2 or 3"
    }
    set record_case [expr {round($value)}]
}
if {$trace ne "" && $record_case eq ""} { error "im3: im3_trace needs im3_case, 1, 2 or 3" }
set cases [expr {$record_case eq "" ? {1 2 3} : $record_case}]

# The mixer, its identical switch units joined into copies where the corner
# draws no mismatch. The copies give the same record as the separate units to
# the last digit of wrdata, in a fifth of the time (design note "Mixing-product cases behind the mixer").
set mixer_text "[bench::circuit_text circuits/mixer.sp]\n[bench::circuit_text circuits/mixer_top.sp]"
if {[string first _mismatch [bench::file_text [bench::env SIGNOFF_HEADER]]] < 0} {
    lassign [im3::join_copies $mixer_text] mixer_text joined
    foreach group $joined {
        lassign $group cell instance count
        puts "mixer: $instance of $cell stands for its $count identical instances (m=$count)"
    }
} else {
    puts "mixer: the corner draws mismatch, so every unit is its own instance"
}

# One LO phase loaded by 20 fF to VSS. The ring and its balun are symmetric, so
# with the LO in exact antiphase the products, which are even in the LO, cancel
# at the differential IF, and the runs read only their floors. 20 fF puts about
# 0.3 dB and 0.7 degrees of imbalance between the gates at 20 GHz (design note
# "A symmetric ring puts no even-LO product at its IF").
# A record may load phase p instead (im3_phase=2; 1 is phase n).
set lo_unbalance 20e-15
set lo_phase n
if {[info exists env(SIGNOFF_IM3_PHASE)]} {
    set value $env(SIGNOFF_IM3_PHASE)
    if {![string is double -strict $value] || $value ni {1 2 1.0 2.0}} {
        error "im3: im3_phase is '$value', not 1 (phase n loaded) or 2 (phase p)"
    }
    set lo_phase [lindex {n p} [expr {round($value) - 1}]]
}
set mixer_text [im3::unbalance_lo $mixer_text $lo_unbalance $lo_phase]
puts "mixer: LO phase $lo_phase loaded by [format %g [expr {$lo_unbalance * 1e15}]] fF to VSS"

# The output's lines near the IF in the case of the datasheet's spectrum, 7.5 to
# 8.5 GHz on the case's 50 MHz grid
set spectrum_case 2
set spectrum {}
for {set line 150} {$line <= 170} {incr line} { lappend spectrum [expr {$line * 50e6}] }

# RF tones of a case as the mixer's drive takes them, the separation's tone
# turned in the second run
proc rf_tones {plan run} {
    set separation [im3::separation $plan]
    set tones {}
    set index 0
    foreach frequency [dict get $plan rf] {
        incr index
        set phase [expr {$run == 2 && $index == [dict get $separation tone] ? [dict get $separation phase] : 0}]
        lappend tones [list $frequency $::rf_dbm $phase]
    }
    return $tones
}

# Lines projected in a case: the IF, the product, the product's mirror about the
# IF (in case 1 it holds 3 RF - 4 LO, in case 3 2 RF1 - RF2) and every line from
# 7.5 to 8.5 GHz, which give the separation's floor and the datasheet's spectrum
proc case_lines {case plan} {
    set if [dict get $plan if]
    set product [dict get $plan product]
    set lines [dict create if $if product $product mirror [expr {2 * $if - $product}]]
    foreach frequency $::spectrum { dict set lines line[expr {round($frequency / 50e6)}] $frequency }
    return $lines
}

# Transient and projections at the amplifier's output (out) and at the mixer's
# IF port (port); with output 0 the port alone is projected, with 1 the model's
# pair is saved for its vgs as well, with 2 (the transistors) it is not, and with
# gates 0 the deck holds no mixer whose LO could be projected
proc case_control {lines lo {output 1} {gates 1}} {
    set control "save v(inp) v(inn)[expr {$output ? " v(outp) v(outn)" : ""}]"
    if {$output == 1} {
        append control " v(namplifier#ip) v(namplifier#sp) v(namplifier#in_) v(namplifier#sn)"
    }
    append control [expr {$gates ? " v(xmixer.lo_p) v(xmixer.lo_n) v(xmixer.gate_bias)\n" : "\n"}]
    append control "tran $::step $::t_stop $::t_start $::step\nlinearize\n"
    set vectors [dict create port v(inp,inn)]
    if {$output} { dict set vectors out v(outp,outn) }
    dict for {key vector} $vectors {
        dict for {name frequency} $lines {
            append control [tone::projection_lines ${key}_$name $vector $frequency $::t_start $::t_stop] \n
        }
    }
    # the LO's two phases at the switches' gates, against the gate bias
    if {!$gates} { return $control }
    foreach phase {p n} {
        append control [tone::projection_lines gate_$phase v(xmixer.lo_$phase,xmixer.gate_bias) $lo $::t_start $::t_stop] \n
    }
    # the model's pair, the extremes of each side's vgs
    if {$output == 1} {
        foreach {side gate source} {p ip sp n in_ sn} {
            append control "let vgs_$side = v(namplifier#$gate) - v(namplifier#$source)\n"
            foreach extreme {max min} {
                append control "meas tran vgs_${side}_$extreme $extreme vgs_$side from=$::t_start to=$::t_stop\n"
            }
        }
    }
    return $control
}

# Phasors of every projected line in one run's log
proc case_phasors {log lines {output 1} {gates 1}} {
    set phasors [dict create]
    foreach key [expr {$output ? {port out} : {port}}] {
        dict for {name frequency} $lines {
            dict set phasors ${key}_$name [tone::phasor $log ${key}_$name]
        }
    }
    if {!$gates} { return $phasors }
    foreach phase {p n} { dict set phasors gate_$phase [tone::phasor $log gate_$phase] }
    return $phasors
}

# Figures of a case from its two runs: the product and the mirror line separated
# from the IF's skirt, in dBc against the IF of the first run, at the output and
# at the port, and the IF's conversion gain against one RF tone's available power
proc case_figures {case plan first second {output 1}} {
    set separation [im3::separation $plan]
    set floor_lines [im3::floor_lines $plan $separation]
    set figures [dict create]
    foreach key [expr {$output ? {port out} : {port}}] {
        set carrier [complex::mag [dict get $first ${key}_if]]
        foreach name {product mirror} {
            set phasor [im3::separate [dict get $first ${key}_$name] [dict get $second ${key}_$name] $separation]
            dict set figures ${key}_$name [im3::dbc [complex::mag $phasor] $carrier]
        }
        dict set figures ${key}_single [im3::dbc [complex::mag [dict get $first ${key}_product]] $carrier]

        # floor: the highest separated line that no kept term reaches
        set floor ""
        foreach frequency $floor_lines {
            set name ${key}_line[expr {round($frequency / 50e6)}]
            set phasor [im3::separate [dict get $first $name] [dict get $second $name] $separation]
            set level [im3::dbc [expr {max([complex::mag $phasor], 1e-30)}] $carrier]
            if {$floor eq "" || $level > $floor} { set floor $level }
        }
        dict set figures ${key}_floor $floor
    }
    dict set figures balance [im3::balance [dict get $first gate_p] [dict get $first gate_n]]
    if {!$output} { return $figures }
    set carrier [complex::mag [dict get $first out_if]]
    dict set figures gain [expr {[mixer::dbm $carrier 100] - $::rf_dbm}]
    set levels {}
    foreach frequency $::spectrum {
        set name out_line[expr {round($frequency / 50e6)}]
        set phasor [dict get $first $name]
        if {abs($frequency - [dict get $plan if]) > 1} {
            set phasor [im3::separate $phasor [dict get $second $name] $separation]
        }
        lappend levels [mixer::dbm [expr {max([complex::mag $phasor], 1e-15)}] 100]
    }
    dict set figures spectrum $levels
    return $figures
}

# Both runs of a case; body_proc gives a run's deck body from its tones
proc two_runs {case name title body_proc {output 1}} {
    set plan [im3::case_plan $case]
    set lines [case_lines $case $plan]
    foreach run {1 2} {
        set body "[{*}$body_proc $plan [rf_tones $plan $run]]
.control
[expr {$output == 2 ? "option noopiter\n" : ""}][case_control $lines [dict get $plan lo] $output].endc"
        set deck [bench::write_deck ${name}_run$run "$title, run $run" $body {*}[expr {$output == 2 ? {{circuits/inabsorb_analog.sp}} : {{}}}]]
        set log [bench::run $deck]
        set phasors($run) [case_phasors $log $lines [expr {$output > 0}]]
        if {$output == 1} {
            set extremes [dict create]
            dict for {name value} [meas::read $log {vgs_p_max vgs_p_min vgs_n_max vgs_n_min}] {
                dict set extremes [string range $name 4 end] $value
            }
            set swing($run) [im3::gate_swing $extremes $::vb_cal]
        }
    }
    set figures [case_figures $case $plan $phasors(1) $phasors(2) [expr {$output > 0}]]
    if {$output == 1} { dict set figures gate_swing [expr {max($swing(1), $swing(2))}] }
    return $figures
}

# Deck bodies: the mixer into a model instance at the calibrated code with its
# input common mode at VB, into 50 ohm a side returned to VB, and into the
# transistor amplifier held at the calibrated code
proc model_body {input plan tones} {
    return "$::cards($input)
* circuits/mixer.sp, circuits/mixer_top.sp
$::mixer_text
Vsupply vdd 0 {vdd}
[mixer::drive_lines [dict get $plan lo] $tones]
[mixer::instance_line inp inn]
Namplifier inp inn outp outn inabsorb_$input code=$::code_cal vb=$::vb_cal
Rload outp outn 100"
}

proc ideal_body {plan tones} {
    return "* circuits/mixer.sp, circuits/mixer_top.sp
$::mixer_text
Vsupply vdd 0 {vdd}
[mixer::drive_lines [dict get $plan lo] $tones]
[mixer::instance_line inp inn]
Rideal_p inp vb_ideal 50
Rideal_n inn vb_ideal 50
Vvb_ideal vb_ideal 0 $::vb_cal"
}

# With sense 1 a 0 V source between each IF terminal of the mixer and its pin
# gives the current into the pin
proc transistor_body {input plan tones {sense 0}} {
    if {$input eq "conventional"} {
        set circuit [bench::conventional_circuit $::code_cal]
    } else {
        set circuit [bench::held_circuit $::code_cal 1]
    }
    if {$sense} {
        set mixer "[mixer::instance_line if_p if_n]\nVsense_p if_p inp 0\nVsense_n if_n inn 0"
    } else {
        set mixer [mixer::instance_line inp inn]
    }
    return "$circuit
* circuits/mixer.sp, circuits/mixer_top.sp
$::mixer_text
[mixer::drive_lines [dict get $plan lo] $tones]
$mixer
Rload outp outn 100"
}

# Figures of the three cases. Each improvement is the conventional input's dBc
# less the absorptive one's at the output. The port figures set the absorptive
# input beside the termination that absorbs at every frequency.
proc report {figures prefix} {
    foreach case {1 2 3} {
        # a record's folder runs one case
        if {![dict exists $figures $case]} { continue }
        set plan [im3::case_plan $case]
        foreach input {absorptive conventional} {
            if {![dict exists $figures $case $input]} { continue }
            set values [dict get $figures $case $input]
            puts [format "%scase%d_%s_dbc = %.2f" $prefix $case $input [dict get $values out_product]]
            puts [format "%scase%d_%s_mirror_dbc = %.2f" $prefix $case $input [dict get $values out_mirror]]
            puts [format "%scase%d_%s_floor_dbc = %.2f" $prefix $case $input [dict get $values out_floor]]
            puts [format "%scase%d_%s_resolved = %d" $prefix $case $input \
                [expr {[dict get $values out_product] >= [dict get $values out_floor] + 6}]]
            puts [format "%scase%d_%s_single_run_dbc = %.2f" $prefix $case $input [dict get $values out_single]]
            puts [format "%scase%d_%s_port_dbc = %.2f" $prefix $case $input [dict get $values port_product]]
            puts [format "%scase%d_%s_port_floor_dbc = %.2f" $prefix $case $input [dict get $values port_floor]]
            puts [format "%scase%d_%s_gain_db = %.2f" $prefix $case $input [dict get $values gain]]
            if {[dict exists $values gate_swing]} {
                puts [format "%scase%d_%s_gate_swing_mv = %.2f" $prefix $case $input [expr {[dict get $values gate_swing] * 1e3}]]
            }
        }
        # the LO's balance at the gates in the first run of the case's first input
        set first [lindex [dict keys [dict get $figures $case]] 0]
        lassign [dict get $figures $case $first balance] balance_db balance_deg
        puts [format "%scase%d_lo_balance_db = %.3f" $prefix $case $balance_db]
        puts [format "%scase%d_lo_balance_deg = %.3f" $prefix $case $balance_deg]
        if {[dict exists $figures $case ideal]} {
            puts [format "%scase%d_ideal_port_dbc = %.2f" $prefix $case [dict get $figures $case ideal port_product]]
            puts [format "%scase%d_ideal_port_floor_dbc = %.2f" $prefix $case [dict get $figures $case ideal port_floor]]
        }
        if {[dict exists $figures $case absorptive] && [dict exists $figures $case conventional]} {
            set improvement [im3::improvement [dict get $figures $case absorptive out_product] \
                [dict get $figures $case conventional out_product]]
            puts [format "%scase%d_improvement_db = %.2f" $prefix $case $improvement]
        }
        if {[dict exists $figures $case absorptive] && [dict exists $figures $case conventional] \
                && [dict exists $figures $case ideal]} {
            set terms [im3::against_termination [dict get $figures $case absorptive out_product] \
                [dict get $figures $case absorptive port_product] [dict get $figures $case conventional out_product] \
                [dict get $figures $case ideal port_product]]
            foreach term {ceiling port_over_termination pair_mixing} {
                puts [format "%scase%d_%s_db = %.2f" $prefix $case $term [dict get $terms $term]]
            }
        }
        puts [format "case %d: LO %.2f GHz, RF %s GHz, IF %.2f GHz, product %.2f GHz" $case \
            [expr {[dict get $plan lo] * 1e-9}] [lmap f [dict get $plan rf] {format %.2f [expr {$f * 1e-9}]}] \
            [expr {[dict get $plan if] * 1e-9}] [expr {[dict get $plan product] * 1e-9}]]
    }
}

# Output spectrum of one case near the IF for both inputs, in dBm a line
proc write_spectrum {figures name} {
    set channel [open [file join [bench::env SIGNOFF_DIR] $name] w]
    puts $channel "frequency absorptive_dbm conventional_dbm"
    foreach frequency $::spectrum absorptive [dict get $figures $::spectrum_case absorptive spectrum] \
            conventional [dict get $figures $::spectrum_case conventional spectrum] {
        puts $channel [format "%.6e %.3f %.3f" $frequency $absorptive $conventional]
    }
    close $channel
}

if {$record_input eq "" && $trace eq ""} {
    set figures [dict create]
    foreach case $cases {
        foreach input $inputs {
            dict set figures $case $input [two_runs $case im3_model_case${case}_$input \
                "inabsorb im3 case $case, mixer and model, $input input" [list model_body $input]]
        }
        dict set figures $case ideal [two_runs $case im3_ideal_case$case \
            "inabsorb im3 case $case, mixer into 50 ohm a side" ideal_body 0]
    }
    report $figures ""
    if {$spectrum_case in $cases} { write_spectrum $figures im3_spectrum.dat }
}

# Trace of the pins' lines on the transistors, for make record-im3-trace
# Every term up to the fifth order from 0.05 to 60 GHz is traced: 16 lines in
# case 1, 52 in case 2 and 50 in case 3.
set trace_order 5
set trace_band {0.05e9 60e9}
set source_resistance 50

proc traced_lines {plan} {
    return [im3::trace_lines $plan $::trace_order {*}$::trace_band]
}

proc line_index {frequency} {
    return [expr {round($frequency / 50e6)}]
}

proc line_name {entry plan} {
    set tones [llength [dict get $plan rf]]
    return [join [lmap term [lindex $entry 2] {im3::term_name $term $tones}] /]
}

# Projections of each pin's voltage to VSS, and with currents 1 of the current
# into the pin, on every traced line, and their means over the window
proc pin_control {traced {currents 1}} {
    set control ""
    foreach side {p n} {
        set vectors [list v v(in$side)]
        if {$currents} { lappend vectors i i(vsense_$side) }
        foreach {kind vector} $vectors {
            append control "meas tran pin${side}_${kind}dc avg $vector from=$::t_start to=$::t_stop\n"
            foreach entry $traced {
                set frequency [lindex $entry 0]
                append control [tone::projection_lines pin${side}_$kind[line_index $frequency] $vector \
                    $frequency $::t_start $::t_stop] \n
            }
        }
    }
    return $control
}

# Phasors that pin_control measured, keyed p_v321 or n_i160 by side, kind and
# line, and the means p_vdc to n_idc
proc pin_phasors {log traced {currents 1}} {
    set phasors [dict create]
    foreach side {p n} {
        foreach kind [expr {$currents ? {v i} : {v}}] {
            set name pin${side}_${kind}dc
            dict set phasors ${side}_${kind}dc [dict get [meas::read $log [list $name]] $name]
            foreach entry $traced {
                set index [line_index [lindex $entry 0]]
                dict set phasors ${side}_$kind$index [tone::phasor $log pin${side}_$kind$index]
            }
        }
    }
    return $phasors
}

# Differential level of the IF at the pins
proc pin_carrier {phasors plan} {
    set index [line_index [dict get $plan if]]
    return [complex::mag [lindex [im3::modes [dict get $phasors p_v$index] [dict get $phasors n_v$index]] 0]]
}

# Differential and common-mode level {dm cm} of each traced line at the pins
# in dBc against carrier, keyed by line
proc pin_levels {phasors traced carrier} {
    set levels [dict create]
    foreach entry $traced {
        set index [line_index [lindex $entry 0]]
        set modes [im3::modes [dict get $phasors p_v$index] [dict get $phasors n_v$index]]
        dict set levels $index [lmap mode $modes { im3::dbc [expr {max([complex::mag $mode], 1e-30)}] $carrier }]
    }
    return $levels
}

# Highest line near the IF that no term of order 9 or less reaches, in dBc
# against the IF. One run has no separation, so every term counts.
proc quiet_floor {phasors key plan} {
    set carrier [complex::mag [dict get $phasors ${key}_if]]
    set floor ""
    foreach frequency [im3::quiet_lines $plan] {
        set magnitude [complex::mag [dict get $phasors ${key}_line[line_index $frequency]]]
        set level [im3::dbc [expr {max($magnitude, 1e-30)}] $carrier]
        if {$floor eq "" || $level > $floor} { set floor $level }
    }
    return $floor
}

# Step 1: the record's first run with the pins traced
proc trace_pins {case} {
    set plan [im3::case_plan $case]
    set lines [case_lines $case $plan]
    set traced [traced_lines $plan]
    set body [transistor_body absorptive $plan [rf_tones $plan 1] 1]
    set control "option noopiter\nsave i(vsense_p) i(vsense_n)\n"
    append control [case_control $lines [dict get $plan lo] 2] [pin_control $traced]
    set deck [bench::write_deck im3_trace_case${case}_pins \
        "inabsorb im3 case $case, mixer and transistors, absorptive input, pins traced" "$body\n.control\n$control.endc"]
    set log [bench::run $deck]
    set record [case_phasors $log $lines]
    set pins [pin_phasors $log $traced]

    set prefix trace_case$case
    puts "${prefix}_code = $::code_cal"
    foreach key {out port} {
        set carrier [complex::mag [dict get $record ${key}_if]]
        puts [format "%s_%s_dbc = %.2f" $prefix $key [im3::dbc [complex::mag [dict get $record ${key}_product]] $carrier]]
        puts [format "%s_%s_floor_dbc = %.2f" $prefix $key [quiet_floor $record $key $plan]]
    }
    puts [format "%s_gain_db = %.2f" $prefix [expr {[mixer::dbm [complex::mag [dict get $record out_if]] 100] - $::rf_dbm}]]
    lassign [im3::balance [dict get $record gate_p] [dict get $record gate_n]] balance_db balance_deg
    puts [format "%s_lo_balance_db = %.3f" $prefix $balance_db]
    puts [format "%s_lo_balance_deg = %.3f" $prefix $balance_deg]

    # the pins' IF from the two sides against the port's own projection
    set carrier [pin_carrier $pins $plan]
    puts [format "%s_pins_if_check_db = %.4f" $prefix [expr {20 * log10($carrier / [complex::mag [dict get $record port_if]])}]]
    puts [format "%s_pins_if_mv = %.4f" $prefix [expr {$carrier * 1e3}]]
    foreach side {p n} {
        puts [format "%s_pin%s_dc_v = %.6f" $prefix $side [dict get $pins ${side}_vdc]]
        puts [format "%s_pin%s_dc_ua = %.4f" $prefix $side [expr {[dict get $pins ${side}_idc] * 1e6}]]
    }
    set levels [pin_levels $pins $traced $carrier]
    foreach entry $traced {
        lassign [dict get $levels [line_index [lindex $entry 0]]] dm cm
        puts [format "trace case %d pins: %6.2f GHz %-16s order %d  dm %8.2f dBc  cm %8.2f dBc" $case \
            [expr {[lindex $entry 0] * 1e-9}] [line_name $entry $plan] [lindex $entry 1] $dm $cm]
    }
}

# Step 2 reads the record of step 1 from the folder that IM3_TRACE_PINS names
proc pins_log {case} {
    if {![info exists ::env(IM3_TRACE_PINS)]} {
        error "im3: IM3_TRACE_PINS is not set; it names the run folder of the trace's first step"
    }
    set logs [glob -nocomplain [file join $::env(IM3_TRACE_PINS) spec im3 * im3_trace_case${case}_pins.log]]
    if {[llength $logs] != 1} {
        error "im3: [llength $logs] records of case $case's pins under $::env(IM3_TRACE_PINS), not one"
    }
    return [lindex $logs 0]
}

# Lines that a run of step 2 drives, as line indices, and the line it leaves
# out: 1 every traced line, 2 the IF and the product's line alone, 3 to 5 every
# line but the strongest, second and third strongest out of band
proc drive_plan {drive traced levels plan} {
    set if_index [line_index [dict get $plan if]]
    set product_index [line_index [dict get $plan product]]
    set all [lmap entry $traced {line_index [lindex $entry 0]}]
    set candidates [dict create]
    dict for {index pair} $levels {
        if {$index ni [list $if_index $product_index]} { dict set candidates $index [tcl::mathfunc::max {*}$pair] }
    }
    switch $drive {
        1 { return [list $all ""] }
        2 { return [list [list $if_index $product_index] ""] }
    }
    set removed [lindex [im3::strongest $candidates 3] [expr {$drive - 3}]]
    return [list [lsearch -all -inline -not -exact $all $removed] $removed]
}

# Step 2: the held amplifier alone, each pin driven through 50 ohm from an EMF
# of V + 50 I on every line that the run keeps, and at DC
proc trace_drive {case drive} {
    set plan [im3::case_plan $case]
    set lines [case_lines $case $plan]
    set traced [traced_lines $plan]
    set source_log [pins_log $case]
    set measured [pin_phasors [bench::file_text $source_log] $traced]
    set first [case_phasors [bench::file_text $source_log] $lines]
    set printed [bench::file_text [file join [file dirname $source_log] command.log]]
    set code [dict get [meas::read $printed trace_case${case}_code] trace_case${case}_code]
    if {$code != $::code_cal} {
        error "im3: the pins of case $case were recorded at code $code, this run calibrates to $::code_cal"
    }
    set carrier [pin_carrier $measured $plan]
    set levels [pin_levels $measured $traced $carrier]
    lassign [drive_plan $drive $traced $levels $plan] kept removed

    set sources ""
    foreach side {p n} {
        set volts [lindex [im3::emf [list [dict get $measured ${side}_vdc] 0] \
            [list [dict get $measured ${side}_idc] 0] $::source_resistance] 0]
        set chain {}
        foreach entry $traced {
            set index [line_index [lindex $entry 0]]
            if {$index ni $kept} { continue }
            lappend chain [list [lindex $entry 0] [im3::emf [dict get $measured ${side}_v$index] \
                [dict get $measured ${side}_i$index] $::source_resistance]]
        }
        append sources [im3::source_chain drive_$side in$side $::source_resistance $volts $chain]
    }
    set body "[bench::held_circuit $::code_cal 1]
* each pin driven as the mixer drove it in the record of the pins
$sources
Rload outp outn 100"
    set control "option noopiter\n[case_control $lines [dict get $plan lo] 2 0][pin_control $traced 0]"
    set deck [bench::write_deck im3_trace_case${case}_drive$drive \
        "inabsorb im3 case $case, transistors driven with the pins' lines, run $drive" "$body\n.control\n$control.endc"]
    set log [bench::run $deck]
    set record [case_phasors $log $lines 1 0]
    set pins [pin_phasors $log $traced 0]

    set prefix trace_case${case}_drive$drive
    if {$removed eq ""} {
        puts "trace case $case drive $drive: [expr {$drive == 1 ? "every traced line" : "the IF and the product's line alone"}]"
    } else {
        set entry [lindex $traced [lsearch -exact [lmap item $traced {line_index [lindex $item 0]}] $removed]]
        puts [format "trace case %d drive %d: every traced line but %s at %.2f GHz" $case $drive \
            [line_name $entry $plan] [expr {$removed * 0.05}]]
        puts [format "%s_removed_ghz = %.2f" $prefix [expr {$removed * 0.05}]]
        lassign [dict get $levels $removed] dm cm
        puts [format "%s_removed_dm_dbc = %.2f" $prefix $dm]
        puts [format "%s_removed_cm_dbc = %.2f" $prefix $cm]
        lassign [dict get [pin_levels $pins $traced [pin_carrier $pins $plan]] $removed] dm cm
        puts [format "%s_residual_dm_dbc = %.2f" $prefix $dm]
        puts [format "%s_residual_cm_dbc = %.2f" $prefix $cm]
    }
    set if_out [complex::mag [dict get $record out_if]]
    set product [dict get $record out_product]
    puts [format "%s_product_dbc = %.2f" $prefix [im3::dbc [complex::mag $product] $if_out]]
    puts [format "%s_product_re = %.6e" $prefix [lindex $product 0]]
    puts [format "%s_product_im = %.6e" $prefix [lindex $product 1]]
    puts [format "%s_if_v = %.6e" $prefix $if_out]
    set floor [quiet_floor $record out $plan]
    puts [format "%s_floor_dbc = %.2f" $prefix $floor]
    puts [format "%s_resolved = %d" $prefix [expr {[im3::dbc [complex::mag $product] $if_out] >= $floor + 6}]]
    puts [format "%s_port_dbc = %.2f" $prefix \
        [im3::dbc [complex::mag [dict get $record port_product]] [complex::mag [dict get $record port_if]]]]

    # against the record of the pins: the output's IF and product, and the
    # largest error of a driven line at either pin in dBc against the pins' IF
    set if_first [complex::mag [dict get $first out_if]]
    set product_first [dict get $first out_product]
    puts [format "%s_if_change_db = %.3f" $prefix [expr {20 * log10($if_out / $if_first)}]]
    puts [format "%s_product_change_db = %.2f" $prefix [expr {20 * log10([complex::mag $product] / [complex::mag $product_first])}]]
    set difference [list [expr {[lindex $product 0] - [lindex $product_first 0]}] [expr {[lindex $product 1] - [lindex $product_first 1]}]]
    puts [format "%s_product_error_dbc = %.2f" $prefix [im3::dbc [expr {max([complex::mag $difference], 1e-30)}] $if_first]]
    set worst ""
    foreach index $kept {
        foreach side {p n} {
            lassign [dict get $pins ${side}_v$index] re im
            lassign [dict get $measured ${side}_v$index] re0 im0
            set level [im3::dbc [expr {max(hypot($re - $re0, $im - $im0), 1e-30)}] $carrier]
            if {$worst eq "" || $level > $worst} { set worst $level }
        }
    }
    puts [format "%s_pins_error_dbc = %.2f" $prefix $worst]
}

if {$trace eq 1} {
    trace_pins $record_case
    exit 0
}
if {$trace eq 2} {
    trace_drive $record_case $trace_drive
    exit 0
}

# The same cases with the transistor amplifier and one input, for make record-im3
if {$record_input eq ""} { exit 0 }
if {$record_input eq "conventional"} {
    bench::swap_cell input_network input_network_conventional benches/input_network_conventional.sp
}
# The absorptive input's folder also runs the termination, for the ceiling
# that records/im3_table.tcl takes from the set's folders
set record [dict create]
foreach case $cases {
    dict set record $case $record_input [two_runs $case im3_transistors_case${case}_$record_input \
        "inabsorb im3 case $case, mixer and transistors, $record_input input" [list transistor_body $record_input] 2]
    if {$record_input eq "absorptive"} {
        dict set record $case ideal [two_runs $case im3_ideal_case$case \
            "inabsorb im3 case $case, mixer into 50 ohm a side" ideal_body 0]
    }
}
report $record transistors_
