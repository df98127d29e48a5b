# Supply power after calibration, from the mean supply current of a transient after DONE
source [file join [file dirname [info script]] common.tcl]

set vdd [bench::env SIGNOFF_VDD]

# from 50 ns after DONE rises to the end of the calibration transient
set control "meas tran done_at when v(done)=[expr {$vdd / 2.0}] rise=1
let window_start = done_at + 50n
meas tran supply_current avg i(vsupply) from=\$&window_start to=850n
let p_mw = -$vdd * supply_current * 1e3
print p_mw"
set state [bench::calibrate 850n i(vsupply) calibration $control]
bench::require_calibration $state power
set figures [meas::read [dict get $state log] {done_at supply_current p_mw}]
puts "p_mw = [format %.3f [dict get $figures p_mw]]"

# reset code 10000 held, as with no CLK
set body [bench::held_circuit 16 0]
append body "
.control
option noopiter
save i(vsupply)
tran 0.5n 200n
meas tran supply_current avg i(vsupply) from=100n to=200n
let p_uncal_mw = -$vdd * supply_current * 1e3
print p_uncal_mw
.endc"
set log [bench::run [bench::write_deck power_uncal "inabsorb power at the reset code" $body]]
set figures [meas::read $log {supply_current p_uncal_mw}]
puts "p_uncal_mw = [format %.3f [dict get $figures p_uncal_mw]]"
