# Passive mixer ahead of the calibrated amplifier: conversion gain, LO leakage, IF-port reflection, bias check
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] mixer_drive.tcl]

set folder [bench::env SIGNOFF_DIR]
set lo_hz 20e9
set rf_hz 28e9
set if_hz 8e9
set rf_dbm -40

# Every tone is a multiple of 4 GHz, so a window of whole 250 ps periods after
# the start-up separates them exactly. The step limit gives 28 GHz 24 points a
# period. A record moves the window later with --at mixer_settle=3n, to show
# that the figures have settled (design note "Passive mixer").
set settle 2e-9
if {[info exists env(SIGNOFF_MIXER_SETTLE)]} { set settle [format %.6g [bench::number $env(SIGNOFF_MIXER_SETTLE)]] }
set window 0.5e-9
set step_limit 1.5p

# lv MOS rating, SG13G2 process specification, sections 2.1 and 2.2 (VGS at most
# 1.65 V at 125 C), held for every terminal pair
set rating_v 1.65

# The stress check names the devices as the schematic does, so the mixer comes
# from its schematic and never from a configuration's netlist of the drawn cell
set mixer_files {circuits/mixer.sp circuits/mixer_top.sp}
if {[mixer::files [bench::netlist]] ne $mixer_files} {
    error "mixer: the configuration's netlist holds the drawn mixer, whose devices the stress check cannot name"
}
set mixer_text [join [lmap file $mixer_files {bench::circuit_text $file}] \n]
set devices [mixer::devices $mixer_text inp inn]
set nodes {}
dict for {device terminals} $devices {
    foreach node $terminals {
        if {$node ne "0" && $node ni $nodes} { lappend nodes $node }
    }
}
set node_vectors [lmap node $nodes { string cat v( $node ) }]

proc show {name value {format %.3f}} {
    puts "$name = [format $format $value]"
}

# Largest terminal-pair voltage over a window of a record, of every device of the
# mixer or of the switches alone
proc stress_over {path t_start t_stop {pattern *}} {
    set record [table::read $path [concat time $::node_vectors]]
    set inside {}
    set index 0
    foreach time [dict get $record time] {
        if {$time >= $t_start && $time <= $t_stop} { lappend inside $index }
        incr index
    }
    if {[llength $inside] < 20} { error "mixer: [llength $inside] points of $path lie in the window" }
    set window [dict create]
    foreach node $::nodes vector $::node_vectors {
        set values [dict get $record $vector]
        dict set window $node [lmap index $inside { lindex $values $index }]
    }
    return [stress::worst $window [dict filter $::devices key $pattern]]
}

# Calibration, then the code held with DONE high
set state [bench::calibrate]
bench::require_calibration $state mixer
set code [dict get $state code]
set t_stop [format %.6g [expr {$settle + $window}]]

# Conversion: RF at 28 GHz and LO at 20 GHz into the amplifier, 100 ohm load
set body [bench::held_circuit $code 1]
append body "Rload outp outn 100\n"
append body [mixer::drive_lines $lo_hz [list [list $rf_hz $rf_dbm]]]
append body [mixer::instance_line inp inn] \n
append body "
.control
* The trapezoidal rule at reltol 3e-3 gave the IF within 0.012 dB of gear at the
* configuration's 1e-4, in under half the time.
option noopiter reltol=3e-3 method=trap
save v(outp) v(outn) v(xdut.vb) $node_vectors
tran 1p $t_stop 0 $step_limit
[bench::table_lines mixer_nodes.dat $node_vectors]
[tone::projection_lines if_out {v(outp) - v(outn)} $if_hz $settle $t_stop]
[tone::projection_lines lo_out {v(outp) - v(outn)} $lo_hz $settle $t_stop]
meas tran vb_avg avg v(xdut.vb) from=$settle to=$t_stop
.endc"
set log [bench::run [bench::write_deck mixer_conversion "inabsorb mixer and amplifier, RF 28 GHz, LO 20 GHz" \
    $body [concat circuits/inabsorb_analog.sp $mixer_files]]]
set record [table::read [file join $folder mixer_nodes.dat] [concat time $node_vectors]]
tone::check_sampling [dict get $record time] $lo_hz $settle $t_stop
set if_amplitude [dict get [meas::read $log [tone::projection_names if_out]] if_out]
set lo_amplitude [dict get [meas::read $log [tone::projection_names lo_out]] lo_out]
set vb [dict get [meas::read $log vb_avg] vb_avg]
set if_dbm [mixer::dbm $if_amplitude 100.0]
set lo_dbm [mixer::dbm $lo_amplitude 100.0]
lassign [stress_over [file join $folder mixer_nodes.dat] $settle $t_stop] stress_high device_high a_high b_high
set switch_high [lindex [stress_over [file join $folder mixer_nodes.dat] $settle $t_stop xmixer.xcell.xsw*] 0]

# IF-port reflection on the mixer alone, with the LO running and the port at VB
# Small tones on a 250 MHz grid, each at a distance of its own from the nearest
# multiple of 10 GHz, so that no tone lands on another's LO-translated image; the
# window is 4 ns, one period of the grid.
set asked {0.5e9 1e9 1.5e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9 10e9 11e9 12e9 13e9 14e9 15e9 16e9
    20e9 24e9 28e9 32e9 36e9 40e9 44e9 50e9}
