# Frequency plan and figures of the mixing-product cases

package require Tcl 8.6
package provide inabsorb::im3 1.0

# dbc_from_log calls inabsorb::meas and inabsorb::tone, which load beside this
# part in the benches and in inabsorb::measure. It requires neither here,
# because the benches source the parts in order of name.

namespace eval ::im3 {
    namespace export plan case_plan dbc improvement

    # Every tone of a case lies on this grid, so a window of whole periods of it
    # separates the IF from the product exactly.
    variable line 50e6

    # Cases of the reference's Section III.D (Fig. 13): the LO, the RF tones and
    # the in-band product as its orders of LO, RF1 and RF2. The IF is RF1 - LO.
    variable cases {
        1 {lo 16.05e9 rf {24.05e9} product {2 -1 0}}
        2 {lo 20e9 rf {28e9 31.95e9} product {2 0 -1}}
        3 {lo 15.3e9 rf {23.3e9 38.55e9} product {-2 0 1}}
    }
}

# Whole 50 MHz lines in a frequency; a frequency off the grid fails
proc ::im3::lines {caller frequency} {
    variable line
    if {![string is double -strict $frequency] || !($frequency > 0)} {
        error "$caller: '$frequency' is not a positive frequency"
    }
    set count [expr {$frequency / $line}]
    if {abs($count - round($count)) > 1e-6} {
        error "$caller: [format %g $frequency] Hz is not a multiple of [format %g $line] Hz"
    }
    return [expr {round($count)}]
}

# IF and product of a case: lo and rf in Hz, product as orders of LO, RF1 and RF2
proc ::im3::plan {lo rf product} {
    variable line
    if {[llength $rf] < 1 || [llength $rf] > 2} {
        error "im3::plan: [llength $rf] RF tones, one or two are needed"
    }
    if {[llength $product] != 3} {
        error "im3::plan: the product '$product' needs orders of LO, RF1 and RF2"
    }
    foreach order $product {
        if {![string is integer -strict $order]} { error "im3::plan: order '$order' is not an integer" }
    }
    lassign $product order_lo order_rf1 order_rf2
    if {[llength $rf] == 1 && $order_rf2 != 0} {
        error "im3::plan: the product takes RF2 in a case of one RF tone"
    }

    set lo_lines [im3::lines im3::plan $lo]
    set rf_lines {}
    foreach frequency $rf { lappend rf_lines [im3::lines im3::plan $frequency] }
    lassign [concat $rf_lines 0] rf1_lines rf2_lines

    set if_lines [expr {abs($rf1_lines - $lo_lines)}]
    set signed [expr {$order_lo * $lo_lines + $order_rf1 * $rf1_lines + $order_rf2 * $rf2_lines}]
    set product_lines [expr {abs($signed)}]
    if {$if_lines == 0 || $product_lines == 0} {
        error "im3::plan: the IF or the product falls at DC"
    }
    if {$if_lines == $product_lines} {
        error "im3::plan: the product falls on the IF line itself"
    }
    # orders of LO, RF1 and RF2 in the positive-frequency phasor of each line
    set sign [expr {$signed > 0 ? 1 : -1}]
    set if_sign [expr {$rf1_lines > $lo_lines ? 1 : -1}]
    return [dict create lo $lo rf $rf if [expr {$if_lines * $line}] product [expr {$product_lines * $line}] \
        order [expr {abs($order_lo) + abs($order_rf1) + abs($order_rf2)}] \
        terms [list [expr {$sign * $order_lo}] [expr {$sign * $order_rf1}] [expr {$sign * $order_rf2}]] \
        if_terms [list [expr {-$if_sign}] $if_sign 0]]
}

# Second run of a case that tells the product from what the IF carries around it
# The LO's start-up moves the mixer's bias for tens of nanoseconds, and the IF's
# amplitude drifts with it, which puts a skirt on the lines beside the IF. A
# second run shifts the phase of one RF tone. The product's phasor turns by that
# phase times its order in the tone (kp), the IF and its skirt by the IF's order
# (ki), so the two runs separate them. RF2 makes no IF, so where the product
# holds RF2 that tone is turned by 180 degrees; otherwise RF1 by 90 degrees.
proc ::im3::separation {plan} {
    lassign [dict get $plan terms] -> product_rf1 product_rf2
    lassign [dict get $plan if_terms] -> if_rf1 if_rf2
    if {$product_rf2 != 0} {
        set separation [dict create tone 2 phase 180 kp $product_rf2 ki $if_rf2]
    } else {
        set separation [dict create tone 1 phase 90 kp $product_rf1 ki $if_rf1]
    }
    im3::turns $separation
    return $separation
}

