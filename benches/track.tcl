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
set tone_mode 0
if {[info exists env(SIGNOFF_TRACK_TONE)]} {
    if {$env(SIGNOFF_TRACK_TONE) ni {1 1.0}} { error "track: track_tone is '$env(SIGNOFF_TRACK_TONE)', not 1" }
    if {$record_mode} { error "track: track_record and track_tone are two records, one a run" }
    set tone_mode 1
}

# Edge k after EN, counted from the first one, which the search starts on
set period [bench::clock_period]
set stimulus [file join $bench::root benches calibration.inc]
set t_enable [expr {[bench::deck_param $stimulus ten] + 10e-9}]
proc edge {k} { return [expr {$::t_enable + ($k - 1) * $::period}] }
set vdd [bench::supply]

# A record (track_tone=1) runs instead an 8 GHz tone at -30 dBm across the
# first update after the search, with the pair on the RF card as in the chain,
# and gives the largest step of the output's amplitude against its level
# before the update and VB's movement at the sensor's edges.
if {$tone_mode} {
    set done_edge 12
    set decision [expr {$done_edge + $interval}]
    set t_tone [expr {[edge [expr {$decision - 4}]] - 60e-9}]
    set reference [list [expr {$t_tone + 10e-9}] [expr {[edge [expr {$decision - 4}]] - 5e-9}]]
    set stop [expr {[edge [expr {$decision + 2}]] - 5e-9}]
    set t_end [expr {$stop - 1e-9}]
    set span 1e-9

    # TRACK high from the start, OVR and CODE_IN low; the tone's emf is the chain's
    set include [bench::circuit_text benches/calibration.inc]
    set tied "+ 0 0 0 0 0 0 0 inabsorb"
    if {[string first $tied $include] < 0} { error "track: benches/calibration.inc no longer ties the mode pins as '$tied'" }
    set include [string map [list $tied "+ track 0 0 0 0 0 0 inabsorb"] $include]
    append include "\nVtrack track_source 0 {vdd}\nRtrack track_source track 50\n"
    append include [format ".param vtone=28.28m ttone=%.6g\n" $t_tone]

    # the chain's tolerance with the undamped trapezoidal rule, which held the
    # tone at the calibrated code, and trtol 1 from 5 ns before the tone to
    # the end, as a last window left open
    set bench::transient_options "rshunt=1e10 method=trap reltol=3e-4"
    set windows [concat [bench::comparator_periods] [list [expr {$t_tone - 5e-9}]]]
    set vectors {v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.xanalog.vb) v(xdut.xanalog.vs) v(xdut.xanalog.sense_en)}
    lassign [bench::whole_transient track_tone "inabsorb tone across a tracking update, logic interval $interval" \
        $vectors $windows [format %.6g $stop] {} $build $include [bench::env SIGNOFF_NETLIST]] record log

    # codes before and after the update
    proc tone_code {record t} {
        set state [bench::logic_state $record $t $::vdd]
        if {![dict get $state done]} { return -1 }
        return [dict get $state code]
    }
    set before [tone_code $record [expr {[edge [expr {$done_edge + 1}]] + $period / 2}]]
    set after [tone_code $record [expr {[edge [expr {$decision + 1}]] + $period / 2}]]
    if {$before <= 0 || $before >= 31} {
        puts "track: the search ended at code $before, so no figure is printed"
        exit 1
    }

    # the sensor's edges as they reach the block
    set times [dict get $record time]
    set edges {}
    set previous [lindex [dict get $record v(xdut.xanalog.sense_en)] 0]
    foreach time $times level [dict get $record v(xdut.xanalog.sense_en)] {
        if {$time > $t_tone && ($previous - $vdd / 2) * ($level - $vdd / 2) < 0} { lappend edges $time }
        set previous $level
    }
    if {[llength $edges] != 2} { error "track: the sensor's enable crossed half supply [llength $edges] times in the tone, not twice" }

    # output amplitude in windows of 8 periods, against its level before the update
    tone::check_sampling $times 8e9 [lindex $reference 0] $t_end
    set vout [lmap p [dict get $record v(outp)] n [dict get $record v(outn)] { expr {$p - $n} }]
    set envelope [tone::envelope $times $vout 8e9 [lindex $reference 0] $t_end $span]
    lassign [tone::step_db $envelope {*}$reference [lindex $reference 1] $t_end] step step_at
    set levels {}
    foreach window $envelope {
        if {[lindex $window 0] <= [lindex $reference 1]} { lappend levels [lindex $window 1] }
    }
    set level [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]

    # VB within 20 ns of each of the sensor's edges, and over the whole update
    set marks [list [lindex $edges 0] [expr {[lindex $edges 0] + 20e-9}] [lindex $edges 1] [expr {[lindex $edges 1] + 20e-9}]]
    set movements [kick::movement $record v(xdut.xanalog.vb) $marks]
    set update [kick::movement $record v(xdut.xanalog.vb) [list [lindex $edges 0] [lindex $edges 1]]]

    puts "track tone: code $before before the update and $after after it, sensor on from [format %.1f [expr {[lindex $edges 0] * 1e9}]] to [format %.1f [expr {[lindex $edges 1] * 1e9}]] ns, tone from [format %.1f [expr {$t_tone * 1e9}]] ns, [llength $envelope] windows of [format %g [expr {$span * 1e9}]] ns"
    puts "tone_code = $before"
    puts "tone_code_after = $after"
    puts "tone_gain_db = [format %.3f [expr {20 * log10(2 * $level / 28.28e-3)}]]"
    puts "tone_step_db = [format %.4f $step]"
    puts "tone_step_at_ns = [format %.1f [expr {$step_at * 1e9}]]"
    puts "vb_kick_on_mv = [format %.4f [expr {[lindex $movements 0 1] * 1e3}]]"
    puts "vb_kick_off_mv = [format %.4f [expr {[lindex $movements 2 1] * 1e3}]]"
    puts "vb_update_mv = [format %.4f [expr {[lindex $update 0 1] * 1e3}]]"
    exit 0
}

# reference code from the product logic with TRACK low
set state [bench::calibrate]
bench::require_calibration $state track
set code_cal [dict get $state code]
if {$code_cal < 2 || $code_cal > 29} { error "track: the calibrated code $code_cal leaves no room for a load two steps either side" }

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
# reltol=5e-4 in place of the calibration's 1e-3, because at ff_cold_wcs the
# record stopped with 'Timestep too small' where a long step landed inside the
# flip of the comparator's output latch in an update. More damping (xmu=0.4)
# moved a decision near balance at ss_cold_hv (design note "Tracking and
# override in the calibration logic").
proc track_transient {name loads windows stop {control {}}} {
    set include [bench::circuit_text benches/calibration.inc]
    set tied "+ 0 0 0 0 0 0 0 inabsorb"
    if {[string first $tied $include] < 0} { error "track: benches/calibration.inc no longer ties the mode pins as '$tied'" }
    set include [string map [list $tied "+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4 inabsorb"] $include]
    set vectors {v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.xanalog.vb) i(vsupply)}
    set options $bench::transient_options
    if {[regsub {\mreltol=\S+} $options reltol=5e-4 bench::transient_options] != 1} {
        error "track: the transient options '$options' hold no reltol"
    }
    set result [bench::whole_transient $name "inabsorb tracking transient, logic interval $::interval" $vectors \
        $windows $stop $control $::build "$include\n* mode pins\n[mode_pins $loads]"]
    set bench::transient_options $options
    return $result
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
