# S-parameters, worst reflection and mu from ngspice's sp analysis of known networks

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root benches common.tcl]

# A case deck with the benches' ports and the given control lines after an sp run
proc sp_run {deck sweep control {input {p n}} {output {q r}} {edit {}}} {
    set text [string map $edit [read_text [file join $::case_root $deck]]]
    regsub {\n\.end\s*$} $text "" text
    append text "\n[bench::port_lines $input $output]\n.control\nsp $sweep\n$control\n.endc\n.end\n"
    set folder [run_text $deck $text]
    return [list $folder [read_text [file join $folder ngspice.log]]]
}

proc figures {deck sweep control names args} {
    lassign [sp_run $deck $sweep $control {*}$args] folder log
    return [meas::read $log $names]
}

# Value of a max or min over the band low to high
proc worst {deck sweep control name low high args} {
    lassign [sp_run $deck $sweep $control {*}$args] folder log
    return [meas::worst $log $name $low $high]
}

# reflection in dB of an impedance re + j im on 100 ohm
proc reflection_db {re im} {
    set numerator [expr {hypot($re - 100.0, $im)}]
    set denominator [expr {hypot($re + 100.0, $im)}]
    return [expr {20.0 * log10($numerator / $denominator)}]
}

set two_pi [expr {2.0 * acos(-1.0)}]

# 150 ohm on 100 ohm: S11 = (150 - 100) / (150 + 100) = 0.2, -13.98 dB

test sparam-1.1 {150 ohm load, worst S11 from 7 to 9 GHz and S11 at 8 GHz} -body {
    set values [figures diff_load_150.sp "lin 79 0.5e9 20e9" \
        "let s11_db = db(s_1_1)\nmeas sp worst max s11_db from=7e9 to=9e9\nmeas sp at_8g find s11_db at=8e9" \
        {worst at_8g}]
    list [dict get $values worst] [dict get $values at_8g]
} -match within -result {{-13.979 -13.979} 0.001}

test sparam-1.2 {S-parameters come back as complex lists, and a load above R0 reflects with a positive sign} -body {
    lassign [sp_run diff_load_150.sp "lin 79 0.5e9 20e9" [bench::sp_table load.dat]] folder
    set s [bench::sp_read [file join $folder load.dat]]
    list [llength [dict get $s frequency]] [lindex [dict get $s frequency] 30] [lindex [dict get $s s11] 0]
} -match within -result {{79 8e9 {0.2 0}} 1e-6}

# Worst in both orders: 150 ohm behind 0.5 nH reflects most at the top of the band,
# 150 ohm behind 0.5 pF at its bottom

test sparam-2.1 {worst reflection at the end of the band} -body {
    worst reactive_loads.sp "lin 79 0.5e9 20e9" \
        "let s11_db = db(s_1_1)\nmeas sp worst max s11_db from=7e9 to=9e9" worst 7e9 9e9
} -match within -result [list [reflection_db 150 [expr {$two_pi * 9e9 * 0.5e-9}]] 0.001]

test sparam-2.2 {worst reflection at the start of the band} -body {
    worst reactive_loads.sp "lin 79 0.5e9 20e9" \
        "let s22_db = db(s_2_2)\nmeas sp worst max s22_db from=7e9 to=9e9" worst 7e9 9e9
} -match within -result [list [reflection_db 150 [expr {-1.0 / ($two_pi * 7e9 * 0.5e-12)}]] 0.001]

test sparam-2.3 {the band's edges are inside it and the points beyond are not} -body {
    set values [figures reactive_loads.sp "lin 79 0.5e9 20e9" \
        "let s11_db = db(s_1_1)\nmeas sp low min s11_db from=7e9 to=9e9\nmeas sp high max s11_db from=7e9 to=9e9" \
        {low high}]
    list [dict get $values low] [dict get $values high]
} -match within -result [list [list [reflection_db 150 [expr {$two_pi * 7e9 * 0.5e-9}]] \
    [reflection_db 150 [expr {$two_pi * 9e9 * 0.5e-9}]]] 0.001]

# Pi pad of voltage ratio 1/2: S21 = S12 = 0.5 (-6.02 dB), S11 = S22 = 0, mu = 4

test sparam-3.1 {pad S21 at 8 GHz through meas, and both transmissions in phase} -body {
    lassign [sp_run pad_6db.sp "dec 5 0.1e9 50e9" \
        "meas sp s21_8g find vdb(s_2_1) at=8e9\n[bench::sp_table pad.dat]" {p1 n1} {p2 n2}] folder log
    set s [bench::sp_read [file join $folder pad.dat]]
    list [dict get [meas::read $log s21_8g] s21_8g] [lindex [dict get $s s21] 0] [lindex [dict get $s s12] end]
} -match within -result {{-6.0206 {0.5 0} {0.5 0}} 1e-4}

