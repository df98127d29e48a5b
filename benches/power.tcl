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

# Code 31 held by override at 105 C and 1.32 V, whatever the corner's own point,
# with the bench's IREF and with 55 uA (10% high). The routes, the ring and the
# primary's ends must carry this current. Each side of the pair is read from
# the degeneration coil Ls, whose branch carries the whole source current.
# Each IREF gets a run of its own, because a second transient after alter in
# one run started from another operating point and read 0.6% low.
set asked [dict create temp 105 vdd 1.32]
bench::set_point [dict get $asked temp] [dict get $asked vdd]
set lsp l.xdut.xlsp.lwind#branch
set lsn l.xdut.xlsn.lwind#branch
foreach {suffix iref} [list "" [bench::iref] _iref55 55u] {
    set body "[bench::held_circuit 31 1]
.control
option noopiter
save i(vsupply) v(temperature_probe) v(vdd) $lsp $lsn
alter @ireference\[dc\] = [format %g [bench::number $iref]]
tran 0.5n 100n
let iref_ua = @ireference\[dc\] * 1e6
print iref_ua
meas tran probe_v avg v(temperature_probe) from=50n to=100n
meas tran supply_v avg v(vdd) from=50n to=100n
meas tran supply_current avg i(vsupply) from=50n to=100n
meas tran pair_p avg $lsp from=50n to=100n
meas tran pair_n avg $lsn from=50n to=100n
.endc"
    set deck [bench::write_deck power_code31$suffix "inabsorb supply current at code 31, 105 C, 1.32 V and IREF $iref" $body]
    set names {iref_ua probe_v supply_v supply_current pair_p pair_n}
    lassign [dict values [meas::read [bench::run $deck] $names]] iref_ua probe supply supply_current pair_p pair_n
    set used [dict create temp [bench::probe_temperature $probe] vdd $supply]
    puts [format "code31%s: IREF %.1f uA, asked %g C %g V, ngspice ran at %.3f C %.4f V, pair %.3f and %.3f mA" \
        $suffix $iref_ua [dict get $asked temp] [dict get $asked vdd] [dict get $used temp] $supply \
        [expr {$pair_p * 1e3}] [expr {$pair_n * 1e3}]]
    bench::check_point $asked $used
    if {abs($iref_ua - [bench::number $iref] * 1e6) > 1e-3} {
        error "power: ngspice ran with IREF at $iref_ua uA where $iref was asked"
    }
    puts "i_code31${suffix}_ma = [format %.3f [expr {-$supply_current * 1e3}]]"
    puts "i_pair_code31${suffix}_ma = [format %.3f [expr {max($pair_p, $pair_n) * 1e3}]]"
}
