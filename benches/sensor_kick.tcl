# VB's movement when the gm sensor is switched on and off at the calibrated code
source [file join [file dirname [info script]] common.tcl]

set vdd [bench::env SIGNOFF_VDD]
set bits {code0 code1 code2 code3 code4}

# Static search
# The code comes from a search of operating points with the sensor on, the sign
# of cmp_p - cmp_n read as the comparator reads it, because a calibration
# transient would take most of the bench's time. A negative difference keeps the
# bit under trial.
set search "
.control
option noopiter
let code = 0
let weight = 16
while weight > 0.5
let trial = code + weight
"
set weight 1
foreach bit $bits {
    append search "let level = floor(trial / $weight) - 2 * floor(trial / [expr {2 * $weight}])
alter vhold_$bit = level * $vdd
"
    set weight [expr {$weight * 2}]
}
append search "op
let difference = v(xdut.cmp_p) - v(xdut.cmp_n)
if difference < 0
let code = trial
end
let weight = weight / 2
end
print code
.endc"
set body [bench::held_circuit 0 1]
set off "Vhold_sense sense_en_d 0 0\n"
if {[string first $off $body] < 0} { error "sensor_kick: the held circuit has no sensor enable" }
set on_body [string map [list $off "Vhold_sense sense_en_d 0 {vdd}\n"] $body]
set log [bench::run [bench::write_deck search "inabsorb static search with the sensor on" "$on_body$search"]]
set code [expr {int(round([dict get [meas::read $log code] code]))}]
puts "code = $code"
if {$code <= 0 || $code >= 31} {
    puts "sensor_kick: the search ended at the range end, code $code, so no figure is printed"
    exit 1
}

# Sensor switched at the held code
# The enable rises at 20 ns and falls 200 ns later, with the logic's 1 ns edges.
# The step is left to error control, bounded at 2 ns, where nothing switches.
set on_time 20e-9
set off_time 220e-9
set stop 450e-9
set enable "Vhold_sense sense_en_d 0 pwl(0 0 [format %g $on_time] 0 [format %g [expr {$on_time + 1e-9}]] {vdd}
+ [format %g $off_time] {vdd} [format %g [expr {$off_time + 1e-9}]] 0)\n"
set vectors {v(xdut.vb) v(xdut.vs) v(xdut.cmp_p) v(xdut.cmp_n) v(xdut.sense_en_b)}
set body [string map [list $off $enable] [bench::held_circuit $code 1]]
# The operating point goes straight to gmin stepping, as in the static search,
# because with DONE high VB is held only through Riso, and the direct iteration
# found a singular matrix at ss_hot_bcs.
append body "
.control
save $vectors
option noopiter
tran 0.5n [format %g $stop] 0 2n
set wr_singlescale
set wr_vecnames
wrdata switching.dat $vectors
.endc"
set log [bench::run [bench::write_deck switching "inabsorb VB with the sensor switched" $body]]
set record [table::read [file join [bench::env SIGNOFF_DIR] switching.dat] [concat time $vectors]]

# The enable must have reached the sensor, or the bench proves nothing
set high [bench::sample $record v(xdut.sense_en_b) [expr {$on_time - 5e-9}]]
set low [bench::sample $record v(xdut.sense_en_b) [expr {$off_time - 5e-9}]]
puts "sense_en_b_off_v = [format %.3f $high]"
puts "sense_en_b_on_v = [format %.3f $low]"
if {$high < 0.9 * $vdd || $low > 0.1 * $vdd} {
    error "sensor_kick: sense_en_b sat at $high V and $low V, so the sensor's enable never switched"
}

# VB against its value before each edge
set movements [kick::movement $record v(xdut.vb) [list $on_time $off_time]]
foreach movement $movements label {on off} {
    lassign $movement edge peak peak_time shift
    puts "vb_kick_${label}_mv = [format %.4f [expr {$peak * 1e3}]]"
    puts "vb_kick_${label}_at_ns = [format %.1f [expr {($peak_time - $edge) * 1e9}]]"
    puts "vb_shift_${label}_mv = [format %.4f [expr {$shift * 1e3}]]"
}
puts "vb_kick_mv = [format %.4f [expr {[lindex [kick::worst $movements] 1] * 1e3}]]"

# VS, the node of Mb and the replicas, takes the replicas' charge itself
set vs_movements [kick::movement $record v(xdut.vs) [list $on_time $off_time]]
foreach movement $vs_movements label {on off} {
    puts "vs_kick_${label}_mv = [format %.3f [expr {[lindex $movement 1] * 1e3}]]"
}
puts "vb_v = [format %.4f [bench::sample $record v(xdut.vb) $on_time]]"

# Sensor's difference after the enable, against its end of the on time
# The first compare of an update comes in the low half of the second cycle, so
# the difference must have settled by 70 ns. The 50 ns figure is one cycle.
set settled [expr {[bench::sample $record v(xdut.cmp_p) $off_time] - [bench::sample $record v(xdut.cmp_n) $off_time]}]
lassign [kick::settle_error $record v(xdut.cmp_p) v(xdut.cmp_n) $on_time {50e-9 70e-9} $off_time] early compare
puts "sense_difference_mv = [format %.3f [expr {$settled * 1e3}]]"
puts "sense_settle_error_mv = [format %.3f [expr {$early * 1e3}]]"
puts "sense_settle_error_70_mv = [format %.3f [expr {$compare * 1e3}]]"