# The two turns of a separation, as {re im} pairs, failing where they cannot be told apart
proc ::im3::turns {separation} {
    set angle [expr {[dict get $separation phase] * acos(-1) / 180.0}]
    foreach key {kp ki} {
        set order [dict get $separation $key]
        if {![string is integer -strict $order]} { error "im3::turns: order '$order' is not an integer" }
        lappend turns [list [expr {cos($angle * $order)}] [expr {sin($angle * $order)}]]
    }
    lassign $turns turn_p turn_i
    if {hypot([lindex $turn_p 0] - [lindex $turn_i 0], [lindex $turn_p 1] - [lindex $turn_i 1]) < 0.5} {
        error "im3::turns: a phase of [dict get $separation phase] degrees turns the product and the IF alike"
    }
    return $turns
}

# Phasor of the product from its line in the first run (first) and in the run
# with the tone turned (second): (second - first*turn_i) / (turn_p - turn_i)
proc ::im3::separate {first second separation} {
    lassign [complex::check $first] a_re a_im
    lassign [complex::check $second] b_re b_im
    lassign [im3::turns $separation] turn_p turn_i
    lassign $turn_i i_re i_im
    set num_re [expr {$b_re - ($a_re * $i_re - $a_im * $i_im)}]
    set num_im [expr {$b_im - ($a_re * $i_im + $a_im * $i_re)}]
    set den_re [expr {[lindex $turn_p 0] - $i_re}]
    set den_im [expr {[lindex $turn_p 1] - $i_im}]
    set den [expr {$den_re * $den_re + $den_im * $den_im}]
    return [list [expr {($num_re * $den_re + $num_im * $den_im) / $den}] \
        [expr {($num_im * $den_re - $num_re * $den_im) / $den}]]
}

proc ::im3::case_plan {case} {
    variable cases
    if {![dict exists $cases $case]} { error "im3::case_plan: no case '$case'" }
    set entry [dict get $cases $case]
    return [im3::plan [dict get $entry lo] [dict get $entry rf] [dict get $entry product]]
}

# Fails unless t_start to t_stop holds whole periods of the 50 MHz grid
proc ::im3::check_window {t_start t_stop} {
    variable line
    foreach time [list $t_start $t_stop] {
        if {![string is double -strict $time]} { error "im3::check_window: '$time' is not a time in seconds" }
    }
    set periods [expr {($t_stop - $t_start) * $line}]
    if {$periods < 1 - 1e-6 || abs($periods - round($periods)) > 1e-6} {
        error "im3::check_window: $t_start to $t_stop s is not a whole number of [format %g [expr {1.0 / $line}]] s periods"
    }
}

# Level of a product in dB against a carrier, both amplitudes of one vector
proc ::im3::dbc {product carrier} {
    foreach value [list $product $carrier] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "im3::dbc: '$value' is not a positive amplitude"
        }
    }
    return [expr {20 * log10($product / $carrier)}]
}

# Product against IF in dBc from the projections that tone::projection_lines
# printed under if_name and product_name
proc ::im3::dbc_from_log {log if_name product_name} {
    set carrier [dict get [meas::read $log [tone::projection_names $if_name]] $if_name]
    set product [dict get [meas::read $log [tone::projection_names $product_name]] $product_name]
    return [im3::dbc $product $carrier]
}

# How much lower the product is with the absorptive input, in dB
proc ::im3::improvement {absorptive_dbc conventional_dbc} {
    foreach value [list $absorptive_dbc $conventional_dbc] {
        if {![string is double -strict $value]} { error "im3::improvement: '$value' is not a level in dBc" }
    }
    return [expr {$conventional_dbc - $absorptive_dbc}]
}

# A case against the termination that absorbs at every frequency, from the
# products in dBc: the ceiling that the twin's output leaves above the
# termination's port, the absorptive input's port above the termination's,
# and the absorptive input's own mixing, its output above its port. The
# improvement is the ceiling less the other two.
proc ::im3::against_termination {absorptive_out absorptive_port conventional_out termination_port} {
    foreach value [list $absorptive_out $absorptive_port $conventional_out $termination_port] {
        if {![string is double -strict $value]} { error "im3::against_termination: '$value' is not a level in dBc" }
    }
    return [dict create ceiling [expr {$conventional_out - $termination_port}] \
        port_over_termination [expr {$absorptive_port - $termination_port}] \
        pair_mixing [expr {$absorptive_out - $absorptive_port}]]
}

