# Input reflection of the calibrated amplifier with the resistive branch removed
# The code is found on the product's input network, then held with the bench's
# own network in its place.
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state noabs

bench::swap_cell input_network input_network_noabs benches/input_network_noabs.sp
set s [bench::two_port noabs [dict get $state code] 1 "lin 79 0.5e9 20e9"]
set f [dict get $s frequency]
set s11 [bench::db_list [dict get $s s11]]
puts "gain_db = [format %.3f [band::at $f [bench::db_list [dict get $s s21]] 8e9]]"
puts "s11_band_db = [format %.3f [band::worst $f $s11 7e9 9e9 max]]"
puts "s11_wide_db = [format %.3f [band::worst $f $s11 0.5e9 16e9 max]]"
