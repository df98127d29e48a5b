# Input reflection of the calibrated amplifier with the resistive branch removed,
# and of the conventional input matched at 8 GHz alone
# The code is found on the product's input network, then held with the bench's
# own network in its place.
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state noabs
set code [dict get $state code]

bench::swap_cell input_network input_network_noabs benches/input_network_noabs.sp
set control "let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
meas sp gain_db find s21_db at=8e9
meas sp s11_band_db max s11_db from=7e9 to=9e9
meas sp s11_wide_db max s11_db from=0.5e9 to=16e9
[bench::table_lines noabs_db.dat {s11_db s21_db}]"
set log [bench::sp_run noabs $code 1 "lin 79 0.5e9 20e9" {} $control]
puts "gain_db = [format %.3f [dict get [meas::read $log gain_db] gain_db]]"
puts "s11_band_db = [format %.3f [meas::worst $log s11_band_db 7e9 9e9]]"
puts "s11_wide_db = [format %.3f [meas::worst $log s11_wide_db 0.5e9 16e9]]"

# Conventional twin, and the product's own input over the same sweep beside it
# The sweep's 0.5 GHz steps put a point on 8 GHz exactly.
set sweep "lin 100 0.5e9 50e9"
set table_lines "let s11_db = db(s_1_1)\nlet s21_db = db(s_2_1)\n"
set bench::swaps {}
bench::sp_run absorptive_wide $code 1 $sweep {} "$table_lines[bench::table_lines absorptive_wide.dat {s11_db s21_db}]"
bench::swap_cell input_network input_network_conventional benches/input_network_conventional.sp
bench::sp_run conventional $code 1 $sweep {} "$table_lines[bench::table_lines conventional.dat {s11_db s21_db}]" \
    [bench::conventional_circuit $code]

set folder [bench::env SIGNOFF_DIR]
set absorptive [table::read [file join $folder absorptive_wide.dat] {frequency s11_db s21_db}]
set conventional [table::read [file join $folder conventional.dat] {frequency s11_db s21_db}]
if {[dict get $absorptive frequency] ne [dict get $conventional frequency]} {
    error "noabs: the two sweeps do not share their frequencies"
}
puts "s11 table: frequency_ghz absorptive_s11_db conventional_s11_db absorptive_s21_db conventional_s21_db"
foreach f [dict get $absorptive frequency] s11_a [dict get $absorptive s11_db] s11_c [dict get $conventional s11_db] \
        s21_a [dict get $absorptive s21_db] s21_c [dict get $conventional s21_db] {
    puts [format "s11 table: %6.2f %8.2f %8.2f %8.2f %8.2f" [expr {$f * 1e-9}] $s11_a $s11_c $s21_a $s21_c]
}
set frequencies [dict get $conventional frequency]
puts "conventional_s11_8g_db = [format %.3f [band::at $frequencies [dict get $conventional s11_db] 8e9]]"
puts "conventional_gain_db = [format %.3f [band::at $frequencies [dict get $conventional s21_db] 8e9]]"
