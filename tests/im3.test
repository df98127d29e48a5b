# Frequency plan, product levels and improvement of the im3 cases

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Frequency plan

test im3-1.1 {case 1 puts the IF at 8 GHz and 2 LO - RF at 8.05 GHz} -body {
    set plan [im3::case_plan 1]
    list [dict get $plan if] [dict get $plan product] [dict get $plan order]
} -match within -result {{8e9 8.05e9 3} 1}

test im3-1.2 {case 2 puts 2 LO - RF2 at 8.05 GHz} -body {
    set plan [im3::case_plan 2]
    list [dict get $plan if] [dict get $plan product] [dict get $plan order]
} -match within -result {{8e9 8.05e9 3} 1}

test im3-1.3 {case 3 puts RF2 - 2 LO at 7.95 GHz, below the IF} -body {
    set plan [im3::case_plan 3]
    list [dict get $plan if] [dict get $plan product] [dict get $plan order]
} -match within -result {{8e9 7.95e9 3} 1}

test im3-1.4 {the orders' signs may be flipped as a whole, the line is the same} -body {
    dict get [im3::plan 16.05e9 24.05e9 {-2 1 0}] product
} -match within -result {8.05e9 1}

test im3-1.5 {an order that moves the product 2 LO away is not the table's line} -body {
    dict get [im3::plan 16.05e9 24.05e9 {2 1 0}] product
} -match within -result {56.15e9 1}

test im3-2.1 {an RF tone off the 50 MHz grid fails} -body {
    im3::plan 16.05e9 24.06e9 {2 -1 0}
} -returnCodes error -result "im3::plan: 2.406e+10 Hz is not a multiple of 5e+07 Hz"

test im3-2.2 {a case without an RF tone fails} -body {
    im3::plan 16.05e9 {} {2 -1 0}
} -returnCodes error -result "im3::plan: 0 RF tones, one or two are needed"

test im3-2.3 {a product of RF2 in a case of one tone fails} -body {
    im3::plan 16.05e9 24.05e9 {2 0 -1}
} -returnCodes error -result "im3::plan: the product takes RF2 in a case of one RF tone"

test im3-2.4 {a product that is the IF itself fails} -body {
    im3::plan 16.05e9 24.05e9 {-1 1 0}
} -returnCodes error -result "im3::plan: the product falls on the IF line itself"

test im3-2.5 {a garbled order fails} -body {
    im3::plan 20e9 {28e9 31.95e9} {2 0 minus1}
} -returnCodes error -result "im3::plan: order 'minus1' is not an integer"

test im3-2.6 {a garbled LO fails} -body {
    im3::plan 20GHz {28e9 31.95e9} {2 0 -1}
} -returnCodes error -result "im3::plan: '20GHz' is not a positive frequency"

test im3-2.7 {a case that is not in the table fails} -body {
    im3::case_plan 4
} -returnCodes error -result "im3::case_plan: no case '4'"

# Window

test im3-3.1 {20 ns from 5 ns holds whole periods of the grid} -body {
    im3::check_window 5e-9 25e-9
} -result {}

test im3-3.2 {19 ns fails} -body {
    im3::check_window 5e-9 24e-9
} -returnCodes error -match glob -result "im3::check_window: 5e-9 to 24e-9 s is not a whole number of *"

test im3-3.3 {a reversed window fails} -body {
    im3::check_window 25e-9 5e-9
} -returnCodes error -match glob -result "im3::check_window: 25e-9 to 5e-9 s is not a whole number of *"

# Levels

test im3-4.1 {a hundredth of the carrier is -40 dBc, and half of that 6 dB lower} -body {
    list [im3::dbc 0.01 1.0] [im3::dbc 0.005 1.0]
} -match within -result {{-40 -46.0206} 1e-4}

test im3-4.2 {product and carrier swapped gives the opposite sign} -body {
    im3::dbc 1.0 0.01
} -match within -result {40 1e-9}

