# Verilog-A model of inabsorb against the transistors, parameters from block runs at the corner
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]
source [file join $root model extract.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { error "model: $name is not set; run the bench through signoff" }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set record [expr {[info exists env(SIGNOFF_MODEL_RECORD)] && $env(SIGNOFF_MODEL_RECORD) != 0}]
set bits {code0 code1 code2 code3 code4}
set codes {}
for {set code 0} {$code < 32} {incr code} { lappend codes $code }

proc circuit {name} {
    set channel [open [file join $::root circuits $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc show {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# Instances of the analog top as it wires them, with its parameters put in and
# VSS as node 0, so that the block runs hold the coils and blocks of the circuit
set top [circuit inabsorb_analog.sp]
set coil_names [model::instances $top inabsorb_analog coil]
set network_name [model::instances $top inabsorb_analog input_network]
proc top_lines {names} {
    set lines ""
    foreach name $names {
        set fields [lmap field [model::instance $::top inabsorb_analog $name] {
            expr {[string tolower $field] eq "vss" ? 0 : $field}
        }]
        append lines [join $fields] \n
    }
    return $lines
}

# Decks of the bench's own, on the configuration's models and cells only
proc own_deck {name title body} {
    return [bench::write_deck $name $title $body {}]
}

# Calibration and the transistors' gain at the code
set state [bench::calibrate]
bench::require_calibration $state model
set code_cal [dict get $state code]

# The block runs take the code law from five codes and the calibrated one, because
# an operating point of the extracted RF pair costs seconds.
set fit_codes [lsort -integer -unique [list 0 8 16 24 31 $code_cal]]

# Gate voltage about V_B over which one side's DC current gives the pair's law
# The im3 cases on the model put about 10 mV on a side's vgs and the compression
# sweep about 80 mV at its 1 dB point, so 0.2 V covers both with room.
set law_low -0.2
set law_high 0.2

# One sweep gives the gain at 8 GHz, on its grid, and S11 from 0.5 to 50 GHz
set wide_sweep "lin 199 0.5e9 50e9"
set s [bench::two_port model_transistors $code_cal 1 $wide_sweep]
set gain_transistors [band::at [dict get $s frequency] [bench::db_list [dict get $s s21]] 8e9]

# Bias at every code, from the DAC, the core and the gain stage
# The sensor is off after DONE, so the replicas' drains are left at VSS here.
set body "Vsupply vdd 0 {vdd}\nIreference 0 iref 50u\nVenable en_a 0 {vdd}\nVenable_b en_a_b 0 0\n"
foreach bit $bits {
    append body "V$bit $bit 0 0\nV${bit}_b ${bit}_b 0 {vdd}\n"
}
append body "Xdac iref vs vb 0 dac_base dac0 dac1 dac2 dac3 dac4 code0 code1 code2 code3 code4
+ code0_b code1_b code2_b code3_b code4_b en_a en_a_b vdd 0 bias_dac
Xcore gp gn dp dn sp sn vs 0 0 0 iref dac_base dac0 dac1 dac2 dac3 dac4 0 core
[top_lines [concat $coil_names $network_name Xgain Xtr]]"
# Each op goes straight to gmin stepping, as in the sp runs: with the ladder,
# Newton from code 24's point met a singular matrix at code 31 at ff_cold_wcs
set control "option noopiter\n"
foreach code $fit_codes {
    set weight 1
    foreach bit $bits {
        set high [expr {($code & $weight) != 0}]
        append control "alter @v$bit\[dc\] = [expr {$high ? $vdd : 0}]\n"
        append control "alter @v${bit}_b\[dc\] = [expr {$high ? 0 : $vdd}]\n"
        set weight [expr {$weight * 2}]
    }
    append control "op\n"
    append control "let bias_vb = v(vb)\nlet bias_vd = v(dp)\nlet bias_vs = v(sp)\nlet bias_vx = v(xdp)\n"
    append control "echo bias $code \$&bias_vb \$&bias_vd \$&bias_vs \$&bias_vx\n"
}
set log [bench::run [own_deck model_bias "inabsorb bias at every code" "$body.control\n$control.endc"]]
set bias [model::rows $log bias 4]
foreach code $fit_codes {
    if {![dict exists $bias $code]} { error "model: no bias printed at code $code" }
}
set vb_cal [lindex [dict get $bias $code_cal] 0]

# Pair from the extracted core and cascode M2a from the gain stage as the
# configuration gives it, each terminal driven in turn with the others held at
# their bias, which is set per code below. Side n's drain and source are held
# too, so Ctune and the coupling between the sides reach ground there.
set body "
* pair, side p, with side n's gate driven opposite in the AC runs
Vcm gcm 0 dc 0
Vpg gp gcm dc 0 ac 0
Eng gn gcm gp gcm -1
Vpd dp 0 dc 0 ac 0
Vnd dn 0 dc 0
Vps sp 0 dc 0 ac 0
Vns sn 0 dc 0
Xcore gp gn dp dn sp sn gcm 0 0 0 0 0 0 0 0 0 0 0 core
* cascode of the gain stage, side p driven and side n held
Vcd cd 0 dc {vdd} ac 0
Vcg cg 0 dc {vdd} ac 0
Vcs cs 0 dc 0 ac 0
Vcdn cdn 0 dc {vdd}
Vcsn csn 0 dc 0
Xcascode cs csn cd cdn 0 0 cg 0 gain_stage
"
set drives {g {vpg} d {vpd vcd} s {vps vcs} q {vcg}}
set currents_ac {i(vpg) i(vpd) i(vps) i(vcd) i(vcs) i(vcg)}
set control "set wr_singlescale\nset wr_vecnames\n"
foreach code $fit_codes {
    lassign [dict get $bias $code] vb vd vs vx
    append control "alter @vcm\[dc\] = $vb\nalter @vpd\[dc\] = $vd\nalter @vnd\[dc\] = $vd\n"
    append control "alter @vps\[dc\] = $vs\nalter @vns\[dc\] = $vs\n"
    append control "alter @vcd\[dc\] = $vx\nalter @vcs\[dc\] = $vd\n"
    append control "alter @vcdn\[dc\] = $vx\nalter @vcsn\[dc\] = $vd\n"
    append control "op\nlet pair_id = -i(vpd)\nlet cascode_id = -i(vcd)\n"
    append control "echo current $code \$&pair_id \$&cascode_id\n"
    foreach {terminal sources} $drives {
        foreach source $sources { append control "alter @$source\[acmag\] = 1\n" }
        append control "ac lin 3 1e9 8e9\nwrdata model_y_${code}_$terminal.dat $currents_ac\n"
        foreach source $sources { append control "alter @$source\[acmag\] = 0\n" }
    }
}
lassign [dict get $bias $code_cal] vb vd vs vx
append control "alter @vcm\[dc\] = $vb\nalter @vpd\[dc\] = $vd\nalter @vnd\[dc\] = $vd\n"
append control "alter @vps\[dc\] = $vs\nalter @vns\[dc\] = $vs\n"
append control "alter @eng\[gain\] = 0\n"
append control "dc vpg [format %.3f $law_low] [format %.3f $law_high] 0.005\n"
append control "let iside = -i(vpd)\nwrdata model_law.dat iside\n"
append control "alter @vcd\[dc\] = $vx\nalter @vcsn\[dc\] = $vd\nalter @vcdn\[dc\] = $vx\n"
append control "dc vcs [format %.4f [expr {$vd - 0.35}]] [format %.4f [expr {$vd + 0.35}]] 0.01\n"
append control "let icascode = -i(vcd)\nwrdata model_cutoff.dat icascode\n"
set log [bench::run [own_deck model_devices "inabsorb pair and cascode at every code" "$body.control\n$control.endc"]]
set currents [model::rows $log current 2]

# Y at 8 GHz, the last of the three frequencies, per code and device; each file
# holds the currents of one AC run, which drives one terminal (q the cascodes'
# gate pin). The RF card's substrate network makes the drain capacitance and loss
# depend on frequency, so the parameters are taken where the model is judged.
# The gate pin holds both cascodes, so side p's own Y(gg) is half its current.
set omega [expr {2 * $model::pi * 8e9}]
foreach code $fit_codes {
    foreach device {pair cascode} { set y($device) [dict create] }
    foreach terminal {g d s q} {
        set run [table::read [file join $folder model_y_${code}_$terminal.dat] [concat frequency $currents_ac]]
        if {[lmap f [dict get $run frequency] {expr {round($f)}}] ne {1000000000 4500000000 8000000000}} {
            error "model: model_y_${code}_$terminal.dat is not at 1, 4.5 and 8 GHz"
        }
        foreach {device row vector} {pair g i(vpg) pair d i(vpd) pair s i(vps) cascode d i(vcd) cascode s i(vcs) cascode g i(vcg)} {
            if {$device eq "pair" && $terminal eq "q"} { continue }
            if {$device eq "cascode" && $terminal eq "g"} { continue }
            lassign [lindex [dict get $run $vector] end] re im
            set column [string map {q g} $terminal]
            set share [expr {$device eq "cascode" && "$row$column" eq "gg" ? 0.5 : 1.0}]
            dict set y($device) $row$column [list [expr {-$re * $share}] [expr {-$im * $share}]]
        }
    }
    set pair($code) [model::device $y(pair) $omega]
    set cas($code) [model::cascode $y(cascode) $omega]
}

# Current law of the code, the pair's current being base + code in DAC steps
set id_list {}
set gm_list {}
set cgs_list {}
foreach code $fit_codes {
    lappend id_list [lindex [dict get $currents $code] 0]
    lappend gm_list [dict get $pair($code) gm]
    lappend cgs_list [dict get $pair($code) cgs]
}
lassign [model::fit_line $fit_codes $id_list] id_step id_zero
if {$id_step <= 0} { error "model: the pair's current does not rise with the code" }
set base [expr {$id_zero / $id_step}]
set gm_exp [model::power_exponent $id_list $gm_list]
set cgs_exp [model::power_exponent $id_list $cgs_list]
set law_error 0.0
set gm_cal [dict get $pair($code_cal) gm]
foreach code $fit_codes gm $gm_list {
    set law [expr {$gm_cal * pow(($base + $code) / ($base + $code_cal), $gm_exp)}]
    set law_error [expr {max($law_error, abs($law / $gm - 1) * 100)}]
}

# Large-signal law of one side at the code: side p's current against its own
# gate voltage, side n's gate at V_B, drain and source held at their bias
set law_run [table::read [file join $folder model_law.dat] {v-sweep iside}]
set pair_law [model::fit_law [dict get $law_run v-sweep] [dict get $law_run iside]]

# Cascode's current against its source voltage about the code's bias, drain and
# gate held, for its cut-off as the pair's drain rises
set cutoff_run [table::read [file join $folder model_cutoff.dat] {v-sweep icascode}]
set cutoff [model::fit_cutoff [lmap v [dict get $cutoff_run v-sweep] {expr {$v - $vd}}] [dict get $cutoff_run icascode]]

# Knee of the stack, pair and cascode of side p with the pair's drain free, its
# current against the cascode's drain voltage from 0 V to the bias. Side n's
# primary is held at its bias.
set body "
Vgate gate 0 dc $vb
Vps sp 0 dc $vs
Vns sn 0 dc $vs
Xcore gate gate dp dn sp sn gate 0 0 0 0 0 0 0 0 0 0 0 core
Vsupply vdd 0 dc {vdd}
Vxp xp 0 dc $vx
Vxn xn 0 dc $vx
Xstack dp dn xp xn 0 0 vdd 0 gain_stage
"
set control "dc vxp 0 [format %.3f $vx] 0.01\nlet istack = -i(vxp)\nset wr_singlescale\nset wr_vecnames\nwrdata model_knee.dat istack\n"
bench::run [own_deck model_stack "inabsorb stack of side p against its drain voltage" "$body.control\n$control.endc"]
set knee_run [table::read [file join $folder model_knee.dat] {v-sweep istack}]
set knee [model::fit_knee [dict get $knee_run v-sweep] [dict get $knee_run istack]]

# Passive blocks: transformer and tuning capacitors of the gain stage, R_zl branch
set gain_text [circuit gain_stage.sp]
set transformer [model::instance $top inabsorb_analog Xtr]
# The gain stage may hold no MIM across the primary, and then Ctune is zero
set tune {}
foreach fields [model::cell_fields $gain_text gain_stage] {
    if {[string tolower [lindex $fields 0]] eq "xctune"} { set tune [model::instance $gain_text gain_stage XCtune] }
}
set tune_lines ""
set tune_vector ""
if {[llength $tune]} {
    set tune_lines "Vtune ct 0 dc 0 ac 1\n[lindex $tune 0] ct 0 [lrange $tune 3 end]"
    set tune_vector " i(vtune)"
}
set secondary [model::instance $gain_text gain_stage XCsec]
set damping [model::instance $gain_text gain_stage XRdamp]
set network [model::subckt_defaults $top inabsorb_analog]

# The input network's shunts at the pins and the mid nodes, each alone at 8 GHz
# with every port held at V_B. The cell of one R_zl branch a side has none.
set network_ports [model::ports [bench::netlist] input_network]
switch -- $network_ports {
    {inp inn mp mn xp xn vb vss} { set ladder 1 }
    {xp xn vb vss} { set ladder 0 }
    default { error "model: input_network has the ports '$network_ports', neither the ladder's nor one R_zl branch a side" }
}
set shunt_lines ""
set shunt_control ""
if {$ladder} {
    set shunt_lines "* input network alone, its ports held at V_B\n"
    foreach port {inp inn mp mn xp xn vb} {
        append shunt_lines "Vshunt_$port shunt_$port 0 dc $vb_cal ac 0\n"
    }
    append shunt_lines "Xshunts shunt_inp shunt_inn shunt_mp shunt_mn shunt_xp shunt_xn shunt_vb 0 input_network\n"
    append shunt_control "alter @isec\[acmag\] = 0\n"
    foreach {port file} {inp model_shunt_pin.dat mp model_shunt_mid.dat} {
        append shunt_control "alter @vshunt_$port\[acmag\] = 1\nac lin 3 1e9 8e9\nwrdata $file i(vshunt_$port)\n"
        append shunt_control "alter @vshunt_$port\[acmag\] = 0\n"
    }
}
set body "
* transformer, one winding driven by 1 A at a time
Xtransformer p1 p2 0 s1 s2 0 [lrange $transformer 7 end]
Ipri p2 p1 dc 0 ac 1
Isec s2 s1 dc 0 ac 0
* tuning capacitors, driven by 1 V
$tune_lines
Vsec cs 0 dc 0 ac 1
[lindex $secondary 0] cs 0 [lrange $secondary 3 end]
* damping resistor, one end and the substrate held
Vdamp cr 0 dc 0 ac 1
[lindex $damping 0] cr 0 0 [lrange $damping 4 end]
* resistive branches of the input network, 1 V across the input, VB held
Vnetwork inp inn dc 1
Vvb vb 0 dc $vb_cal
[top_lines [concat $coil_names $network_name]]$shunt_lines.control
op
let network_i = i(vnetwork)
echo branch 1 \$&network_i
set wr_singlescale
set wr_vecnames
ac lin 3 1e9 8e9
wrdata model_primary.dat v(p1,p2) v(s1,s2)$tune_vector i(vsec) i(vdamp)
alter @ipri\[acmag\] = 0
alter @isec\[acmag\] = 1
ac lin 3 1e9 8e9
wrdata model_secondary.dat v(s1,s2)
$shunt_control.endc"
set log [bench::run [own_deck model_passives "inabsorb transformer, tuning and R_zl branch" $body]]
set branch [dict get [model::rows $log branch 1] 1]
set primary [table::read [file join $folder model_primary.dat] [concat frequency v(p1,p2) v(s1,s2) $tune_vector i(vsec) i(vdamp)]]
set secondary [table::read [file join $folder model_secondary.dat] {frequency v(s1,s2)}]
foreach run [list $primary $secondary] {
    if {round([lindex [dict get $run frequency] end]) != 8000000000} { error "model: the passive runs do not end at 8 GHz" }
}
set winding [model::transformer [lindex [dict get $primary v(p1,p2)] end] [lindex [dict get $primary v(s1,s2)] end] \
    [lindex [dict get $secondary v(s1,s2)] end] $omega]
set ctune 0.0
if {[llength $tune]} { set ctune [expr {-[lindex [dict get $primary i(vtune)] end 1] / $omega}] }
set csec [expr {-[lindex [dict get $primary i(vsec)] end 1] / $omega}]
set gdamp [expr {-[lindex [dict get $primary i(vdamp)] end 0]}]
if {$gdamp <= 0} { error "model: the damping resistor's conductance is not positive" }

# Shunts as the series R-C with the same admittance at 8 GHz, none where the
# cell has none (no capacitance, which the model takes as open)
foreach {name port file} {pin inp model_shunt_pin.dat mid mp model_shunt_mid.dat} {
    if {!$ladder} {
        set shunt($name) {1.0 0.0}
        continue
    }
    set run [table::read [file join $folder $file] [list frequency i(vshunt_$port)]]
    if {round([lindex [dict get $run frequency] end]) != 8000000000} { error "model: $file does not end at 8 GHz" }
    lassign [lindex [dict get $run i(vshunt_$port)] end] re im
    set shunt($name) [model::series_rc [expr {-$re}] [expr {-$im / $omega}] $omega]
}

# The branch current runs through L_1, L_2, L_zl and R_zl of both sides.
set coil_text [circuit coil.sp]
set coils [model::ladder_coils $network]
foreach name {lin1 lin2 lgate} {
    set $name [dict get $coils $name]
}
set rin1 [model::coil_loss $coil_text $lin1]
set rin2 [model::coil_loss $coil_text $lin2]
set rlgate [model::coil_loss $coil_text $lgate]
set lzl [dict get $network lzl]
set rlzl [model::coil_loss $coil_text $lzl]
set rzl [expr {1.0 / (2.0 * abs($branch)) - $rin1 - $rin2 - $rlzl}]
set ls [dict get $network lsdeg]
set rls [model::coil_loss $coil_text $ls]

# Wire loads of the analog top: the macro's routes and the application's pad
# routes on each net, a coupling to another route taken to ground and one to the
# other side's net twice. The couplings across the ladder's coils and from drain
# to source have elements of their own in the model.
set cpad [model::node_load $top inabsorb_analog inp inn mp]
set cwire [model::node_load $top inabsorb_analog gp gn]
set cmid [model::node_load $top inabsorb_analog mp mn {inp xp}]
set cjoin [model::node_load $top inabsorb_analog zp zn]
set cwire_d [model::node_load $top inabsorb_analog dp dn sp]
set cout [model::node_load $top inabsorb_analog outp outn]
set cbridge1 [model::coupling $top inabsorb_analog inp mp]
set cbridge2 [model::coupling $top inabsorb_analog mp xp]
set cds_route [model::coupling $top inabsorb_analog dp sp]
set cwire_s [model::node_load $top inabsorb_analog sp sn dp]

# The cascode's drain reached ground through Ctune and Rdamp while side n was
# held. The model puts Ctune across the primary, and Rdamp across the primary
# loads each side with twice its conductance for the differential signal, so
# both come off the drain's shunt and Rdamp goes back as 2 G_damp. What is left
# is the RF card's substrate network, which the model takes as the series R-C
# that has the same admittance at 8 GHz, at the drain and at the source alike.
set cx [expr {[dict get $cas($code_cal) cx] - $ctune}]
set gx [expr {[dict get $cas($code_cal) gx] - $gdamp}]
if {$cx <= 0 || $gx <= 0} { error "model: the cascode's drain shunt less Ctune and Rdamp is not a loss and a capacitance" }
lassign [model::series_rc $gx $cx $omega] rsub_x csub_x
lassign [model::series_rc [dict get $cas($code_cal) gs] [dict get $cas($code_cal) cs] $omega] rsub_s csub_s

# Model instance at a code
set vx_cal [lindex [dict get $bias $code_cal] 3]
set p $pair($code_cal)
set c $cas($code_cal)
set common [list code_cal=$code_cal base=$base gm_exp=$gm_exp cgs_exp=$cgs_exp \
    gm_cal=[dict get $p gm] gmb=[dict get $p gmb] gds=[dict get $p gds] cds=[expr {[dict get $p cds] + $cds_route}] cs=[expr {[dict get $p cs] + $cwire_s}] tau_gm=[expr {max(0.0, [dict get $p tau])}] \
    cgs_cal=[dict get $p cgs] cgd=[dict get $p cgd] cgx=[dict get $p cgx] rg=[dict get $p rg] \
    cd=[expr {[dict get $p cd] + $cwire_d}] gs_cas=0 rsub_s=$rsub_s csub_s=$csub_s \
    pair_a2=[lindex [dict get $pair_law terms] 0] pair_a3=[lindex [dict get $pair_law terms] 1] \
    pair_a4=[lindex [dict get $pair_law terms] 2] pair_a5=[lindex [dict get $pair_law terms] 3] \
    pair_a6=[lindex [dict get $pair_law terms] 4] pair_a7=[lindex [dict get $pair_law terms] 5] \
    vgs_low=[dict get $pair_law low] vgs_high=[dict get $pair_law high] \
    gcas_cal=[dict get $c g] tau_cas=[dict get $c tau] gqcas_cal=[dict get $c gq] tau_qcas=[dict get $c tauq] \
    rg_cas=[dict get $c rg] cgs_cas=[dict get $c cgs] cgd_cas=[dict get $c cgd] cgx_cas=[dict get $c cgx] \
    gds_cas=[dict get $c gds] cds_cas=[dict get $c cds] cx=0 gx=[expr {2 * $gdamp}] rsub_x=$rsub_x csub_x=$csub_x \
    id0=[lindex [dict get $currents $code_cal] 1] vx0=$vx_cal vfloor=[dict get $knee floor] vwidth=[dict get $knee width] \
    vov_cas=[dict get $cutoff overdrive] vt_cas=[dict get $cutoff thermal] \
    cpad=$cpad rshunt1=[lindex $shunt(pin) 0] cshunt1=[lindex $shunt(pin) 1] lin1=$lin1 rin1=$rin1 \
    rshunt2=[lindex $shunt(mid) 0] cshunt2=[lindex $shunt(mid) 1] cmid=$cmid lin2=$lin2 rin2=$rin2 \
    cjoin=$cjoin cbridge1=$cbridge1 cbridge2=$cbridge2 lgate=$lgate rlgate=$rlgate cwire=$cwire lzl=$lzl rlzl=$rlzl rzl=$rzl ls=$ls rls=$rls \
    lpri=[dict get $winding lpri] rpri=[dict get $winding rpri] lsec=[dict get $winding lsec] \
    rsec=[dict get $winding rsec] kcoup=[dict get $winding kcoup] ctune=$ctune csec=$csec cout=$cout]
set card ".model inabsorb_model inabsorb [join $common]"

# Card and instance line for benches that drive the model from a DC-coupled
# stage, which must see VB at the pins as it does on the transistors
set channel [open [file join $folder model_card.sp] w]
puts $channel "$card\n* Nname inp inn outp outn inabsorb_model code=$code_cal vb=$vb_cal"
close $channel

# The im3 bench sources this file for the card and its bias alone
if {[info exists card_only] && $card_only} { return }

# Floating 100 ohm source and load around one model instance
proc amplifier {name code source} {
    return "V$name ${name}_sp ${name}_sn $source
R${name}_p ${name}_sp ${name}_inp 50
R${name}_n ${name}_sn ${name}_inn 50
N$name ${name}_inp ${name}_inn ${name}_outp ${name}_outn inabsorb_model code=$code vb=$::vb_cal
R${name}_load ${name}_outp ${name}_outn 100
"
}

# Model gain at 8 GHz at every code
set body "$card\n"
foreach code $codes { append body [amplifier code$code $code "dc 0 ac 1"] }
set vectors {}
foreach code $codes { lappend vectors v(code${code}_outp,code${code}_outn) }
set control "ac lin 3 7.9e9 8.1e9\nset wr_singlescale\nset wr_vecnames\nwrdata model_gain.dat $vectors\n"
bench::run [own_deck model_gain "inabsorb model gain at every code" "$body.control\n$control.endc"]
set run [table::read [file join $folder model_gain.dat] [concat frequency $vectors]]
set model_gains [dict create]
set data [open [file join $folder model_gain_code.dat] w]
puts $data "code gain_db"
foreach code $codes vector $vectors {
    set gain [band::at [dict get $run frequency] [lmap v [dict get $run $vector] {expr {20 * log10(2 * hypot([lindex $v 0], [lindex $v 1]))}}] 8e9]
    dict set model_gains $code $gain
    puts $data "$code [format %.4f $gain]"
}
close $data
set gain_model [dict get $model_gains $code_cal]

# Model's S11 on the transistors' grid, at the calibrated code
set body "$card\n[amplifier wide $code_cal "dc 0 ac 1"]"
set control "ac $wide_sweep\nset wr_singlescale\nset wr_vecnames\nwrdata model_s11.dat v(wide_inp,wide_inn) v(wide_outp,wide_outn)\n"
bench::run [own_deck model_s11 "inabsorb model S11 from 0.5 to 50 GHz" "$body.control\n$control.endc"]
set run [table::read [file join $folder model_s11.dat] {frequency v(wide_inp,wide_inn) v(wide_outp,wide_outn)}]
set s11_model {}
foreach v1 [dict get $run v(wide_inp,wide_inn)] v2 [dict get $run v(wide_outp,wide_outn)] {
    lappend s11_model [lindex [model::s_from_port1 $v1 $v2] 0]
}
lassign [model::worst_difference [dict get $run frequency] $s11_model [dict get $s frequency] [dict get $s s11] 0.5e9 50e9] \
    s11_error s11_error_f
lassign [model::worst_db [dict get $s frequency] [dict get $s s11] 0.5e9 40e9] s11_transistors_40 s11_transistors_40_f
lassign [model::worst_db [dict get $s frequency] [dict get $s s11] 0.5e9 50e9] s11_transistors_50 s11_transistors_50_f
lassign [model::worst_db [dict get $run frequency] $s11_model 0.5e9 50e9] s11_model_50 s11_model_50_f
set data [open [file join $folder model_s11_compare.dat] w]
puts $data "frequency s11_model_db s11_transistors_db difference"
foreach f [dict get $s frequency] model $s11_model transistors [dict get $s s11] {
    lassign [model::worst_difference [list $f] [list $model] [list $f] [list $transistors] $f $f] difference
    puts $data [format "%.6g %.3f %.3f %.4f" $f [complex::db20 $model] [complex::db20 $transistors] $difference]
}
close $data

# Compression: an 8 GHz tone at rising power, 16 periods after 4 ns of settling
set powers {}
for {set level -40} {$level <= 10} {incr level 2} { lappend powers $level }
set body "$card\n"
set index 0
foreach power $powers {
    set amplitude [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $power / 10.0))}]
    append body [amplifier tone$index $code_cal "dc 0 sin(0 $amplitude 8e9)"]
    incr index
}
set control "tran 1p 6n 4n 2p\nlinearize\n"
set names {}
for {set index 0} {$index < [llength $powers]} {incr index} {
    append control [tone::projection_lines tone${index}_out v(tone${index}_outp,tone${index}_outn) 8e9 4e-9 6e-9] \n
    lappend names tone${index}_out
}
set log [bench::run [own_deck model_tone "inabsorb model compression at 8 GHz" "$body.control\n$control.endc"]]
set gains {}
foreach power $powers name $names {
    set amplitude [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $power / 10.0))}]
    set output [dict get [meas::read $log [tone::projection_names $name]] $name]
    lappend gains [expr {20 * log10(2 * $output / $amplitude)}]
}
set p1db [model::p1db $powers $gains]

