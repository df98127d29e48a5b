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
        lassign [bench::headroom_pair $log $devices [bench::netlist]] margin device
        puts "headroom_pair_mv = [format %.1f $margin]"
        set gain [dict get [meas::read $log gain_db] gain_db]

        # gain across the band and its 1-dB bandwidth, from the table
        set table [table::read [file join [bench::env SIGNOFF_DIR] sparam_db.dat] {frequency s21_db}]
        set frequencies [dict get $table frequency]
        set gains [dict get $table s21_db]
        for {set hundredths 700} {$hundredths <= 900} {incr hundredths 25} {
            set name [format gain_%dg%02d_db [expr {$hundredths / 100}] [expr {$hundredths % 100}]]
            puts "$name = [format %.3f [band::at $frequencies $gains [expr {$hundredths * 1e7}]]]"
        }
        lassign [band::edges $frequencies $gains 1.0] low high peak at
        puts "bw_1db_ghz = [format %.3f [expr {($high - $low) / 1e9}]]"
        puts "bw_1db_low_ghz = [format %.3f [expr {$low / 1e9}]]"
        puts "bw_1db_high_ghz = [format %.3f [expr {$high / 1e9}]]"
        puts "gain_peak_ghz = [format %.2f [expr {$at / 1e9}]]"
    }
}

# The card's gate resistance of the drawn cascode added again on each side's
# gate net, twice the card's, on the nominal draw alone
# Magic's netlist (-D pex=) lists the cascode's fingers as devices of their own,
# which the rewrite refuses. The run is left out there with the reason printed,
# so that its rows fail for want of a figure while the bench's other rows stand.
if {[bench::env SIGNOFF_SEED] eq "" && [catch {bench::cascode_instances [bench::netlist]} problem]} {
    puts "sparam: no gain with the cascodes' gate resistance doubled, because $problem"
} elseif {[bench::env SIGNOFF_SEED] eq ""} {
    set card [bench::cascode_gate_card [bench::netlist]]
    puts "cascode_gate_card_ohm = [format %.2f [tcl::mathfunc::max {*}[dict values $card]]]"
    set control "let s21_db = db(s_2_1)\nmeas sp gain_rg2_db find s21_db at=8e9"
    set log [bench::sp_run sparam_rg2 $code 1 "lin 9 7e9 9e9" {} $control {} [bench::cascode_gate_netlist $card]]
    set doubled [dict get [meas::read $log gain_rg2_db] gain_rg2_db]
    puts "gain_rg2_db = [format %.3f $doubled]"
    puts "gain_rg2_change_db = [format %.3f [expr {$doubled - $gain}]]"
}