test im3-4.3 {a zero amplitude fails} -body {
    im3::dbc 0 0.1
} -returnCodes error -result "im3::dbc: '0' is not a positive amplitude"

test im3-4.4 {a garbled amplitude fails} -body {
    im3::dbc 0.01 nan
} -returnCodes error -result "im3::dbc: 'nan' is not a positive amplitude"

test im3-5.1 {a product 6 dB lower with the absorptive input is 6 dB of improvement} -body {
    im3::improvement -46 -40
} -match within -result {6 1e-12}

test im3-5.2 {the inputs swapped give the opposite sign} -body {
    im3::improvement -40 -46
} -match within -result {-6 1e-12}

test im3-5.3 {a missing level fails} -body {
    im3::improvement {} -40
} -returnCodes error -result "im3::improvement: '' is not a level in dBc"

test im3-5.4 {ceiling, port over the termination and the pair's own mixing, which sum to the improvement} -body {
    set figures [im3::against_termination -52.0 -55.8 -45.0 -49.8]
    list [dict get $figures ceiling] [dict get $figures port_over_termination] [dict get $figures pair_mixing] \
        [expr {[dict get $figures ceiling] - [dict get $figures port_over_termination] - [dict get $figures pair_mixing]}] \
        [im3::improvement -52.0 -45.0]
} -match within -result {{4.8 -6.0 3.8 7.0 7.0} 1e-9}

test im3-5.5 {the absorptive input's port and output swapped change the signs of its two terms} -body {
    set figures [im3::against_termination -55.8 -52.0 -45.0 -49.8]
    list [dict get $figures port_over_termination] [dict get $figures pair_mixing]
} -match within -result {{-2.2 -3.8} 1e-9}

test im3-5.6 {a missing termination figure fails} -body {
    im3::against_termination -52.0 -55.8 -45.0 {}
} -returnCodes error -result "im3::against_termination: '' is not a level in dBc"

# Projections of a run on its own uneven steps, put on a 0.5 ps grid first

proc tones {names} {
    set text [read_text [file join $::case_root im3_tones.sp]]
    set lines "linearize\n"
    foreach {name frequency} $names {
        append lines [tone::projection_lines $name v(outp,outn) $frequency 5e-9 25e-9] \n
    }
    regsub {\.endc} $text "$lines.endc" text
    set folder [run_text im3_tones.sp $text]
    return [read_text [file join $folder ngspice.log]]
}

test im3-6.1 {the lines at 8.05 and 7.95 GHz read 40 and 30.46 dB below the IF beside a 16.05 GHz tone three times larger} -body {
    set log [tones {if 8e9 upper 8.05e9 lower 7.95e9}]
    list [im3::dbc_from_log $log if upper] [im3::dbc_from_log $log if lower]
} -match within -result {{-40 -30.4576} 0.02}

test im3-6.2 {a product that the log does not hold fails} -body {
    im3::dbc_from_log [tones {if 8e9}] if upper
} -returnCodes error -match glob -result "meas::read: the log holds 0 results named upper_vcos_area, not one"

# Model cards

test im3-7.1 {the conventional card sets its fields and keeps the others} -body {
    im3::card ".model amp inabsorb lin=250p rzl=48.5 lzl=700p gm_cal=0.05" {rzl 10000 lzl 0}
} -result ".model amp inabsorb lin=250p rzl=10000 lzl=0 gm_cal=0.05"

test im3-7.2 {a field that the card does not hold fails} -body {
    im3::card ".model amp inabsorb lin=250p rzl=48.5" {rlzl 0}
} -returnCodes error -result "im3::card: the card sets no rlzl"

test im3-7.3 {a line that is no .model fails} -body {
    im3::card "Namp a b c d amp code=11" {rzl 10000}
} -returnCodes error -match glob -result "im3::card: * is not a .model line"

# Copies of identical units