test sparam-3.2 {pad S11 and S22 below -40 dB} -body {
    lassign [sp_run pad_6db.sp "dec 5 0.1e9 50e9" [bench::sp_table pad.dat] {p1 n1} {p2 n2}] folder
    set s [bench::sp_read [file join $folder pad.dat]]
    set largest 0.0
    foreach s11 [dict get $s s11] s22 [dict get $s s22] {
        set largest [expr {max($largest, [complex::mag $s11], [complex::mag $s22])}]
    }
    expr {$largest < 0.01}
} -result 1

test sparam-3.3 {pad mu over 0.1 to 50 GHz} -body {
    worst pad_6db.sp "dec 40 0.1e9 50e9" [stability::mu_lines mu_min 0.1e9 50e9] mu_min 0.1e9 50e9 \
        {p1 n1} {p2 n2}
} -match within -result {4.0 1e-5}

# Least mu in both orders on bridged-T networks, mu = |1 + Z1 / 100|^2

proc bridged_mu {bridge f} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    if {$bridge == 1} {
        set re 100.0
        set im [expr {$w * 5e-9}]
    } else {
        # 100 ohm in parallel with 0.5 pF
        set x [expr {$w * 100.0 * 0.5e-12}]
        set re [expr {100.0 / (1.0 + $x * $x)}]
        set im [expr {-100.0 * $x / (1.0 + $x * $x)}]
    }
    return [expr {(1.0 + $re / 100.0) ** 2 + ($im / 100.0) ** 2}]
}

proc bridged_run {bridge} {
    worst bridged_t.sp "lin 10 1e9 10e9" [stability::mu_lines mu_min 1e9 10e9] mu_min 1e9 10e9 \
        {a 0} {b 0} [list ".param bridge=1" ".param bridge=$bridge"]
}

test sparam-4.1 {least mu at the start of the sweep} -body {
    bridged_run 1
} -match within -result [list [bridged_mu 1 1e9] 1e-4]

test sparam-4.2 {least mu at the end of the sweep} -body {
    bridged_run 2
} -match within -result [list [bridged_mu 2 10e9] 1e-4]

proc bridged_point {bridge} {
    lassign [sp_run bridged_t.sp "lin 10 1e9 10e9" [stability::mu_lines mu_min 1e9 10e9] \
        {a 0} {b 0} [list ".param bridge=1" ".param bridge=$bridge"]] folder log
    return [meas::worst_point $log mu_min 1e9 10e9]
}

test sparam-4.4 {least mu and its frequency at the start of the sweep} -body {
    bridged_point 1
} -match within -result [list [list [bridged_mu 1 1e9] 1e9] 1e-4]

test sparam-4.5 {least mu and its frequency at the end of the sweep} -body {
    bridged_point 2
} -match within -result [list [list [bridged_mu 2 10e9] 10e9] 1e-4]

test sparam-4.3 {the two networks differ, so neither answer is a constant} -body {
    list [expr {[bridged_mu 1 10e9] - [bridged_mu 1 1e9] > 5}] [expr {[bridged_mu 2 1e9] - [bridged_mu 2 10e9] > 2}]
} -result {1 1}

# Refused

test sparam-5.1 {mu over a reversed band} -body {
    stability::mu_lines mu_min 50e9 0.1e9
} -returnCodes error -result "stability::mu_lines: band 50e9 to 0.1e9 is empty or reversed"

test sparam-5.2 {mu under a name that ngspice cannot take} -body {
    stability::mu_lines {mu min} 0.1e9 50e9
} -returnCodes error -result "stability::mu_lines: 'mu min' is not a vector name"

test sparam-5.3 {a port with one node} -body {
    bench::port_lines {inp} {outp outn}
} -returnCodes error -result "bench: a port needs two nodes, not 'inp'"

test sparam-5.4 {a band that holds no point gives 0 at 0 in ngspice, which the reader refuses} -body {
    lassign [sp_run diff_load_150.sp "lin 79 0.5e9 20e9" \
        "let s11_db = db(s_1_1)\nmeas sp worst max s11_db from=7.1e9 to=7.2e9"] folder log
    list [dict get [meas::read $log worst] worst] [catch {meas::worst $log worst 7.1e9 7.2e9} message] $message
} -result {0.000000e+00 1 {meas::worst: worst was found at 0.000000e+00, outside 7.1e9 to 7.2e9}}

test sparam-5.5 {an sp table with a vector missing} -body {
    lassign [sp_run diff_load_150.sp "lin 79 0.5e9 20e9" \
        "set wr_singlescale\nset wr_vecnames\nwrdata load.dat s_1_1 s_2_1 s_1_2"] folder
    bench::sp_read [file join $folder load.dat]
} -returnCodes error -match glob -result "table::read: *load.dat: no column 's_2_2' in header*"

finish