set tones [port::tone_grid $asked $lo_hz 0.25e9]
set tone_emf [mixer::emf -30]
set s22_settle 1e-9
set s22_stop [format %.6g [expr {$s22_settle + 4e-9}]]
set body "Vsupply vdd 0 {vdd}\nVcommon port_cm 0 dc [format %.4f $vb]\n"
set node port_cm
set index 0
foreach tone $tones {
    incr index
    append body "Vtone$index port_$index $node dc 0 sin(0 [format %.6g [expr {$tone_emf / 2}]] [format %.10g $tone])\n"
    set node port_$index
}
append body "Eport_n port_n port_cm $node port_cm -1\n"
append body "Rport_p $node inp 50\nRport_n port_n inn 50\n"
append body [mixer::drive_lines $lo_hz {}]
append body [mixer::instance_line inp inn] \n
# The trapezoidal rule at reltol 1e-3 gave every tone within 0.1 dB of gear at
# 1e-4, in a quarter of the time.
set control "option noopiter reltol=1e-3 method=trap\nsave v(inp) v(inn) v($node) v(port_n)\ntran 1p $s22_stop 0 1p\n"
append control "let port_v = v(inp) - v(inn)\nlet port_i = (v($node) - v(inp)) / 50\n"
set index 0
foreach tone $tones {
    incr index
    append control [tone::projection_lines v$index port_v $tone $s22_settle $s22_stop] \n
    append control [tone::projection_lines i$index port_i $tone $s22_settle $s22_stop] \n
}
set log [bench::run [bench::write_deck mixer_port "inabsorb mixer IF port with the LO running" \
    "$body.control\n$control.endc" $mixer_files]]
set reflections {}
set index 0
puts "IF-port reflection, 100 ohm differential, LO 20 GHz at [format %g $mixer::lo_dbm] dBm"
puts [format "%10s %10s %10s %10s" f_ghz s22_db re im]
foreach tone $tones {
    incr index
    set gamma [port::reflection [tone::phasor $log v$index] [tone::phasor $log i$index] 100.0]
    lappend reflections $gamma
    puts [format "%10.3f %10.2f %10.4f %10.4f" [expr {$tone * 1e-9}] [complex::db20 $gamma] {*}$gamma]
}
lassign [port::worst_db $tones $reflections 0.5e9 16e9] s22_band s22_band_at
lassign [port::worst_db $tones $reflections 0.5e9 50e9] s22_wide s22_wide_at

# Bias check with EN low: the amplifier powered down, VB at VSS, the LO running
# Only the amplifier's DC matters here, so it runs on the plain card.
set body [bench::held_circuit 16 0]
if {[regsub {(?n)^Venable en 0 \{vdd\}$} $body {Venable en 0 0} body] != 1} {
    error "mixer: the held circuit has no EN source to pull low"
}
append body "Rload outp outn 100\n"
append body [mixer::drive_lines $lo_hz [list [list $rf_hz $rf_dbm]]]
append body [mixer::instance_line inp inn] \n
# The switches' largest terminal-pair voltage was within 3 mV from 0.2 ns on.
set low_settle 0.5e-9
set low_stop [format %.6g [expr {$low_settle + 0.5e-9}]]
append body "
.control
option noopiter reltol=3e-3 method=trap
save v(xdut.vb) $node_vectors
tran 1p $low_stop 0 $step_limit
[bench::table_lines mixer_nodes_low.dat $node_vectors]
meas tran vb_low avg v(xdut.vb) from=$low_settle to=$low_stop
.endc"
set log [bench::run [bench::write_deck mixer_en_low "inabsorb mixer with EN low and the LO running" \
    $body [concat circuits/inabsorb_analog.sp $mixer_files] [bench::plain_card_netlist]]]
set vb_low [dict get [meas::read $log vb_low] vb_low]
lassign [stress_over [file join $folder mixer_nodes_low.dat] $low_settle $low_stop] stress_low device_low a_low b_low
set switch_low [lindex [stress_over [file join $folder mixer_nodes_low.dat] $low_settle $low_stop xmixer.xcell.xsw*] 0]

# Figures
show conv_gain_db [expr {$if_dbm - $rf_dbm}]
show if_out_dbm $if_dbm
show lo_leak_dbm $lo_dbm %.1f
show lo_leak_dbc [expr {$lo_dbm - $if_dbm}] %.1f
show s22_band_db $s22_band %.2f
show s22_wide_db $s22_wide %.2f
puts "worst IF-port reflection at [format %.3f [expr {$s22_band_at * 1e-9}]] GHz in 0.5 to 16 GHz, at [format %.3f [expr {$s22_wide_at * 1e-9}]] GHz in 0.5 to 50 GHz"
show vb_v $vb %.4f
show vb_en_low_v $vb_low %.4f
show stress_en_high_v $stress_high %.4f
puts "EN high: largest across $device_high, $a_high to $b_high"
show stress_en_low_v $stress_low %.4f
puts "EN low: largest across $device_low, $a_low to $b_low"
show switch_stress_en_high_v $switch_high %.4f
show switch_stress_en_low_v $switch_low %.4f
show stress_margin_mv [expr {($rating_v - max($stress_high, $stress_low)) * 1e3}] %.1f
