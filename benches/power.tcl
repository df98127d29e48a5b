# Supply power after calibration, from the mean supply current of a transient after DONE
source [file join [file dirname [info script]] common.tcl]

set vdd [bench::env SIGNOFF_VDD]
set stop 850e-9
set state [bench::calibrate 850n i(vsupply)]
bench::require_calibration $state power
set record [dict get $state record]
set start [expr {[dict get $state done_ns] * 1e-9 + 50e-9}]
set current [band::mean [dict get $record time] [dict get $record i(vsupply)] $start $stop]
puts "p_mw = [format %.3f [expr {-$vdd * $current * 1e3}]]"

# reset code 10000 held, as with no CLK
set body [bench::held_circuit 16 0]
append body "
.control
save i(vsupply)
tran 0.5n 200n
set wr_singlescale
set wr_vecnames
wrdata power_uncal.dat i(vsupply)
.endc"
bench::run [bench::write_deck power_uncal "inabsorb power at the reset code" $body]
set record [table::read [file join [bench::env SIGNOFF_DIR] power_uncal.dat] {time i(vsupply)}]
set current [band::mean [dict get $record time] [dict get $record i(vsupply)] 100e-9 200e-9]
puts "p_uncal_mw = [format %.3f [expr {-$vdd * $current * 1e3}]]"