# A .model line with some of its name=value fields set anew, given as a dict;
# a name that the line does not hold fails
proc ::im3::card {card changes} {
    set fields [regexp -all -inline {\S+} $card]
    if {[string tolower [lindex $fields 0]] ne ".model" || [llength $fields] < 3} {
        error "im3::card: '[string range $card 0 40]' is not a .model line"
    }
    set result [lrange $fields 0 2]
    set seen {}
    foreach field [lrange $fields 3 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $field -> name value]} {
            error "im3::card: '$field' is not a name=value field"
        }
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
            lappend seen $name
        }
        lappend result $name=$value
    }
    foreach name [dict keys $changes] {
        if {$name ni $seen} { error "im3::card: the card sets no $name" }
    }
    return [join $result]
}

# The text with every group of kit MOS instances of one subcircuit that differ
# in their name alone joined into its first instance with m = the group's count,
# and the list of {subcircuit instance count} joined. Without a mismatch draw
# the copies are exactly the separate instances, each with its own gate contact
# and substrate network, at a fraction of the cost of evaluating each one.
proc ::im3::join_copies {text} {
    set logical {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $logical]} {
            lset logical end "[lindex $logical end] [string trim [string range $line 1 end]]"
        } else {
            lappend logical $line
        }
    }

    # groups by subcircuit and by everything after the instance name
    set subckt ""
    set groups [dict create]
    set index 0
    foreach line $logical {
        set body [string trim [lindex [split $line ";"] 0]]
        set fields [regexp -all -inline {\S+} $body]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} { set subckt [lindex $fields 1] }
        if {$first eq ".ends"} { set subckt "" }
        set model [lsearch -inline -nocase -regexp [lrange $fields 1 end] {^sg13_\w+mos$}]
        if {$subckt ne "" && [string match x* $first] && $model ne ""} {
            if {[lsearch -nocase -regexp [lrange $fields 1 end] {^m=}] >= 0} {
                error "im3::join_copies: [lindex $fields 0] of $subckt already carries m"
            }
            dict lappend groups [list $subckt [lrange $fields 1 end]] $index
        }
        incr index
    }

    set drop {}
    set joined {}
    dict for {key members} $groups {
        if {[llength $members] < 2} { continue }
        set keep [lindex $members 0]
        set body [string trim [lindex [split [lindex $logical $keep] ";"] 0]]
        lset logical $keep "$body m=[llength $members]"
        lappend drop {*}[lrange $members 1 end]
        lappend joined [list [lindex $key 0] [lindex [regexp -all -inline {\S+} $body] 0] [llength $members]]
    }
    set result {}
    set index 0
    foreach line $logical {
        if {$index ni $drop} { lappend result $line }
        incr index
    }
    return [list [join $result \n] $joined]
}

# The mixer's text with one LO phase loaded by a capacitor to VSS, the kind of
# wiring asymmetry that unbalances a drawn LO feed. A ring of identical switches
# fed in exact antiphase puts no product even in the LO (2 LO - RF, RF - 2 LO)
# at its differential IF, because turning the LO by half a period only swaps the
# IF sides; an unbalanced LO breaks that. The capacitor goes into the subcircuit
# mixer_top, from its inner node lo_n (or lo_p), where the balun meets the drawn
# cell, to its port vss.
proc ::im3::unbalance_lo {text capacitance {phase n}} {
    if {![string is double -strict $capacitance] || !($capacitance > 0) || $capacitance > 1e-12} {
        error "im3::unbalance_lo: '$capacitance' is not a capacitance from 0 to 1 pF"
    }
    if {$phase ni {n p}} { error "im3::unbalance_lo: the LO phase is '$phase', not n or p" }
    set node lo_$phase
    set lines [split $text \n]
    set inside 0
    set ends ""
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "mixer_top"} {
            if {$node ni [lrange $fields 2 end]} {
                set inside 1
                set start $index
            }
        }
        if {$inside && [lindex $fields 0] eq ".ends"} {
            set ends $index
            break
        }
        incr index
    }
    if {$ends eq ""} { error "im3::unbalance_lo: the text holds no subcircuit mixer_top with an inner node $node" }
    if {![regexp -line "^\\s*\[Xx\]\\S*\\s.*\\s$node\\s" [join [lrange $lines $start $ends] \n]]} {
        error "im3::unbalance_lo: no instance of the subcircuit mixer_top joins $node"
    }
    set line [format "Cunbalance %s vss %g ; LO phase %s loaded to unbalance the LO" $node $capacitance $phase]
    return [join [linsert $lines $ends $line] \n]
}