# Figures
show gain_transistors_db $gain_transistors %.3f
show gain_model_db $gain_model %.3f
show gain_error_signed_db [expr {$gain_model - $gain_transistors}] %.3f
show gain_error_db [expr {abs($gain_model - $gain_transistors)}] %.3f
show p1db_dbm $p1db %.2f
show tone_gain_small_db [lindex $gains 0] %.3f
show s11_error $s11_error %.4f
show s11_error_ghz [expr {$s11_error_f * 1e-9}] %.2f
show s11_transistors_40_db $s11_transistors_40 %.2f
show s11_transistors_40_ghz [expr {$s11_transistors_40_f * 1e-9}] %.2f
show s11_transistors_50_db $s11_transistors_50 %.2f
show s11_transistors_50_ghz [expr {$s11_transistors_50_f * 1e-9}] %.2f
show s11_model_50_db $s11_model_50 %.2f
show s11_model_50_ghz [expr {$s11_model_50_f * 1e-9}] %.2f
show pair_gm_ms [expr {[dict get $p gm] * 1e3}]
show pair_cgs_ff [expr {[dict get $p cgs] * 1e15}]
show pair_cgd_ff [expr {[dict get $p cgd] * 1e15}]
show pair_cgx_ff [expr {[dict get $p cgx] * 1e15}]
show pair_ft_ghz [expr {[dict get $p ft] * 1e-9}]
show pair_rg_ohm [dict get $p rg]
show wt_ls_ohm [expr {2 * $model::pi * [dict get $p ft] * $ls}]
show pair_id_ma [expr {[lindex [dict get $currents $code_cal] 0] * 1e3}]
show dac_base_codes $base
show gm_exponent $gm_exp
show gm_law_error_pct $law_error
show cgs_exponent $cgs_exp
show cascode_g_ms [expr {[dict get $c g] * 1e3}]
show cascode_tau_ps [expr {[dict get $c tau] * 1e12}]
show cascode_gate_g_ms [expr {[dict get $c gq] * 1e3}]
show cascode_gate_tau_ps [expr {[dict get $c tauq] * 1e12}]
show cascode_rg_ohm [dict get $c rg]
show cascode_cgs_ff [expr {[dict get $c cgs] * 1e15}]
show cascode_cgd_ff [expr {[dict get $c cgd] * 1e15}]
show pair_tau_ps [expr {[dict get $p tau] * 1e12}]
show pair_gmb_ms [expr {[dict get $p gmb] * 1e3}]
show pair_gds_ms [expr {[dict get $p gds] * 1e3}]
show drain_node_ff [expr {([dict get $p cd] + $cwire_d) * 1e15}]
show cascode_drain_ff [expr {$cx * 1e15}]
show cascode_cds_ff [expr {[dict get $c cds] * 1e15}]
show cascode_drain_loss_ms [expr {$gx * 1e3}]
show cascode_source_ff [expr {[dict get $c cs] * 1e15}]
show cascode_source_loss_ms [expr {[dict get $c gs] * 1e3}]
show substrate_drain_ohm $rsub_x
show substrate_drain_ff [expr {$csub_x * 1e15}]
show substrate_source_ohm $rsub_s
show substrate_source_ff [expr {$csub_s * 1e15}]
show transformer_k [dict get $winding kcoup]
show transformer_lpri_nh [expr {[dict get $winding lpri] * 1e9}]
show transformer_lsec_nh [expr {[dict get $winding lsec] * 1e9}]
show ctune_ff [expr {$ctune * 1e15}]
show rdamp_ohm [expr {1.0 / $gdamp}]
show csec_ff [expr {$csec * 1e15}]
show rzl_ohm $rzl
show ladder_lin1_ph [expr {$lin1 * 1e12}]
show ladder_lin2_ph [expr {$lin2 * 1e12}]
show ladder_lgate_ph [expr {$lgate * 1e12}]
show ladder_shunt_pin_ohm [lindex $shunt(pin) 0]
show ladder_shunt_pin_ff [expr {[lindex $shunt(pin) 1] * 1e15}]
show ladder_shunt_mid_ohm [lindex $shunt(mid) 0]
show ladder_shunt_mid_ff [expr {[lindex $shunt(mid) 1] * 1e15}]
show pair_law_order [dict get $pair_law order] %d
foreach term [dict get $pair_law terms] order {2 3 4 5 6 7} {
    show pair_law_a$order $term
}
show pair_law_low_v [dict get $pair_law low] %.3f
show pair_law_high_v [dict get $pair_law high] %.3f
show pair_law_fit_error [dict get $pair_law rms]
show pair_law_gm_ms [expr {[dict get $pair_law slope] * 1e3}]
show knee_floor_v [dict get $knee floor]
show knee_width_v [dict get $knee width]
show knee_fit_error [dict get $knee rms]
show cutoff_overdrive_v [dict get $cutoff overdrive]
show cutoff_thermal_v [dict get $cutoff thermal]
show cutoff_fit_error [dict get $cutoff rms]
show cascode_drain_v $vx_cal
show vb_v $vb_cal

