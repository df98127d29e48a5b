# Gain at 8 GHz with a calibrated code held while temperature and supply move
source [file join [file dirname [info script]] common.tcl]

set temp_range {-40 105}
set vdd_range {1.08 1.32}

# Recalibration window, chosen from the held-code sweep of every corner
# (design note "Recalibration window")
set window_temp 40
set window_vdd 0.06

# Calibration transient at one point, with the temperature and supply read back
proc calibrate_at {name temp vdd figure} {
    bench::set_point $temp $vdd
    set state [bench::calibrate 720n {v(temperature_probe) v(vsupply)} $name]
    set record [dict get $state record]
    set t_end [lindex [dict get $record time] end]
    set used [dict create \
        temp [bench::probe_temperature [bench::sample $record v(temperature_probe) $t_end]] \
        vdd [bench::sample $record v(vsupply) $t_end]]
    puts [format "%s: asked %g C %g V, ngspice ran at %.3f C %.4f V, code %d" \
        $name $temp $vdd [dict get $used temp] [dict get $used vdd] [dict get $state code]]
    bench::check_point [dict create temp $temp vdd $vdd] $used
    bench::require_calibration $state drift $figure
    return [dict get $state code]
}

# Held code at a list of points, each a name, temperature and supply, in one run
# that moves from point to point, so that the kit's models are read once. Each
# point's temperature and supply are read back. The sp run takes 8 GHz and one
# point either side, because ngspice 45 gives a single point for "lin 2"
# (design note "A two-point AC sweep gives one point").
proc held_gains {label code found points} {
    lassign [lindex $points 0] name temp vdd
    bench::set_point $temp $vdd
    set circuit [bench::held_circuit $code 1]
    set control "option noopiter\n"
    set index 0
    foreach point $points {
        lassign $point name temp vdd
        if {$index > 0} { append control [bench::move_lines $circuit $temp $vdd] }
        incr index
        append control "op\nprint v(temperature_probe) v(vdd)\nsp lin 3 7.9e9 8.1e9\n"
        append control "meas sp gain_${index}_db find vdb(s_2_1) at=8e9\n"
    }
    set body "$circuit
* ports, floating 100 ohm
[bench::port_lines]
.control
$control.endc"
    set log [bench::run [bench::write_deck held_$label "inabsorb held code $code from $label" $body]]
    set used [bench::printed_points $log [llength $points]]
    set gains {}
    set index 0
    foreach point $points at $used {
        lassign $point name temp vdd
        set gain [dict get [meas::read $log gain_[incr index]_db] gain_${index}_db]
        puts [format "%s: code %d found at %s, held at %g C %g V, ngspice ran at %.3f C %.4f V, gain %.3f dB" \
            $name $code [format "%g C %g V" {*}$found] $temp $vdd [dict get $at temp] [dict get $at vdd] $gain]
        bench::check_point [dict create temp $temp vdd $vdd] $at
        lappend ::gain_rows [list $name $code {*}$found $temp $vdd [format %.3f $gain]]
        lappend gains $gain
    }
    return $gains
}

# calibration points: the corner's own and the far ends of both ranges
set own_temp [bench::env SIGNOFF_TEMP]
set own_vdd [bench::env SIGNOFF_VDD]
set calibrations [list \
    own $own_temp $own_vdd code \
    opposite [drift::far_end $own_temp {*}$temp_range] [drift::far_end $own_vdd {*}$vdd_range] code_opposite]

set gain_rows {}
set held {}
foreach {label temp vdd figure} $calibrations {
    set code [calibrate_at calibration_$label $temp $vdd $figure]
    lappend held $label $code $temp $vdd
}

# record mode: every step of temperature and of supply from each calibration point,
# ahead of the bench's own points
if {[info exists env(SIGNOFF_DRIFT_SWEEP)]} {
    set run 0
    foreach {label code temp vdd} $held {
        set found [list $temp $vdd]
        set points {}
        foreach point [drift::grid $temp 10 {*}$temp_range] {
            lappend points [list sweep_[incr run] $point $vdd]
        }
        foreach point [drift::grid $vdd 0.02 {*}$vdd_range] {
            if {abs($point - $vdd) > 1e-6} { lappend points [list sweep_[incr run] $temp $point] }
        }
        held_gains sweep_$label $code $found $points
    }
}

set edge_gains {}
set far_gains {}
foreach {label code temp vdd} $held {
    set found [list $temp $vdd]

    # the calibration point itself, which must give the calibrated gain
    set points [list [list held_${label}_calibrated $temp $vdd]]

    # far ends of temperature, of supply, and of both
    set far_temp [drift::far_end $temp {*}$temp_range]
    set far_vdd [drift::far_end $vdd {*}$vdd_range]
    set index 0
    foreach {point_temp point_vdd} [list $far_temp $vdd $temp $far_vdd $far_temp $far_vdd] {
        lappend points [list held_${label}_far_[incr index] $point_temp $point_vdd]
    }
    set far_count $index

    # window edges, and its corners where temperature and supply have both moved
    set edge_temps [drift::edges $temp $window_temp {*}$temp_range]
    set edge_vdds [drift::edges $vdd $window_vdd {*}$vdd_range]
    set edges {}
    foreach point $edge_temps { lappend edges $point $vdd }
    foreach point $edge_vdds { lappend edges $temp $point }
    foreach point_temp $edge_temps {
        foreach point_vdd $edge_vdds { lappend edges $point_temp $point_vdd }
    }
    set index 0
    foreach {point_temp point_vdd} $edges {
        lappend points [list held_${label}_edge_[incr index] $point_temp $point_vdd]
    }

    set gains [held_gains $label $code $found $points]
    puts "gain_cal[expr {$label eq "own" ? "" : "_$label"}]_db = [format %.3f [lindex $gains 0]]"
    lappend far_gains {*}[lrange $gains 1 $far_count]
    lappend edge_gains {*}[lrange $gains [expr {$far_count + 1}] end]
}

# every held-code gain of the run, for the datasheet
set channel [open [file join [bench::env SIGNOFF_DIR] drift_gains.dat] w]
puts $channel "run code cal_temp_c cal_vdd_v temp_c vdd_v gain_db"
foreach row $gain_rows { puts $channel [join $row " "] }
close $channel

puts "window_temp_c = $window_temp"
puts "window_vdd_v = $window_vdd"
puts "gain_edge_min_db = [format %.3f [tcl::mathfunc::min {*}$edge_gains]]"
puts "gain_edge_max_db = [format %.3f [tcl::mathfunc::max {*}$edge_gains]]"
puts "gain_far_min_db = [format %.3f [tcl::mathfunc::min {*}$far_gains]]"
puts "gain_far_max_db = [format %.3f [tcl::mathfunc::max {*}$far_gains]]"