# Balance of the two LO phases at the switches' gates from their phasors against
# the gate bias: phase n's amplitude against phase p's in dB, and the angle of
# -n against p in degrees within -180 to 180, both zero in exact antiphase
proc ::im3::balance {phase_p phase_n} {
    lassign [complex::check $phase_p] p_re p_im
    lassign [complex::check $phase_n] n_re n_im
    set p [expr {hypot($p_re, $p_im)}]
    set n [expr {hypot($n_re, $n_im)}]
    if {!($p > 0) || !($n > 0)} { error "im3::balance: an LO phase is zero" }
    # -n / p
    set re [expr {-($n_re * $p_re + $n_im * $p_im) / ($p * $p)}]
    set im [expr {-($n_im * $p_re - $n_re * $p_im) / ($p * $p)}]
    return [list [expr {20 * log10($n / $p)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
}

# Largest excursion of the pair's vgs from the bias on either side, from the
# extremes of each side as a dict of p_max, p_min, n_max and n_min
proc ::im3::gate_swing {extremes bias} {
    set swing ""
    foreach name {p_max p_min n_max n_min} {
        if {![dict exists $extremes $name]} { error "im3::gate_swing: no $name" }
        set value [dict get $extremes $name]
        foreach number [list $value $bias] {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $number]} {
                error "im3::gate_swing: '$number' is not a voltage"
            }
        }
        set excursion [expr {abs($value - $bias)}]
        if {$swing eq "" || $excursion > $swing} { set swing $excursion }
    }
    if {[dict get $extremes p_max] < [dict get $extremes p_min] || [dict get $extremes n_max] < [dict get $extremes n_min]} {
        error "im3::gate_swing: a side's maximum lies below its minimum"
    }
    return $swing
}

# Lines near the IF that show the separation's floor: within count lines of the
# IF, neither the IF nor the product, and reached by no term a LO + b RF1 + c RF2
# of order max_order or less that the separation keeps, that is, whose phasor
# turns otherwise than the IF's in the second run
proc ::im3::floor_lines {plan separation {count 10} {max_order 9}} {
    variable line
    set lo [im3::lines im3::floor_lines [dict get $plan lo]]
    set rf [concat [lmap frequency [dict get $plan rf] {im3::lines im3::floor_lines $frequency}] 0]
    lassign $rf rf1 rf2
    set if_line [expr {round([dict get $plan if] / $line)}]
    set product_line [expr {round([dict get $plan product] / $line)}]
    set tone [dict get $separation tone]
    set phase [dict get $separation phase]
    set ki [dict get $separation ki]

    # lines reached by a kept term, as positive frequencies
    set kept [dict create]
    for {set a -$max_order} {$a <= $max_order} {incr a} {
        for {set b -$max_order} {$b <= $max_order} {incr b} {
            for {set c -$max_order} {$c <= $max_order} {incr c} {
                if {abs($a) + abs($b) + abs($c) > $max_order || ($rf2 == 0 && $c != 0)} { continue }
                set target [expr {$a * $lo + $b * $rf1 + $c * $rf2}]
                if {$target <= 0} { continue }
                set order_in_tone [expr {$tone == 1 ? $b : $c}]
                if {(($order_in_tone - $ki) * $phase) % 360 != 0} { dict set kept $target 1 }
            }
        }
    }
    set lines {}
    for {set offset -$count} {$offset <= $count} {incr offset} {
        set candidate [expr {$if_line + $offset}]
        if {$candidate == $if_line || $candidate == $product_line || [dict exists $kept $candidate]} { continue }
        lappend lines [expr {$candidate * $line}]
    }
    if {[llength $lines] == 0} { error "im3::floor_lines: every line near the IF holds a kept term" }
    return $lines
}

# Lines of the terms a LO + b RF1 + c RF2 of order max_order or less from low to
# high, each as {frequency order terms}, in rising frequency. A line holds the
# terms of its lowest order, each {a b c} with a positive frequency.
proc ::im3::trace_lines {plan max_order low high} {
    variable line
    if {![string is integer -strict $max_order] || $max_order < 1} {
        error "im3::trace_lines: order '$max_order' is not a positive integer"
    }
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value < 0} {
            error "im3::trace_lines: '$value' is not a frequency in Hz"
        }
    }
    if {!($low <= $high)} { error "im3::trace_lines: $low to $high Hz is empty" }
    set lo [im3::lines im3::trace_lines [dict get $plan lo]]
    set rf [concat [lmap frequency [dict get $plan rf] {im3::lines im3::trace_lines $frequency}] 0]
    lassign $rf rf1 rf2
    set first [expr {int(ceil($low / $line - 1e-6))}]
    set last [expr {int(floor($high / $line + 1e-6))}]

    set found [dict create]
    for {set a -$max_order} {$a <= $max_order} {incr a} {
        for {set b -$max_order} {$b <= $max_order} {incr b} {
            for {set c -$max_order} {$c <= $max_order} {incr c} {
                set order [expr {abs($a) + abs($b) + abs($c)}]
                if {$order > $max_order || ($rf2 == 0 && $c != 0)} { continue }
                set target [expr {$a * $lo + $b * $rf1 + $c * $rf2}]
                if {$target <= 0 || $target < $first || $target > $last} { continue }
                if {![dict exists $found $target] || $order < [lindex [dict get $found $target] 0]} {
                    dict set found $target [list $order [list [list $a $b $c]]]
                } elseif {$order == [lindex [dict get $found $target] 0]} {
                    dict set found $target [list $order [concat [lindex [dict get $found $target] 1] [list [list $a $b $c]]]]
                }
            }
        }
    }
    set result {}
    foreach target [lsort -integer [dict keys $found]] {
        lassign [dict get $found $target] order terms
        lappend result [list [expr {$target * $line}] $order $terms]
    }
    if {![llength $result]} { error "im3::trace_lines: no term of order $max_order or less lies from $low to $high Hz" }
    return $result
}

