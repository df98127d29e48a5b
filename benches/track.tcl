# Tracking on the transistors: the search, one update from the calibrated code,
# then a code loaded through OVR two steps below and two steps above, one update each
# A record (track_record=1) loads instead the code found at the far end of
# temperature and runs 12 updates from it.
source [file join [file dirname [info script]] common.tcl]

# The product updates every 1024 CLK cycles. A transient of several such
# intervals is far too long, so this bench loads the logic built with an
# interval of 8, which the logic's testbench proves alike at 1024.
set interval 8
set build sar_cal_interval8.vvp
puts "track: the logic is built with an update interval of $interval CLK cycles ($build), where the product's is 1024"

set record_mode 0
if {[info exists env(SIGNOFF_TRACK_RECORD)]} {
    if {$env(SIGNOFF_TRACK_RECORD) ni {1 1.0}} { error "track: track_record is '$env(SIGNOFF_TRACK_RECORD)', not 1" }
    set record_mode 1
}

# reference code from the product logic with TRACK low
set state [bench::calibrate]
bench::require_calibration $state track
set code_cal [dict get $state code]
if {$code_cal < 2 || $code_cal > 29} { error "track: the calibrated code $code_cal leaves no room for a load two steps either side" }

# Edge k after EN, counted from the first one, which the search starts on
set period [bench::clock_period]
set stimulus [file join $bench::root benches calibration.inc]
set t_enable [expr {[bench::deck_param $stimulus ten] + 10e-9}]
proc edge {k} { return [expr {$::t_enable + ($k - 1) * $::period}] }
set vdd [bench::supply]

# Mode pins: TRACK high from the start, OVR high over each load's edges rise to
# fall (10 ns before each), and CODE_IN set a period before each rise
proc mode_pins {loads} {
    set pins "Vtrack track_source 0 {vdd}\nRtrack track_source track 50\n"
    set ovr "Vovr ovr_source 0 PWL(0 0"
    foreach load $loads {
        foreach {key level} {rise 1 fall 0} {
            set t [expr {[edge [dict get $load $key]] - 10e-9}]
            append ovr [format " %.6g %s %.6g %s" $t [expr {$level ? 0 : "{vdd}"}] [expr {$t + 1e-9}] [expr {$level ? "{vdd}" : 0}]]
        }
    }
    append pins "$ovr)\nRovr ovr_source ovr 50\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set source "Vcode_in$bit code_in${bit}_source 0"
        set line ""
        set level 0
        foreach load $loads {
            set next [expr {([dict get $load code] >> $bit) & 1}]
            if {$next != $level} {
                set t [expr {[edge [dict get $load rise]] - $::period - 10e-9}]
                append line [format " %.6g %s %.6g %s" $t [expr {$level ? "{vdd}" : 0}] [expr {$t + 1e-9}] [expr {$next ? "{vdd}" : 0}]]
                set level $next
            }
        }
        append pins [expr {$line eq "" ? "$source 0" : "$source PWL(0 0$line)"}] "\nRcode_in$bit code_in${bit}_source code_in$bit 50\n"
    }
    return $pins
}

# Comparator windows over both reads of each update, an edge wider each way
# than the schedule
proc update_windows {decisions} {
    set windows {}
    foreach decision $decisions {
        lappend windows [expr {[edge [expr {$decision - 3}]] - $::period / 2 - 1e-9}] [expr {[edge [expr {$decision + 1}]] + 2e-9}]
    }
    return $windows
}

# One transient of the whole circuit with the mode pins driven, on the plain
# card; control lines given run after it
proc track_transient {name loads windows stop {control {}}} {
    set include [bench::circuit_text benches/calibration.inc]
    set tied "+ 0 0 0 0 0 0 0 inabsorb"
    if {[string first $tied $include] < 0} { error "track: benches/calibration.inc no longer ties the mode pins as '$tied'" }
    set include [string map [list $tied "+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4 inabsorb"] $include]
    set vectors {v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.xanalog.vb) i(vsupply)}
    return [bench::whole_transient $name "inabsorb tracking transient, logic interval $::interval" $vectors \
        $windows $stop $control $::build "$include\n* mode pins\n[mode_pins $loads]"]
}

# Code at the pins at time t, -1 while DONE is low
proc code_at {record t} {
    set state [bench::logic_state $record $t $::vdd]
    if {![dict get $state done]} { return -1 }
    return [dict get $state code]
}

# Codes a period after each decision edge and its next, where the code holds
proc codes_after {record decisions} {
    return [lmap decision $decisions { code_at $record [expr {[edge [expr {$decision + 1}]] + $::period / 2}] }]
}

