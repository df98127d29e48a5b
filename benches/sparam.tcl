# S-parameters of the calibrated amplifier and of its reset-code twin
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state sparam
set code [dict get $state code]
set devices [bench::headroom_devices [bench::netlist] $code]

# the reset-code twin is judged on the nominal draw alone, so a mismatch sample skips it
set runs [list "" $code 1]
if {[bench::env SIGNOFF_SEED] eq ""} { lappend runs _uncal 16 0 }

foreach {suffix held done} $runs {
    set control "let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
meas sp gain${suffix}_db find s21_db at=8e9
meas sp gain_band${suffix}_db min s21_db from=7e9 to=9e9
meas sp s11_band${suffix}_db max s11_db from=7e9 to=9e9
meas sp s11_wide${suffix}_db max s11_db from=0.5e9 to=16e9
meas sp s11_ultra${suffix}_db max s11_db from=0.5e9 to=20e9
[bench::table_lines sparam${suffix}_db.dat {s11_db s21_db}]"
    set log [bench::sp_run sparam$suffix $held $done "lin 79 0.5e9 20e9" [bench::headroom_probe $devices] $control]
    puts "gain${suffix}_db = [format %.3f [dict get [meas::read $log gain${suffix}_db] gain${suffix}_db]]"
    puts "gain_band${suffix}_db = [format %.3f [meas::worst $log gain_band${suffix}_db 7e9 9e9]]"
    foreach {band low high} {band 7e9 9e9 wide 0.5e9 16e9 ultra 0.5e9 20e9} {
        set name s11_${band}${suffix}_db
        puts "$name = [format %.3f [meas::worst $log $name $low $high]]"
    }
    if {$suffix eq ""} {
        lassign [bench::headroom_least $log $devices] margin device
        puts "headroom_mv = [format %.1f $margin]"
        puts "least headroom on [bench::headroom_role [bench::netlist] $device]"
    }
}