# A term {a b c} written out, the tones with a positive order first: RF1-LO,
# 2LO-RF2, RF1+RF2-3LO; a case of one RF tone calls it RF
proc ::im3::term_name {term {tones 2}} {
    if {[llength $term] != 3} { error "im3::term_name: '$term' is not the orders of LO, RF1 and RF2" }
    foreach order $term {
        if {![string is integer -strict $order]} { error "im3::term_name: order '$order' is not an integer" }
    }
    if {$tones ni {1 2}} { error "im3::term_name: $tones RF tones, one or two are needed" }
    if {$tones == 1 && [lindex $term 2] != 0} { error "im3::term_name: the term takes RF2 in a case of one RF tone" }
    set names [expr {$tones == 1 ? {LO RF RF2} : {LO RF1 RF2}}]
    set positive ""
    set negative ""
    foreach order $term name $names {
        if {$order == 0} { continue }
        set magnitude [expr {abs($order) == 1 ? "" : abs($order)}]
        if {$order > 0} {
            append positive [expr {$positive eq "" ? "" : "+"}] $magnitude$name
        } else {
            append negative - $magnitude$name
        }
    }
    if {$positive eq ""} { error "im3::term_name: the term '$term' has no positive frequency" }
    return $positive$negative
}

# Lines near the IF that show a single run's floor: within count lines of the
# IF, neither the IF nor the product, and reached by no term a LO + b RF1 + c RF2
# of order max_order or less
proc ::im3::quiet_lines {plan {count 10} {max_order 9}} {
    variable line
    set if_line [expr {round([dict get $plan if] / $line)}]
    set low [expr {max(1, $if_line - $count) * $line}]
    set high [expr {($if_line + $count) * $line}]
    set reached [dict create]
    foreach entry [im3::trace_lines $plan $max_order $low $high] {
        dict set reached [expr {round([lindex $entry 0] / $line)}] 1
    }
    set product_line [expr {round([dict get $plan product] / $line)}]
    set lines {}
    for {set offset -$count} {$offset <= $count} {incr offset} {
        set candidate [expr {$if_line + $offset}]
        if {$candidate < 1 || $candidate == $if_line || $candidate == $product_line || [dict exists $reached $candidate]} { continue }
        lappend lines [expr {$candidate * $line}]
    }
    if {![llength $lines]} { error "im3::quiet_lines: every line near the IF holds a term of order $max_order or less" }
    return $lines
}