if {$record_mode} {
    # Code found at the far end of temperature, at the corner's own supply, loaded
    # with EN and tracked from there: OVR falls before edge 4, the first update
    # decides interval + 2 edges later and each next one interval edges on.
    set own_temp [bench::env SIGNOFF_TEMP]
    set own_vdd [bench::env SIGNOFF_VDD]
    set far_temp [drift::far_end $own_temp -40 105]
    bench::set_point $far_temp $own_vdd
    set far_state [bench::calibrate 720n {} calibration_far]
    bench::require_calibration $far_state track
    set code_far [dict get $far_state code]
    bench::set_point $own_temp $own_vdd

    set updates 12
    set fall 4
    set decisions {}
    for {set update 0} {$update < $updates} {incr update} {
        lappend decisions [expr {$fall + $interval + 2 + $update * $interval}]
    }
    set loads [list [dict create code $code_far rise 0 fall $fall]]
    lassign [track_transient track_far $loads [update_windows $decisions] [edge [expr {[lindex $decisions end] + 3}]]] record log
    set loaded [code_at $record [edge 3]]
    set after [codes_after $record $decisions]
    set reached -1
    set index 0
    foreach code $after {
        incr index
        if {abs($code - $code_cal) <= 1} {
            set reached $index
            break
        }
    }
    puts "track record: own point $own_temp C $own_vdd V, code $code_cal; far end $far_temp C, code $code_far, read $loaded after the load; after the updates [join $after {, }]"
    puts "far_code = $code_far"
    puts "final_code_error = [expr {[lindex $after end] - $code_cal}]"
    puts "updates_to_reach = $reached"

    # gain at the final code, held
    set final [lindex $after end]
    set log [bench::sp_run held_final $final 1 "lin 3 7.9e9 8.1e9" {} "meas sp gain_db find vdb(s_2_1) at=8e9"]
    puts "final_gain_db = [format %.3f [dict get [meas::read $log gain_db] gain_db]]"
    exit 0
}

# Schedule in edges. DONE rises at edge 12 and, with TRACK high through the
# search, the first update decides at edge 12 + interval. A load takes OVR high
# two edges after a decision, so that override holds before the next update
# would start, and for three edges, and the update from the loaded code decides
# interval + 2 edges after the first edge past OVR's fall. Each figure is read a
# whole period after its update's decision edge and its next, where the code holds.
set done_edge 12
set decisions [list [expr {$done_edge + $interval}]]
set loads {}
foreach offset {-2 2} {
    set rise [expr {[lindex $decisions end] + 2}]
    set fall [expr {$rise + 3}]
    lappend loads [dict create code [expr {$code_cal + $offset}] rise $rise fall $fall]
    lappend decisions [expr {$fall + $interval + 2}]
}
set stop [edge [expr {[lindex $decisions end] + 3}]]

# Supply current held after DONE and with the sensor powered for the first
# update, each window 5 ns inside its edges
set first_decision [lindex $decisions 0]
set supply_lines ""
foreach {name from to} [list hold [expr {$done_edge + 1}] [expr {$first_decision - 4}] update [expr {$first_decision - 4}] $first_decision] {
    append supply_lines [format "meas tran %s_current avg i(vsupply) from=%.6g to=%.6g\n" $name \
        [expr {[edge $from] + 5e-9}] [expr {[edge $to] - 5e-9}]]
}

lassign [track_transient track $loads [concat [bench::comparator_periods] [update_windows $decisions]] $stop $supply_lines] record log

# codes read a period after each decision, and after each load
set searched [code_at $record [expr {[edge [expr {$done_edge + 1}]] + $period / 2}]]
set after [codes_after $record $decisions]
set loaded [lmap load $loads { code_at $record [expr {[edge [expr {[dict get $load rise] + 2}]] + $period / 2}] }]
puts "track: calibrated code $code_cal, the transient's search $searched, after the updates [join $after {, }], loads asked [join [lmap load $loads {dict get $load code}] {, }] and read [join $loaded {, }]"

# DONE from its first rise to the end
set first ""
set dropped 0
foreach time [dict get $record time] level [dict get $record v(done)] {
    if {$first eq "" && $level > $vdd / 2} { set first $time }
    if {$first ne "" && $level < $vdd / 2} { set dropped 1 }
}

puts "search_code_error = [expr {$searched - $code_cal}]"
puts "hold_step = [expr {[lindex $after 0] - $code_cal}]"
puts "load_error = [expr {max(abs([lindex $loaded 0] - [dict get [lindex $loads 0] code]), abs([lindex $loaded 1] - [dict get [lindex $loads 1] code]))}]"
puts "up_step = [expr {[lindex $after 1] - [dict get [lindex $loads 0] code]}]"
puts "down_step = [expr {[lindex $after 2] - [dict get [lindex $loads 1] code]}]"
puts "done_held = [expr {$first ne "" && !$dropped}]"

# The sensor's share of the supply in tracking, powered for four cycles of every
# 1024 in the product
set currents [meas::read $log {hold_current update_current}]
set update_mw [expr {-$vdd * ([dict get $currents update_current] - [dict get $currents hold_current]) * 1e3}]
puts "update_extra_mw = [format %.3f $update_mw]"
puts "tracking_extra_uw = [format %.2f [expr {$update_mw * 4.0 / 1024 * 1e3}]]"
