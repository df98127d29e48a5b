# tone::check_sampling on records as a transient gives them

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Times of an 8 GHz record at a fortieth of a period, drawn between 0.25 and 1.75 of it (seeded)
proc uneven_times {seed} {
    set step [expr {1.0 / 8e9 / 40.0}]
    expr {srand($seed)}
    set times {}
    for {set t 0.0} {$t <= 3e-9} {set t [expr {$t + $step * (0.25 + 1.5 * rand())}]} {
        lappend times $t
    }
    return $times
}

proc even_times {step} {
    set times {}
    for {set index 0} {$index * $step <= 3e-9} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

test tone-1.1 {uneven steps of about a fortieth of a period pass} -body {
    tone::check_sampling [uneven_times 11] 8e9 0.1e-9 2.6e-9
} -result {}

test tone-1.2 {the steps of the transient in tone_tran.sp pass} -body {
    set folder [cached_run tone_tran.sp]
    set record [table::read [file join $folder tone.dat] {time v(full)}]
    tone::check_sampling [dict get $record time] 8e9 0.5e-9 2.9e-9
} -result {}

# Refused

test tone-2.1 {12.5 points per period} -body {
    tone::check_sampling [even_times 1e-11] 8e9 0.1e-9 2.6e-9
} -returnCodes error -match glob -result "tone::check_sampling: 12.* points per period in the window, at least 20 are needed"

test tone-2.2 {twice the rate at 16 GHz is too few for 16 GHz} -body {
    list [catch {tone::check_sampling [even_times 5e-12] 8e9 0.1e-9 2.6e-9}] \
        [catch {tone::check_sampling [even_times 5e-12] 16e9 0.1e-9 2.6e-9}]
} -result {0 1}

test tone-2.3 {one long step inside the window} -body {
    set times {}
    foreach t [uneven_times 11] {
        if {$t < 1.0e-9 || $t > 1.05e-9} { lappend times $t }
    }
    tone::check_sampling $times 8e9 0.1e-9 2.6e-9
} -returnCodes error -match glob -result "tone::check_sampling: a step of * is longer than 0.1 of a period"

test tone-2.4 {window outside the record} -body {
    tone::check_sampling [uneven_times 11] 8e9 0.1e-9 3.5e-9
} -returnCodes error -match glob -result "tone::check_sampling: window 0.1e-9 to 3.5e-9 lies outside the record*"

test tone-2.5 {times that fall} -body {
    tone::check_sampling {0 1e-12 0.5e-12 2e-12} 8e9 0 2e-12
} -returnCodes error -result "tone::check_sampling: time falls at 0.5e-12"

test tone-2.6 {a frequency that is not positive} -body {
    tone::check_sampling [uneven_times 11] 0 0.1e-9 2.6e-9
} -returnCodes error -result "tone::check_sampling: frequency is '0', must be positive"

# The chain deck's own tone lines on a tone of known amplitude

# The lines of benches/chain.sp from the tone's vout to the printed gain
proc chain_tone_lines {} {
    set text [read_text [file join $::project_root benches chain.sp]]
    if {![regexp {\n(let vout = .*\nprint tone_gain_db)\n} $text -> lines]} {
        error "benches/chain.sp holds no tone lines from vout to tone_gain_db"
    }
    return $lines
}

proc chain_tone {amplitude} {
    set text [string map [list ".param amplitude=0.15" ".param amplitude=$amplitude"] \
        [read_text [file join $::case_root chain_tone.sp]]]
    regsub {\n\.endc} $text "\n[chain_tone_lines]\n.endc" text
    set folder [run_text chain_tone.sp $text]
    return [meas::read [read_text [file join $folder ngspice.log]] {tone_mv tone_gain_db}]
}

test tone-3.1 {a 0.3 V differential tone from an emf of 0.1 V is 300 mV and 15.56 dB} -body {
    set figures [chain_tone 0.15]
    list [dict get $figures tone_mv] [dict get $figures tone_gain_db]
} -match within -result {{300.0 15.563} 0.03}

test tone-3.2 {half the amplitude gives half and 6.02 dB less} -body {
    set figures [chain_tone 0.075]
    list [dict get $figures tone_mv] [dict get $figures tone_gain_db]
} -match within -result {{150.0 9.542} 0.015}


# The projection lines on two tones of known amplitude

proc projection {lines names} {
    set text [read_text [file join $::case_root tone_projection.sp]]
    regsub {\n\.endc} $text "\n$lines\n.endc" text
    set folder [run_text tone_projection.sp $text]
    return [meas::read [read_text [file join $folder ngspice.log]] $names]
}

test tone-4.1 {0.3 V at 8 GHz and 0.15 V at 8.15 GHz, read apart} -body {
    set lines [tone::projection_lines main v(outp,outn) 8e9 4e-9 24e-9]
    append lines \n [tone::projection_lines side v(outp,outn) 8.15e9 4e-9 24e-9]
    set figures [projection $lines [concat [tone::projection_names main] [tone::projection_names side]]]
    list [dict get $figures main] [dict get $figures side]
} -match within -result {{0.3 0.15} 0.0015}

test tone-4.7 {phasors of the 0.3 V sine at 8 GHz and of its 20 ps RC, on uneven steps} -body {
    set lines [tone::projection_lines main v(outp,outn) 8e9 4e-9 24e-9]
    append lines \n [tone::projection_lines filtered v(rcp) 8e9 4e-9 24e-9]
    set text [read_text [file join $::case_root tone_projection.sp]]
    regsub {\n\.endc} $text "\n$lines\n.endc" text
    set log [read_text [file join [run_text tone_projection.sp $text] ngspice.log]]
    list [tone::phasor $log main] [tone::phasor $log filtered]
} -match within -result {{{0.0 -0.3} {-0.0750 -0.0746}} 0.0008}

test tone-4.8 {a phasor of a tone that the log does not hold} -body {
    tone::phasor "main = 0.3\n" main
} -returnCodes error -match glob -result "meas::read: the log holds 0 results named main_vcos_area, not one"

test tone-4.2 {a window that lies outside the record stops ngspice} -body {
    projection [tone::projection_lines late v(outp,outn) 8e9 30e-9 40e-9] [tone::projection_names late]
} -returnCodes error -match glob -result "ngspice reported an error on tone_projection.sp: *"

test tone-4.3 {the area that such a window prints is refused} -body {
    meas::read "late_vcos_area      =  0.00000e+00 from=  nan to=  2.40000e-08\n" late_vcos_area
} -returnCodes error -match glob -result "meas::read: cannot read *"

test tone-4.4 {a reversed window} -body {
    tone::projection_lines main v(outp,outn) 8e9 24e-9 4e-9
} -returnCodes error -result "tone::projection_lines: window 24e-9 to 4e-9 is empty or reversed"

test tone-4.5 {a frequency that is not positive} -body {
    tone::projection_lines main v(outp,outn) -8e9 4e-9 24e-9
} -returnCodes error -result "tone::projection_lines: frequency is '-8e9', must be positive"

test tone-4.6 {a name that is not a vector name} -body {
    tone::projection_lines 2main v(outp,outn) 8e9 4e-9 24e-9
} -returnCodes error -result "tone::projection_lines: '2main' is not a vector name"

# tone::envelope and tone::step_db on records with a known amplitude

# 8 GHz tone of amplitude a0, a1 from t_step on, at the times given
proc stepped_tone {times a0 a1 t_step {phase 0.3}} {
    lmap t $times {
        expr {($t < $t_step ? $a0 : $a1) * cos(2 * acos(-1) * 8e9 * $t + $phase)}
    }
}

proc amplitudes {envelope} {
    lmap window $envelope { format %.3f [lindex $window 1] }
}

test tone-5.1 {a steady tone on uneven steps gives its amplitude in every window} -body {
    set times [uneven_times 5]
    amplitudes [tone::envelope $times [stepped_tone $times 0.3 0.3 1] 8e9 0.25e-9 2.75e-9 0.5e-9]
} -result {0.300 0.300 0.300 0.300 0.300}

test tone-5.2 {a step at a window's edge shows in the windows after it only} -body {
    set times [uneven_times 7]
    set envelope [tone::envelope $times [stepped_tone $times 0.3 0.33 1.25e-9 1.1] 8e9 0.25e-9 2.75e-9 0.5e-9]
    list [amplitudes $envelope] [lmap window $envelope { format %.2e [lindex $window 0] }]
} -result {{0.300 0.300 0.330 0.330 0.330} {5.00e-10 1.00e-09 1.50e-09 2.00e-09 2.50e-09}}

test tone-5.3 {a window of one period holds the amplitude as well} -body {
    set times [uneven_times 3]
    lsort -unique [amplitudes [tone::envelope $times [stepped_tone $times 0.2 0.2 1] 8e9 0.5e-9 1.5e-9 0.125e-9]]
} -result 0.200

test tone-5.4 {a step up and a step down give the same size with opposite signs} -body {
    set up {{1 0.3} {2 0.3} {3 0.33} {4 0.33}}
    set down {{1 0.33} {2 0.33} {3 0.3} {4 0.3}}
    list [format %.3f [lindex [tone::step_db $up 0 2 2.5 4] 0]] [format %.3f [lindex [tone::step_db $down 0 2 2.5 4] 0]]
} -result {0.828 -0.828}

test tone-5.5 {the larger change wins whichever comes first, and its time is given} -body {
    set reference {{1 1.0} {2 1.0}}
    set first [concat $reference {{3 1.0593} {4 0.8913} {5 1.0}}]
    set second [concat $reference {{3 0.8913} {4 1.0593} {5 1.0}}]
    lmap envelope [list $first $second] {
        lassign [tone::step_db $envelope 0 2 2.5 5] step middle
        list [format %.2f $step] $middle
    }
} -result {{-1.00 4} {-1.00 3}}

test tone-5.6 {the reference is the mean of its windows} -body {
    format %.3f [lindex [tone::step_db {{1 0.9} {2 1.1} {3 1.0}} 0 2 2.5 3] 0]
} -result 0.000

# Refused

test tone-6.1 {a sample that is not a number} -body {
    tone::envelope {0 1e-10 2e-10 3e-10} {0 x 0 0} 8e9 0 2.5e-10 1.25e-10
} -returnCodes error -result "tone::envelope: sample 'x' is not a number"

test tone-6.2 {unequal lengths} -body {
    tone::envelope {0 1e-10 2e-10} {0 0} 8e9 0 1.25e-10 1.25e-10
} -returnCodes error -result "tone::envelope: 2 values for 3 times"

test tone-6.3 {a span that is not whole periods} -body {
    set times [uneven_times 5]
    tone::envelope $times [stepped_tone $times 0.3 0.3 1] 8e9 0.25e-9 2.75e-9 0.2e-9
} -returnCodes error -match glob -result "tone::envelope: a span of 0.2e-9 s holds 1.6000 periods, not a whole number"

test tone-6.4 {a window outside the record} -body {
    set times [uneven_times 5]
    tone::envelope $times [stepped_tone $times 0.3 0.3 1] 8e9 0.25e-9 3.5e-9 0.5e-9
} -returnCodes error -match glob -result "tone::envelope: window 0.25e-9 to 3.5e-9 lies outside the record*"

test tone-6.5 {no reference window, and no window to judge} -body {
    list [catch {tone::step_db {{1 1.0} {2 1.0}} 3 4 0 2} first] $first \
        [catch {tone::step_db {{1 1.0} {2 1.0}} 0 2 3 4} second] $second
} -result {1 {tone::step_db: no window lies from 3 to 4} 1 {tone::step_db: no window lies from 3 to 4}}

test tone-6.6 {a window without a positive amplitude} -body {
    tone::step_db {{1 1.0} {2 0}} 0 2 0 2
} -returnCodes error -result "tone::step_db: window '2 0' is not a time and a positive amplitude"

finish
