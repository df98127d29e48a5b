# Gain of the whole circuit from the chain run, once DONE is high and the code is not railed
source [file join [file dirname [info script]] common.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set columns {time v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)}
set record [table::read [file join $folder chain.dat] $columns]

# state just before the tone starts
set times [dict get $record time]
set ttone [bench::deck_param [file join $bench::root benches calibration.inc] ttone]
set state [bench::logic_state $record [expr {$ttone - 5e-9}] $vdd]
puts "done = [dict get $state done]"
puts "code = [dict get $state code]"
if {[dict get $state done_ns] ne ""} {
    puts "done_ns = [format %.1f [dict get $state done_ns]]"
}

if {![bench::calibrated $state]} {
    puts "chain: calibration failed ([dict get $state why]), so no gain is printed"
    exit 0
}

# tone window, 24 whole periods from 1.5 ns after the tone starts
set vout {}
foreach p [dict get $record v(outp)] n [dict get $record v(outn)] {
    lappend vout [expr {$p - $n}]
}
set amplitude [tone::amplitude $times $vout 8e9 [expr {$ttone + 1.5e-9}] [expr {$ttone + 4.5e-9}]]
set emf [bench::deck_param [file join $folder run.sp] vtone]
puts "vout_mv = [format %.3f [expr {$amplitude * 1e3}]]"
puts "gain_db = [format %.3f [expr {20.0 * log10(2.0 * $amplitude / $emf)}]]"