set units {.subckt unit d g s well
XM1 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM2 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM3 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1 ; third
XM4 d g s well sg13_lv_pmos w=12u l=0.13u ng=2 rfmode=1
XM5 d s g well sg13_lv_pmos
+ w=12u l=0.13u ng=3 rfmode=1
.ends unit
XMtop d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1}

test im3-8.1 {three instances that differ in their name alone become one of m=3, the others stay} -body {
    lassign [im3::join_copies $units] text joined
    list $joined [regexp -all -line {^XM} $text] [regexp -line {^XM1 .* ng=3 rfmode=1 m=3$} $text] \
        [regexp -line {^XM4 .*ng=2 rfmode=1$} $text] [regexp -line {^XM5 d s g } $text] [regexp -line {^XMtop .*rfmode=1$} $text]
} -result {{{unit XM1 3}} 4 1 1 1 1}

test im3-8.2 {a text without copies comes back with nothing joined} -body {
    lassign [im3::join_copies ".subckt unit d g s\nXM1 d g s s sg13_lv_nmos w=1u l=0.13u\n.ends unit"] text joined
    list $text $joined
} -result {{.subckt unit d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
.ends unit} {}}

test im3-8.3 {an instance that already carries m fails} -body {
    im3::join_copies ".subckt unit d g s\nXM1 d g s s sg13_lv_nmos w=1u m=2\nXM2 d g s s sg13_lv_nmos w=1u m=2\n.ends unit"
} -returnCodes error -result "im3::join_copies: XM1 of unit already carries m"


# Separation of the product from the IF's skirt

proc turned {z order phase} {
    set angle [expr {$phase * acos(-1) / 180.0 * $order}]
    lassign $z re im
    return [list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]]
}

# a product p and a skirt s on one line, in the two runs of a case
proc two_runs {case p s} {
    set separation [im3::separation [im3::case_plan $case]]
    set phase [dict get $separation phase]
    set first [list [expr {[lindex $p 0] + [lindex $s 0]}] [expr {[lindex $p 1] + [lindex $s 1]}]]
    set tp [turned $p [dict get $separation kp] $phase]
    set ts [turned $s [dict get $separation ki] $phase]
    set second [list [expr {[lindex $tp 0] + [lindex $ts 0]}] [expr {[lindex $tp 1] + [lindex $ts 1]}]]
    return [list $first $second $separation]
}

test im3-10.1 {case 1 turns RF1 by 90 degrees; the product turns back, the IF forward} -body {
    set separation [im3::separation [im3::case_plan 1]]
    list [dict get $separation tone] [dict get $separation phase] [dict get $separation kp] [dict get $separation ki]
} -result {1 90 -1 1}

test im3-10.2 {cases 2 and 3 turn RF2 by 180 degrees, which the IF does not hold} -body {
    list [dict get [im3::separation [im3::case_plan 2]] kp] [dict get [im3::separation [im3::case_plan 3]] kp] \
        [dict get [im3::separation [im3::case_plan 3]] ki] [dict get [im3::separation [im3::case_plan 3]] tone]
} -result {-1 1 0 2}

test im3-10.3 {a product 1000 times under a skirt comes out exactly in every case} -body {
    set result {}
    foreach case {1 2 3} {
        lassign [two_runs $case {1e-6 -2e-6} {1e-3 4e-4}] first second separation
        lappend result {*}[im3::separate $first $second $separation]
    }
    set result
} -match within -result {{1e-6 -2e-6 1e-6 -2e-6 1e-6 -2e-6} 1e-12}

test im3-10.4 {the runs swapped give another phasor, not the product} -body {
    lassign [two_runs 1 {1e-6 -2e-6} {1e-3 4e-4}] first second separation
    expr {abs([lindex [im3::separate $second $first $separation] 0] - 1e-6) > 1e-4}
} -result 1

test im3-10.5 {a skirt alone separates to nothing} -body {
    lassign [two_runs 2 {0 0} {3e-3 -1e-3}] first second separation
    im3::separate $first $second $separation
} -match within -result {{0 0} 1e-15}

