# Noise figure at 8 GHz from .noise, an estimate at the held operating point
# The source resistors are held at 290 K and the load is noiseless, so the figure
# is the standard noise figure at every corner temperature.  ngspice has no
# periodic noise analysis, so the clocked parts count only as they sit after DONE.
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state noise

# ngspice 45 takes a resistor's temp= as an offset from 300.15 K in its noise, so the
# source is put at 290 K with dtemp against the corner temperature instead
set dtemp [expr {16.85 - [bench::env SIGNOFF_TEMP]}]

# 0.5 to 16 GHz in 0.25 GHz steps, with 8 GHz on the grid
set sweep "lin 63 0.5e9 16e9"

# The calibrated run also sweeps the gates' voltage against the source's EMF
# from 24 to 54 GHz, where the mixer's products lie that the input ladder must
# keep off the pair
set gates_sweep "lin 31 24e9 54e9"

foreach {suffix held done} [list "" [dict get $state code] 1 "_uncal" 16 0] {
    set names [list nf${suffix}_db source_share${suffix}_pct]
    set gates_lines ""
    if {$suffix eq ""} {
        set gates_lines "ac $gates_sweep
let gates_db = db(v(xdut.gp) - v(xdut.gn))
[bench::table_lines noise_gates.dat gates_db]"
    }
    set body [bench::held_circuit $held $done]
    append body "
* floating 100 ohm source at 290 K, noiseless 100 ohm load
Vport1 port1p port1n dc 0 ac 1
Rport1p port1p inp 50 dtemp=$dtemp
Rport1n port1n inn 50 dtemp=$dtemp
Rload outp outn 100 noisy=0
.control
option noopiter
op
noise v(outp,outn) Vport1 $sweep
setplot noise1
[noise::nf_lines 100.0]
[bench::table_lines noise${suffix}_nf.dat {nf_db source_share_pct}]
[noise::at_lines noise1 $sweep [list [list [lindex $names 0] nf_db] [list [lindex $names 1] source_share_pct]] 8e9]
$gates_lines
.endc"
    set log [bench::run [bench::write_deck noise$suffix "inabsorb noise at code $held" $body]]
    set figures [meas::read $log $names]
    puts "[lindex $names 0] = [format %.3f [dict get $figures [lindex $names 0]]]"
    puts "[lindex $names 1] = [format %.1f [dict get $figures [lindex $names 1]]]"
}

# the 1 V of EMF puts each figure in dB against the source
set gates [table::read [file join [bench::env SIGNOFF_DIR] noise_gates.dat] {frequency gates_db}]
lassign [band::peak [dict get $gates frequency] [dict get $gates gates_db] 24e9 54e9] peak at
puts "gates_24_54_db = [format %.2f $peak]"
puts "gates_24_54_ghz = [format %.1f [expr {$at / 1e9}]]"
foreach ghz {24 32 40 48} {
    puts "gates_${ghz}_db = [format %.2f [band::at [dict get $gates frequency] [dict get $gates gates_db] ${ghz}e9]]"
}
