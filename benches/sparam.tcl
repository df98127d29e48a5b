# S-parameters of the calibrated amplifier and of its reset-code twin
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state sparam
set code [dict get $state code]
set devices [bench::headroom_devices [bench::netlist]]

# the reset-code twin is judged on the nominal draw alone, so a mismatch sample skips it
set runs [list "" $code 1]
if {[bench::env SIGNOFF_SEED] eq ""} { lappend runs _uncal 16 0 }

foreach {suffix held done} $runs {
    set s [bench::two_port sparam$suffix $held $done "lin 79 0.5e9 20e9" [bench::headroom_probe $devices]]
    set f [dict get $s frequency]
    set s11 [bench::db_list [dict get $s s11]]
    set s21 [bench::db_list [dict get $s s21]]
    puts "gain${suffix}_db = [format %.3f [band::at $f $s21 8e9]]"
    puts "s11_band${suffix}_db = [format %.3f [band::worst $f $s11 7e9 9e9 max]]"
    puts "s11_wide${suffix}_db = [format %.3f [band::worst $f $s11 0.5e9 16e9 max]]"
    puts "s11_ultra${suffix}_db = [format %.3f [band::worst $f $s11 0.5e9 20e9 max]]"
    if {$suffix eq ""} {
        puts "headroom_mv = [format %.1f [bench::headroom [dict get $s log] $devices]]"
    }
}