test im3-10.6 {a phase that turns both alike fails} -body {
    im3::turns {phase 360 kp -1 ki 0}
} -returnCodes error -result "im3::turns: a phase of 360 degrees turns the product and the IF alike"

test im3-10.7 {a garbled phasor fails} -body {
    im3::separate {1e-3} {0 0} [im3::separation [im3::case_plan 2]]
} -returnCodes error -result "complex: '1e-3' is not a {re im} pair of numbers"

# Floor lines of the separation

proc has_line {lines ghz} {
    expr {[lsearch -exact [lmap f $lines {expr {round($f / 50e6)}}] [expr {round($ghz * 20)}]] >= 0}
}

test im3-11.1 {case 2: 7.5 GHz holds only even orders of RF2, 7.95 GHz the kept term -4 LO + 2 RF1 + RF2} -body {
    set plan [im3::case_plan 2]
    set lines [im3::floor_lines $plan [im3::separation $plan]]
    list [has_line $lines 7.5] [has_line $lines 7.95] [has_line $lines 8] [has_line $lines 8.05]
} -result {1 0 0 0}

test im3-11.2 {case 3: 8.05 GHz holds 2 RF1 - RF2, so it is no floor line} -body {
    set plan [im3::case_plan 3]
    has_line [im3::floor_lines $plan [im3::separation $plan]] 8.05
} -result 0

test im3-11.3 {case 1: 7.95 GHz holds 3 RF - 4 LO, which turns like the product} -body {
    set plan [im3::case_plan 1]
    set lines [im3::floor_lines $plan [im3::separation $plan]]
    list [has_line $lines 7.95] [expr {[llength $lines] > 0}]
} -result {0 1}

test im3-11.4 {a frequency off the grid fails} -body {
    im3::floor_lines [dict create lo 16.01e9 rf 24.05e9 if 8e9 product 8.05e9] {tone 1 phase 90 kp -1 ki 1}
} -returnCodes error -result "im3::floor_lines: 1.601e+10 Hz is not a multiple of 5e+07 Hz"

# The LO unbalanced by one phase's load, and the balance read at the gates

set ring {.subckt mixer_top rfp rfn lop lon ifp ifn vdd vss
Xlo lop lon vss lo_p lo_n gate_bias transformer lp=400p
Xcell ra rb lo_p lo_n gate_bias if_sw_p if_sw_n ifp ifn vdd vss mixer
.ends mixer_top
.subckt mixer ra rb lo_p lo_n gate_bias if_sw_p if_sw_n ifp ifn vdd vss
Xsw3 ra lo_n if_sw_n well mixer_switch
.ends mixer}

test im3-9.1 {the capacitor goes into the subcircuit mixer_top just before its .ends, and nowhere else} -body {
    set lines [split [im3::unbalance_lo $ring 20e-15] \n]
    list [llength $lines] [lindex $lines 3] [lindex $lines 4]
} -result {8 {Cunbalance lo_n vss 2e-14 ; LO phase n loaded to unbalance the LO} {.ends mixer_top}}

test im3-9.2 {a text without the subcircuit mixer_top fails, though the drawn cell has lo_n as a port} -body {
    im3::unbalance_lo [string map {"subckt mixer_top " "subckt mixer2 "} $ring] 20e-15
} -returnCodes error -result "im3::unbalance_lo: the text holds no subcircuit mixer_top with an inner node lo_n"

test im3-9.3 {a mixer whose instances do not join lo_n fails} -body {
    im3::unbalance_lo [string map {" lo_n " " lo_x "} $ring] 20e-15
} -returnCodes error -result "im3::unbalance_lo: no instance of the subcircuit mixer_top joins lo_n"

