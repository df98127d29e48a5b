# Passive mixer alone into 100 ohm at both ends of VB's range: its own conversion gain
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] mixer_drive.tcl]

set lo_hz 20e9
set rf_hz 28e9
set if_hz 8e9
set rf_dbm -40

# VB's range over the corners, from the architecture's input network
set vb_range {0.65 0.85}

# The same start-up, window and step limit as the mixer bench's conversion run.
# The drawn cell's configuration asks for 1 ps (mixer_step=1p): on its post-layout
# netlist the trapezoidal rule stopped with 'Timestep too small' at 1.5 ps at tt,
# ss_cold_hv and ff_cold_wcs, and at 1.25 ps at ss_cold_hv (design note "Mixer layout").
set settle 2e-9
set window 0.5e-9
set t_stop [format %.6g [expr {$settle + $window}]]
set step_limit 1.5p
if {[info exists env(SIGNOFF_MIXER_STEP)]} {
    set step [bench::number $env(SIGNOFF_MIXER_STEP)]
    if {!($step >= 0.1e-12 && $step <= 1.5e-12)} {
        error "mixer_alone: a step limit of '$env(SIGNOFF_MIXER_STEP)' lies outside 0.1 to 1.5 ps"
    }
    set step_limit [format %gp [expr {$step * 1e12}]]
}

# The drawn cell from the configuration's netlist where it holds one
set mixer_files [mixer::files [bench::netlist]]

# IF side on 50 ohm a side returned to a source at vb
proc conversion {name vb} {
    set body "Vsupply vdd 0 {vdd}\nVcommon port_cm 0 dc $vb\n"
    append body "Rport_p inp port_cm 50\nRport_n inn port_cm 50\n"
    append body [mixer::drive_lines $::lo_hz [list [list $::rf_hz $::rf_dbm]]]
    append body [mixer::instance_line inp inn] \n
    append body "
.control
option noopiter reltol=3e-3 method=trap
save v(inp) v(inn)
tran 1p $::t_stop 0 $::step_limit
[tone::projection_lines if_port {v(inp) - v(inn)} $::if_hz $::settle $::t_stop]
.endc"
    set log [bench::run [bench::write_deck $name "inabsorb mixer alone, VB at $vb V" $body $::mixer_files]]
    set amplitude [dict get [meas::read $log [tone::projection_names if_port]] if_port]
    return [expr {[mixer::dbm $amplitude 100.0] - $::rf_dbm}]
}

set gains {}
foreach vb $vb_range {
    set gain [conversion mixer_alone_[string map {. _} $vb] $vb]
    puts [format "conversion gain with VB at %.2f V: %.3f dB" $vb $gain]
    lappend gains $gain
}
puts "gain_db = [format %.3f [tcl::mathfunc::min {*}$gains]]"
