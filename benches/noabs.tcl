# Input reflection of the calibrated amplifier with the resistive branch removed
# The code is found on the product's input network, then held with the bench's
# own network in its place.
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state noabs

bench::swap_cell input_network input_network_noabs benches/input_network_noabs.sp
set control "let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
meas sp gain_db find s21_db at=8e9
meas sp s11_band_db max s11_db from=7e9 to=9e9
meas sp s11_wide_db max s11_db from=0.5e9 to=16e9
[bench::table_lines noabs_db.dat {s11_db s21_db}]"
set log [bench::sp_run noabs [dict get $state code] 1 "lin 79 0.5e9 20e9" {} $control]
puts "gain_db = [format %.3f [dict get [meas::read $log gain_db] gain_db]]"
puts "s11_band_db = [format %.3f [meas::worst $log s11_band_db 7e9 9e9]]"
puts "s11_wide_db = [format %.3f [meas::worst $log s11_wide_db 0.5e9 16e9]]"