test im3-9.4 {a capacitance of 20 nF or a garbled one fails} -body {
    list [catch {im3::unbalance_lo $ring 20e-9} a] [catch {im3::unbalance_lo $ring 20f} b] $a
} -result {1 1 {im3::unbalance_lo: '20e-9' is not a capacitance from 0 to 1 pF}}

test im3-9.5 {phase p puts the capacitor on lo_p, and a mixer without lo_p fails} -body {
    set lines [split [im3::unbalance_lo $ring 20e-15 p] \n]
    list [lindex $lines 3] [catch {im3::unbalance_lo [string map {" lo_p " " lo_x "} $ring] 20e-15 p} message] $message
} -result {{Cunbalance lo_p vss 2e-14 ; LO phase p loaded to unbalance the LO} 1 {im3::unbalance_lo: no instance of the subcircuit mixer_top joins lo_p}}

test im3-9.6 {an LO phase other than n or p fails} -body {
    im3::unbalance_lo $ring 20e-15 q
} -returnCodes error -result "im3::unbalance_lo: the LO phase is 'q', not n or p"

proc polar {magnitude degrees} {
    set angle [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

test im3-9.5 {phases in exact antiphase are balanced} -body {
    lmap value [im3::balance [polar 0.46 30] [polar 0.46 210]] { format %.6f $value }
} -result {0.000000 0.000000}

test im3-9.6 {phase n twice as large and 3 degrees late reads 6.02 dB and -3 degrees} -body {
    lmap value [im3::balance [polar 0.4 10] [polar 0.8 187]] { format %.3f $value }
} -result {6.021 -3.000}

test im3-9.7 {the phases swapped give the opposite signs} -body {
    lmap value [im3::balance [polar 0.8 187] [polar 0.4 10]] { format %.3f $value }
} -result {-6.021 3.000}

test im3-9.8 {a zero or garbled phase fails} -body {
    list [catch {im3::balance {0 0} {0.4 0}} a] $a [catch {im3::balance {0.4} {0.4 0}}]
} -result {1 {im3::balance: an LO phase is zero} 1}

# the pair's vgs swing in the model's cases

test im3-10.1 {the largest excursion is side n's minimum} -body {
    format %.4f [im3::gate_swing {p_max 0.705 p_min 0.687 n_max 0.704 n_min 0.681} 0.696]
} -result 0.0150

test im3-10.2 {the largest excursion is side p's maximum} -body {
    format %.4f [im3::gate_swing {p_max 0.711 p_min 0.687 n_max 0.704 n_min 0.690} 0.696]
} -result 0.0150

test im3-10.3 {the sides swapped give the same swing} -body {
    format %.4f [im3::gate_swing {p_max 0.704 p_min 0.690 n_max 0.711 n_min 0.687} 0.696]
} -result 0.0150

test im3-10.4 {a swing above the bias on both extremes counts from the bias} -body {
    format %.4f [im3::gate_swing {p_max 0.726 p_min 0.706 n_max 0.716 n_min 0.700} 0.696]
} -result 0.0300

test im3-10.5 {a missing extreme fails} -body {
    im3::gate_swing {p_max 0.705 p_min 0.687 n_max 0.704} 0.696
} -returnCodes error -result {im3::gate_swing: no n_min}

test im3-10.6 {a garbled extreme or bias fails} -body {
    list [catch {im3::gate_swing {p_max nan p_min 0.687 n_max 0.704 n_min 0.681} 0.696} a] $a \
        [catch {im3::gate_swing {p_max 0.705 p_min 0.687 n_max 0.704 n_min 0.681} x}]
} -result {1 {im3::gate_swing: 'nan' is not a voltage} 1}

test im3-10.7 {extremes swapped within a side fail} -body {
    im3::gate_swing {p_max 0.687 p_min 0.705 n_max 0.704 n_min 0.681} 0.696
} -returnCodes error -result {im3::gate_swing: a side's maximum lies below its minimum}

# Lines traced at the amplifier's pins

proc traced_at {lines ghz} {
    foreach entry $lines {
        if {round([lindex $entry 0] / 50e6) == round($ghz * 20)} { return [lrange $entry 1 end] }
    }
    return ""
}

test im3-12.1 {case 1 to the fifth order: 16 lines from 0.05 to 60 GHz, rising, 3 LO - 2 RF at 50 MHz first} -body {
    set lines [im3::trace_lines [im3::case_plan 1] 5 0.05e9 60e9]
    set frequencies [lmap entry $lines {lindex $entry 0}]
    list [llength $lines] [expr {$frequencies eq [lsort -real $frequencies]}] [lindex $frequencies 0] \
        [lrange [lindex $lines 0] 1 end] [lindex $frequencies end] [lrange [lindex $lines end] 1 end]
} -result {16 1 50000000.0 {5 {{3 -2 0}}} 56150000000.0 {3 {{2 1 0}}}}

test im3-12.2 {case 1: the IF and the product carry their own terms, the LO is order 1, and 40.1 GHz is RF + LO} -body {
    set lines [im3::trace_lines [im3::case_plan 1] 5 0.05e9 60e9]
    list [traced_at $lines 8] [traced_at $lines 8.05] [traced_at $lines 16.05] [traced_at $lines 40.1]
} -result {{2 {{-1 1 0}}} {3 {{2 -1 0}}} {1 {{1 0 0}}} {2 {{1 1 0}}}}

test im3-12.3 {an order of 4 leaves out the fifth-order lines, and case 2's 3 LO at 60 GHz is kept as the band's end} -body {
    set four [im3::trace_lines [im3::case_plan 1] 4 0.05e9 60e9]
    set two [im3::trace_lines [im3::case_plan 2] 5 0.05e9 60e9]
    list [llength $four] [traced_at $four 0.05] [traced_at $two 60]
} -result {13 {} {3 {{3 0 0}}}}

test im3-12.4 {a line that two terms of one order reach carries both} -body {
    # LO on line 1 and RF on line 3: RF - LO and 2 LO both reach line 2 at order 2
    traced_at [im3::trace_lines [im3::plan 50e6 150e6 {2 -1 0}] 2 0.05e9 0.1e9] 0.1
} -result {2 {{-1 1 0} {2 0 0}}}

test im3-12.5 {a garbled order or band fails} -body {
    list [catch {im3::trace_lines [im3::case_plan 1] five 0.05e9 60e9} a] $a \
        [catch {im3::trace_lines [im3::case_plan 1] 5 60e9 0.05e9} b] $b
} -result {1 {im3::trace_lines: order 'five' is not a positive integer} 1 {im3::trace_lines: 60e9 to 0.05e9 Hz is empty}}

test im3-12.6 {terms are written with their positive tones first} -body {
    list [im3::term_name {-1 1 0} 1] [im3::term_name {2 0 -1}] [im3::term_name {-3 1 1}] [im3::term_name {1 0 0} 1]
} -result {RF-LO 2LO-RF2 RF1+RF2-3LO LO}

test im3-12.7 {a term with no positive frequency or of RF2 in a case of one tone fails} -body {
    list [catch {im3::term_name {-1 0 0}} a] $a [catch {im3::term_name {1 0 1} 1} b] $b
} -result {1 {im3::term_name: the term '-1 0 0' has no positive frequency} 1 {im3::term_name: the term takes RF2 in a case of one RF tone}}

test im3-12.8 {case 1's quiet lines leave out 7.95 (3 RF - 4 LO), 8.0, 8.05 and 8.1 GHz (5 LO - 3 RF)} -body {
    set lines [im3::quiet_lines [im3::case_plan 1]]
    list [llength $lines] [has_line $lines 7.9] [has_line $lines 7.95] [has_line $lines 8] [has_line $lines 8.05] \
        [has_line $lines 8.1] [has_line $lines 8.15]
} -result {17 1 0 0 0 0 1}

test im3-12.9 {a case whose every near line holds a term has no quiet line and fails} -body {
    im3::quiet_lines [im3::plan 50e6 450e6 {2 -1 0}] 2 9
} -returnCodes error -result "im3::quiet_lines: every line near the IF holds a term of order 9 or less"

# Modes, sources and shares of the trace

test im3-13.1 {pins of 0.3 and -0.1 V give 0.4 V differential and 0.1 V common mode} -body {
    im3::modes {0.3 0.02} {-0.1 0.02}
} -match within -result {{{0.4 0} {0.1 0.02}} 1e-12}

test im3-13.2 {the pins swapped turn the differential part over and keep the common mode} -body {
    im3::modes {-0.1 0.02} {0.3 0.02}
} -match within -result {{{-0.4 0} {0.1 0.02}} 1e-12}

test im3-13.3 {0.1 V at a pin taking 1 mA needs 0.15 V behind 50 ohm; current out of the pin needs 0.05 V} -body {
    list [im3::emf {0.1 0.02} {1e-3 -4e-4} 50] [im3::emf {0.1 0.02} {-1e-3 4e-4} 50]
} -match within -result {{{0.15 0} {0.05 0.04}} 1e-12}

test im3-13.4 {a garbled phasor or resistance fails} -body {
    list [catch {im3::emf {0.1} {0 0} 50} a] $a [catch {im3::emf {0.1 0} {0 0} -50} b] $b
} -result {1 {complex: '0.1' is not a {re im} pair of numbers} 1 {im3::emf: '-50' is not a resistance in ohms}}

# value of an ngspice sin() at t
proc sine_at {wave t} {
    regexp {^sin\(0 (\S+) (\S+) 0 0 (\S+)\)$} $wave -> amplitude frequency degrees
    expr {$amplitude * sin(2 * acos(-1) * $frequency * $t + $degrees * acos(-1) / 180)}
}

test im3-13.5 {the sine of a phasor is re cos(wt) - im sin(wt) in every quadrant} -body {
    set errors {}
    foreach phasor {{0.3 0.1} {-0.2 0.05} {-0.1 -0.4} {0.25 -0.3}} {
        lassign $phasor re im
        set wave [im3::sine $phasor 8.05e9]
        foreach t {0 13e-12 47e-12 101e-12} {
            set omega [expr {2 * acos(-1) * 8.05e9 * $t}]
            lappend errors [expr {[sine_at $wave $t] - ($re * cos($omega) - $im * sin($omega))}]
        }
    }
    set errors
} -match within -result {{0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} 1e-9}

test im3-13.6 {a cosine's sine is turned by 90 degrees, a negative sine's by 180} -body {
    list [im3::sine {1 0} 1e9] [im3::sine {0 1} 1e9]
} -result {{sin(0 1 1000000000 0 0 90)} {sin(0 1 1000000000 0 0 180)}}

test im3-13.7 {a source chain is the DC source, one sine a line and the resistor to the node} -body {
    split [string trim [im3::source_chain drive_p inp 50 0.75 {{8e9 {0.01 0}} {16.05e9 {0 0.002}}}]] \n
} -result {{Vdrive_p_dc drive_p_0 0 dc 0.75} {Vdrive_p_1 drive_p_1 drive_p_0 dc 0 sin(0 0.01 8000000000 0 0 90)} {Vdrive_p_2 drive_p_2 drive_p_1 dc 0 sin(0 0.002 1.605e+10 0 0 180)} {Rdrive_p drive_p_2 inp 50}}

test im3-13.8 {a line that is no frequency and phasor pair fails} -body {
    im3::source_chain drive_p inp 50 0.75 {{8e9 0.01 0}}
} -returnCodes error -result "im3::source_chain: line '8e9 0.01 0' is not a {frequency phasor} pair"

# A pin driven by a source chain into 100 ohm, projected as the trace's pins are
proc driven_pin {lines} {
    set text "Source chain into 100 ohm through a sense source\n"
    append text [im3::source_chain drive_p pin 50 0.7 $lines]
    append text "Vsense_p pin load 0\nRload load 0 100\n.control\nsave v(pin) i(vsense_p)\n"
    append text "tran 0.5p 2n 1n 0.5p\nlinearize\n"
    append text "meas tran pin_vdc avg v(pin) from=1e-9 to=2e-9\n"
    foreach entry $lines {
        set index [expr {round([lindex $entry 0] / 1e9)}]
        append text [tone::projection_lines pin_v$index v(pin) [lindex $entry 0] 1e-9 2e-9] \n
        append text [tone::projection_lines pin_i$index i(vsense_p) [lindex $entry 0] 1e-9 2e-9] \n
    }
    append text ".endc\n.end\n"
    set folder [run_text driven_pin.sp $text]
    return [read_text [file join $folder ngspice.log]]
}

test im3-13.9 {a pin driven from a source chain into 100 ohm gives back each EMF from V + 50 I, and two thirds of it as V} -body {
    set lines {{8e9 {0.2 0.1}} {16e9 {-0.05 0.12}}}
    set log [driven_pin $lines]
    set result [list [expr {[dict get [meas::read $log pin_vdc] pin_vdc] / 0.7}]]
    foreach entry $lines {
        set index [expr {round([lindex $entry 0] / 1e9)}]
        set voltage [tone::phasor $log pin_v$index]
        set emf [im3::emf $voltage [tone::phasor $log pin_i$index] 50]
        lappend result {*}[lmap value $emf given [lindex $entry 1] { expr {$value - $given} }]
        lappend result {*}[lmap value $voltage given [lindex $entry 1] { expr {$value - 2.0 / 3 * $given} }]
    }
    set result
} -match within -result {{0.6666667 0 0 0 0 0 0 0 0} 2e-4}

test im3-13.10 {half the product removed: its share and the rest at -66.02 dBc, 6.02 dB lower} -body {
    set share [im3::share {1e-3 0} {0.5e-3 0} 1.0]
    list [dict get $share share_dbc] [dict get $share removed_dbc] [dict get $share change_db]
} -match within -result {{-66.0206 -66.0206 -6.0206} 1e-4}

test im3-13.11 {a rest of the opposite sign makes the share 1.5 times the product} -body {
    set share [im3::share {1e-3 0} {-0.5e-3 0} 1.0]
    list [dict get $share share_dbc] [dict get $share change_db]
} -match within -result {{-56.4782 -6.0206} 1e-4}

test im3-13.12 {a rest at right angles: the share is the vector difference} -body {
    dict get [im3::share {1e-3 0} {0 1e-3} 0.1] share_dbc
} -match within -result {-36.9897 1e-4}

test im3-13.13 {two equal products, a zero carrier or a garbled phasor fail} -body {
    list [catch {im3::share {1e-3 0} {1e-3 0} 1.0} a] $a [catch {im3::share {1e-3 0} {0.5e-3 0} 0} b] $b \
        [catch {im3::share {1e-3} {0.5e-3 0} 1.0}]
} -result {1 {im3::share: the two runs give the same product to the last digit} 1 {im3::share: '0' is not a positive carrier amplitude} 1}

test im3-13.14 {the strongest lines come highest first, in either order of the dict} -body {
    list [im3::strongest {321 -12.5 481 -30.1 642 -8.2 800 -40} 2] [im3::strongest {800 -40 642 -8.2 481 -30.1 321 -12.5} 2]
} -result {{642 321} {642 321}}

test im3-13.15 {too few lines or a garbled level fail} -body {
    list [catch {im3::strongest {321 -12.5} 3} a] $a [catch {im3::strongest {321 -12.5 481 nan} 1} b] $b
} -result {1 {im3::strongest: 1 lines, 3 are needed} 1 {im3::strongest: the level of 481 is 'nan', not a number}}


finish