# Transistors' compression, a record with p1db_record=1: the held circuit at the
# calibrated code on the configuration's netlist, an 8 GHz tone from a floating
# 100 ohm source into 100 ohm, one transient a power from -40 dBm and then from
# -20 dBm up in 2 dB steps until the gain has fallen 1 dB, read over 24 periods
# after 3 ns as the model's sweep is
if {[info exists env(SIGNOFF_P1DB_RECORD)] && $env(SIGNOFF_P1DB_RECORD) != 0} {
    set circuit [bench::held_circuit $code_cal 1]
    set nodes {v(outp) v(outn) v(xdut.xdp) v(xdut.dp) v(xdut.vb)}
    set swept {}
    set outputs {}
    set level -40
    while 1 {
        set amplitude [model::source_amplitude $level 100]
        set name tone_[expr {$level < 0 ? "m[expr {-$level}]" : "p$level"}]
        set body "$circuit
Vtone tone_p tone_n dc 0 sin(0 $amplitude 8e9)
Rtone_p tone_p inp 50
Rtone_n tone_n inn 50
Rload outp outn 100
.control
option noopiter
save $nodes
tran 1p 6n 0 2p
[tone::projection_lines out v(outp,outn) 8e9 3e-9 6e-9]
meas tran drain_min min v(xdut.xdp) from=3n to=6n
meas tran source_min min v(xdut.dp) from=3n to=6n
meas tran source_max max v(xdut.dp) from=3n to=6n
meas tran vb_mean avg v(xdut.vb) from=3n to=6n
.endc"
        set log [bench::run [bench::write_deck model_$name "inabsorb tone of $level dBm at code $code_cal" $body]]
        set output [dict get [meas::read $log [tone::projection_names out]] out]
        set swing [meas::read $log {drain_min source_min source_max vb_mean}]
        lappend swept $level
        lappend outputs $output
        set gains [model::sweep_gains $swept $outputs 100]
        puts [format "record_tone_transistors pin_dbm %.1f gain_db %.3f drain_min_v %.3f source_min_v %.3f source_max_v %.3f vb_mean_v %.4f" \
            $level [lindex $gains end] [dict get $swing drain_min] [dict get $swing source_min] [dict get $swing source_max] [dict get $swing vb_mean]]
        if {[llength $gains] > 1 && [lindex $gains end] <= [lindex $gains 0] - 1.0} { break }
        if {$level >= 10} { error "model: the transistors' gain never fell 1 dB up to $level dBm" }
        set level [expr {$level == -40 ? -20 : $level + 2}]
    }
    show p1db_transistors_dbm [model::p1db $swept $gains] %.2f
    show tone_gain_small_transistors_db [lindex $gains 0] %.3f
    show p1db_error_db [expr {$p1db - [model::p1db $swept $gains]}] %.2f
}

