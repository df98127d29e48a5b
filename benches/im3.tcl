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
    lin2 0 rin2 0 lgate 0 rlgate 0 cshunt1 0 cshunt2 0 cmid 0 cjoin 0 \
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
set cases [expr {$record_case eq "" ? {1 2 3} : $record_case}]

# The mixer, its identical switch units joined into copies where the corner
# draws no mismatch. The copies give the same record as the separate units to
# the last digit of wrdata, in a fifth of the time (design note "Mixing-product cases behind the mixer").
set mixer_text [bench::circuit_text circuits/mixer.sp]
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
# IF port (port); with output 0 the port alone is projected
proc case_control {lines lo {output 1}} {
    set control "save v(inp) v(inn)[expr {$output ? " v(outp) v(outn)" : ""}]"
    if {$output == 1} {
        append control " v(namplifier#ip) v(namplifier#sp) v(namplifier#in_) v(namplifier#sn)"
    }
    append control " v(xmixer.lo_p) v(xmixer.lo_n) v(xmixer.gate_bias)\n"
    append control "tran $::step $::t_stop $::t_start $::step\nlinearize\n"
    set vectors [dict create port v(inp,inn)]
    if {$output} { dict set vectors out v(outp,outn) }
    dict for {key vector} $vectors {
        dict for {name frequency} $lines {
            append control [tone::projection_lines ${key}_$name $vector $frequency $::t_start $::t_stop] \n
        }
    }
    # the LO's two phases at the switches' gates, against the gate bias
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
proc case_phasors {log lines {output 1}} {
    set phasors [dict create]
    foreach key [expr {$output ? {port out} : {port}}] {
        dict for {name frequency} $lines {
            dict set phasors ${key}_$name [tone::phasor $log ${key}_$name]
        }
    }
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
* circuits/mixer.sp
$::mixer_text
Vsupply vdd 0 {vdd}
[mixer::drive_lines [dict get $plan lo] $tones]
[mixer::instance_line inp inn]
Namplifier inp inn outp outn inabsorb_$input code=$::code_cal vb=$::vb_cal
Rload outp outn 100"
}

proc ideal_body {plan tones} {
    return "* circuits/mixer.sp
$::mixer_text
Vsupply vdd 0 {vdd}
[mixer::drive_lines [dict get $plan lo] $tones]
[mixer::instance_line inp inn]
Rideal_p inp vb_ideal 50
Rideal_n inn vb_ideal 50
Vvb_ideal vb_ideal 0 $::vb_cal"
}

proc transistor_body {input plan tones} {
    if {$input eq "conventional"} {
        set circuit [bench::conventional_circuit $::code_cal]
    } else {
        set circuit [bench::held_circuit $::code_cal 1]
    }
    return "$circuit
* circuits/mixer.sp
$::mixer_text
[mixer::drive_lines [dict get $plan lo] $tones]
[mixer::instance_line inp inn]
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

if {$record_input eq ""} {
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

# The same cases with the transistor amplifier and one input, for make record-im3
if {$record_input eq ""} { exit 0 }
if {$record_input eq "conventional"} {
    bench::swap_cell input_network input_network_conventional benches/input_network_conventional.sp
}
set record [dict create]
foreach case $cases {
    dict set record $case $record_input [two_runs $case im3_transistors_case${case}_$record_input \
        "inabsorb im3 case $case, mixer and transistors, $record_input input" [list transistor_body $record_input] 2]
}
report $record transistors_