# Differential and common-mode phasors {dm cm} of a line from the two pins'
# phasors against VSS: dm = p - n, cm = (p + n) / 2
proc ::im3::modes {phasor_p phasor_n} {
    lassign [complex::check $phasor_p] p_re p_im
    lassign [complex::check $phasor_n] n_re n_im
    return [list [list [expr {$p_re - $n_re}] [expr {$p_im - $n_im}]] \
        [list [expr {($p_re + $n_re) / 2.0}] [expr {($p_im + $n_im) / 2.0}]]]
}

# EMF of a source behind resistance that gives a pin the voltage phasor v while
# the current phasor i flows into the pin: v + resistance * i
proc ::im3::emf {voltage current resistance} {
    lassign [complex::check $voltage] v_re v_im
    lassign [complex::check $current] i_re i_im
    if {![string is double -strict $resistance] || !($resistance > 0)} {
        error "im3::emf: '$resistance' is not a resistance in ohms"
    }
    return [list [expr {$v_re + $resistance * $i_re}] [expr {$v_im + $resistance * $i_im}]]
}

# ngspice sin() of a phasor in the convention of tone::phasor, re cos(wt) - im sin(wt),
# which is |z| sin(wt + arg z + 90 degrees)
proc ::im3::sine {phasor frequency} {
    lassign [complex::check $phasor] re im
    if {![string is double -strict $frequency] || !($frequency > 0)} {
        error "im3::sine: '$frequency' is not a frequency in Hz"
    }
    set degrees [expr {atan2($im, $re) * 180 / acos(-1) + 90}]
    return [format "sin(0 %.12g %.10g 0 0 %.12g)" [expr {hypot($re, $im)}] $frequency $degrees]
}

# Source at node behind resistance: a DC source of volts and one sine source for
# each line of lines ({frequency phasor}), in series to VSS, named from prefix
proc ::im3::source_chain {prefix node resistance volts lines} {
    meas::check_name im3::source_chain $prefix
    if {![regexp {^[A-Za-z0-9_.]+$} $node]} { error "im3::source_chain: '$node' is not a node name" }
    if {![string is double -strict $resistance] || !($resistance > 0)} {
        error "im3::source_chain: '$resistance' is not a resistance in ohms"
    }
    if {![string is double -strict $volts]} { error "im3::source_chain: '$volts' is not a DC level in volts" }
    set text "V${prefix}_dc ${prefix}_0 0 dc [format %.9g $volts]\n"
    set index 0
    foreach entry $lines {
        if {[llength $entry] != 2} { error "im3::source_chain: line '$entry' is not a {frequency phasor} pair" }
        lassign $entry frequency phasor
        set next [incr index]
        append text "V${prefix}_$next ${prefix}_$next ${prefix}_[expr {$next - 1}] dc 0 [im3::sine $phasor $frequency]\n"
    }
    append text "R${prefix} ${prefix}_$index $node [format %g $resistance]\n"
    return $text
}

# A line's share of the product from its phasor with every line (all) and with
# the line removed: the share (all - removed) and the product without the line
# in dBc against carrier, and the change of the product in dB
proc ::im3::share {all removed carrier} {
    lassign [complex::check $all] a_re a_im
    lassign [complex::check $removed] r_re r_im
    if {![string is double -strict $carrier] || !($carrier > 0)} {
        error "im3::share: '$carrier' is not a positive carrier amplitude"
    }
    set whole [expr {hypot($a_re, $a_im)}]
    set rest [expr {hypot($r_re, $r_im)}]
    set part [expr {hypot($a_re - $r_re, $a_im - $r_im)}]
    if {!($whole > 0) || !($rest > 0)} { error "im3::share: a product phasor is zero" }
    if {!($part > 0)} { error "im3::share: the two runs give the same product to the last digit" }
    return [dict create share_dbc [im3::dbc $part $carrier] removed_dbc [im3::dbc $rest $carrier] \
        change_db [expr {20 * log10($rest / $whole)}]]
}

# The count keys of levels (a dict of key and level in dB) with the highest
# levels, the highest first
proc ::im3::strongest {levels count} {
    if {![string is integer -strict $count] || $count < 1} { error "im3::strongest: '$count' is not a count of lines" }
    if {[dict size $levels] < $count} { error "im3::strongest: [dict size $levels] lines, $count are needed" }
    dict for {key level} $levels {
        if {![regexp "^${::meas::number}\$" $level]} { error "im3::strongest: the level of $key is '$level', not a number" }
    }
    set pairs [lsort -real -decreasing -index 1 [lmap {key level} $levels {list $key $level}]]
    return [lmap pair [lrange $pairs 0 $count-1] {lindex $pair 0}]
}