# Records too long for CI, with model_record=1
if {!$record} { exit 0 }

# Gain and S11 from 0.1 to 30 GHz at every code
set body "$card\n"
foreach code $codes { append body [amplifier code$code $code "dc 0 ac 1"] }
set vectors {}
foreach code $codes { lappend vectors v(code${code}_inp,code${code}_inn) v(code${code}_outp,code${code}_outn) }
set control "ac dec 100 0.1e9 30e9\nset wr_singlescale\nset wr_vecnames\nwrdata model_wide.dat $vectors\n"
bench::run [own_deck model_wide "inabsorb model from 0.1 to 30 GHz at every code" "$body.control\n$control.endc"]
set wide [table::read [file join $folder model_wide.dat] [concat frequency $vectors]]
set frequencies [dict get $wide frequency]
set data [open [file join $folder model_wide_code.dat] w]
puts $data "frequency code gain_db s11_db"
foreach code $codes {
    set gain_list {}
    set s11_list {}
    foreach v1 [dict get $wide v(code${code}_inp,code${code}_inn)] v2 [dict get $wide v(code${code}_outp,code${code}_outn)] f $frequencies {
        lassign [model::s_from_port1 $v1 $v2] s11 s21
        lappend gain_list [complex::db20 $s21]
        lappend s11_list [complex::db20 $s11]
        puts $data [format "%.6g %d %.4f %.4f" $f $code [lindex $gain_list end] [lindex $s11_list end]]
    }
    set worst_band -1e9
    set worst_wide -1e9
    set worst_all -1e9
    set peak -1e9
    foreach f $frequencies gain $gain_list s11 $s11_list {
        if {$f >= 7e9 && $f <= 9e9} { set worst_band [expr {max($worst_band, $s11)}] }
        if {$f >= 0.5e9 && $f <= 16e9} { set worst_wide [expr {max($worst_wide, $s11)}] }
        set worst_all [expr {max($worst_all, $s11)}]
        if {$gain > $peak} { set peak $gain; set peak_f $f }
    }
    puts [format "record_code %d gain_8g_db %.3f peak_db %.3f peak_ghz %.2f gain_0p1_db %.2f gain_30_db %.2f s11_7_9_db %.2f s11_0p5_16_db %.2f s11_0p1_30_db %.2f" \
        $code [dict get $model_gains $code] $peak [expr {$peak_f * 1e-9}] [lindex $gain_list 0] [lindex $gain_list end] \
        $worst_band $worst_wide $worst_all]
}
close $data

