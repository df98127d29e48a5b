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
# no L_zl, the twin's series gate coil with its loss, and its pin capacitors
set twin [file join $root benches input_network_conventional.sp]
set lin_conventional [bench::deck_param $twin lin_conventional]
set c_conventional [bench::deck_param $twin c_conventional]
set cards(absorptive) [string map {"inabsorb_model " "inabsorb_absorptive "} $card]
set cards(conventional) [im3::card [string map {"inabsorb_model " "inabsorb_conventional "} $card] [dict create \
    rzl 10e3 lzl 0 rlzl 0 lin $lin_conventional rin [model::coil_loss $coil_text $lin_conventional] \
    cpad [expr {$cpad + $c_conventional}]]]
set inputs {absorptive conventional}

# A record adds the transistor amplifier's cases with one input, im3_record=1
# for the absorptive input and 2 for the conventional one, because signoff puts
# the value into the decks as a .param, which must be a number
set record_input ""
if {[info exists env(SIGNOFF_IM3_RECORD)]} {
    set value $env(SIGNOFF_IM3_RECORD)
    if {![string is double -strict $value] || $value ni {1 2 1.0 2.0}} {
        error "im3: im3_record is '$value', not 1 (absorptive) or 2 (conventional)"
    }
    set record_input [lindex $inputs [expr {round($value) - 1}]]
}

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

# RF tones of a case as the mixer's drive takes them
proc rf_tones {plan} {
    set tones {}
    foreach frequency [dict get $plan rf] { lappend tones [list $frequency $::rf_dbm] }
    return $tones
}

# Transient and projections of the IF and the product at the amplifier's output
proc case_control {plan} {
    set lines "save v(outp) v(outn)\ntran $::step $::t_stop $::t_start $::step\nlinearize\n"
    foreach {name key} {if if product product} {
        append lines [tone::projection_lines $name v(outp,outn) [dict get $plan $key] $::t_start $::t_stop] \n
    }
    return $lines
}

# Product in dBc and the IF's conversion gain from one case's log
# The IF's power is taken in the 100 ohm load against the available RF power
# of one tone.
proc case_figures {log} {
    set dbc [im3::dbc_from_log $log if product]
    set amplitude [dict get [meas::read $log [tone::projection_names if]] if]
    set if_dbm [expr {10 * log10($amplitude * $amplitude / 200.0 / 1e-3)}]
    return [dict create dbc $dbc gain [expr {$if_dbm - $::rf_dbm}]]
}

# One case on the model: the mixer's transistors into a model instance at the
# calibrated code with its input common mode at VB
proc model_case {case input} {
    set plan [im3::case_plan $case]
    set body "$::cards($input)
* circuits/mixer.sp
$::mixer_text
Vsupply vdd 0 {vdd}
[mixer::drive_lines [dict get $plan lo] [rf_tones $plan]]
[mixer::instance_line inp inn]
Namplifier inp inn outp outn inabsorb_$input code=$::code_cal vb=$::vb_cal
Rload outp outn 100
.control
[case_control $plan].endc"
    set name im3_model_case${case}_$input
    set deck [bench::write_deck $name "inabsorb im3 case $case, mixer and model, $input input" $body {}]
    return [case_figures [bench::run $deck]]
}

# One case on the transistors, the code held at the calibrated code
proc transistor_case {case input} {
    set plan [im3::case_plan $case]
    if {$input eq "conventional"} {
        set circuit [bench::conventional_circuit $::code_cal]
    } else {
        set circuit [bench::held_circuit $::code_cal 1]
    }
    set body "$circuit
* circuits/mixer.sp
$::mixer_text
[mixer::drive_lines [dict get $plan lo] [rf_tones $plan]]
[mixer::instance_line inp inn]
Rload outp outn 100
.control
option noopiter
[case_control $plan].endc"
    set name im3_transistors_case${case}_$input
    set deck [bench::write_deck $name "inabsorb im3 case $case, mixer and transistors, $input input" $body \
        {circuits/inabsorb_analog.sp}]
    return [case_figures [bench::run $deck]]
}

# Figures of the three cases, each improvement the conventional input's dBc less the absorptive one's
proc report {figures} {
    foreach case {1 2 3} {
        set plan [im3::case_plan $case]
        foreach input $::inputs {
            set values [dict get $figures $case $input]
            puts [format "case%d_%s_dbc = %.2f" $case $input [dict get $values dbc]]
            puts [format "case%d_%s_gain_db = %.2f" $case $input [dict get $values gain]]
        }
        set improvement [im3::improvement [dict get $figures $case absorptive dbc] [dict get $figures $case conventional dbc]]
        puts [format "case%d_improvement_db = %.2f" $case $improvement]
        puts [format "case %d: LO %.2f GHz, RF %s GHz, IF %.2f GHz, product %.2f GHz" $case \
            [expr {[dict get $plan lo] * 1e-9}] [lmap f [dict get $plan rf] {format %.2f [expr {$f * 1e-9}]}] \
            [expr {[dict get $plan if] * 1e-9}] [expr {[dict get $plan product] * 1e-9}]]
    }
}

set figures [dict create]
foreach case {1 2 3} {
    foreach input $inputs { dict set figures $case $input [model_case $case $input] }
}
report $figures

# The same cases with the transistor amplifier and one input, for make record-im3
if {$record_input eq ""} { exit 0 }
if {$record_input eq "conventional"} {
    bench::swap_cell input_network input_network_conventional benches/input_network_conventional.sp
}
foreach case {1 2 3} {
    set values [transistor_case $case $record_input]
    puts [format "transistors_case%d_%s_dbc = %.2f" $case $record_input [dict get $values dbc]]
    puts [format "transistors_case%d_%s_gain_db = %.2f" $case $record_input [dict get $values gain]]
}