# Two tones at 7.95 and 8.05 GHz, 20 ns after 4 ns of settling, whole periods of
# both tones and of the products at 7.85 and 8.15 GHz
set tone_powers {-40 -35 -30}
set body "$card\n"
# The record is put on a uniform grid before the projections, because on the
# solver's own uneven steps the 8.05 GHz tone leaked into the product's projection
# at about -75 dBc (IIP3 -2.44 dBm at -40 dBm a tone, against -0.26 dBm).
set control "tran 1p 24n 4n 2p\nlinearize\n"
foreach power $tone_powers index {0 1 2} {
    set amplitude [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $power / 10.0))}]
    append body [amplifier two$index $code_cal "dc 0 sin(0 $amplitude 7.95e9)"]
    append body "Vtwo${index}_second two${index}_sn two${index}_sm dc 0 sin(0 $amplitude 8.05e9)\n"
    set vector v(two${index}_outp,two${index}_outn)
    append control [tone::projection_lines two${index}_fundamental $vector 8.05e9 4e-9 24e-9] \n
    append control [tone::projection_lines two${index}_product $vector 8.15e9 4e-9 24e-9] \n
}
regsub -all {Rtwo([0-9])_n two([0-9])_sn} $body {Rtwo\1_n two\2_sm} body
set log [bench::run [own_deck model_two_tone "inabsorb model two-tone at 8 GHz" "$body.control\n$control.endc"]]
foreach power $tone_powers index {0 1 2} {
    set fundamental [dict get [meas::read $log [tone::projection_names two${index}_fundamental]] two${index}_fundamental]
    set product [dict get [meas::read $log [tone::projection_names two${index}_product]] two${index}_product]
    set to_dbm [list apply {{a} { expr {10 * log10($a * $a / 200.0 / 1e-3)} }}]
    set intercept [model::iip3 $power [{*}$to_dbm $fundamental] [{*}$to_dbm $product]]
    puts [format "record_two_tone pin_dbm %.1f fundamental_dbm %.2f product_dbm %.2f iip3_dbm %.2f" \
        $power [{*}$to_dbm $fundamental] [{*}$to_dbm $product] $intercept]
}
foreach power $powers gain $gains {
    puts [format "record_tone pin_dbm %.1f gain_db %.3f" $power $gain]
}
