# Noise figure in ngspice on a hot 3 dB pad, and the noise of the kit's rppd resistor

source [file join [file dirname [file normalize [info script]]] support.tcl]

# A matched pad of loss L at T has F = 1 + (L - 1) T / 290. With L = 2 and
# T = 378.15 K, F = 2.304 (3.62 dB). With the source at 378.15 K as well,
# the ratio of the total to the source's own noise is L (3.01 dB).
proc pad_run {which} {
    set folder [cached_run pad_3db_noise.sp]
    set record [table::read [file join $folder noise_$which.dat] \
        [list frequency inoise_spectrum onoise_spectrum onoise_rs$which]]
    dict set record log [read_text [file join $folder ngspice.log]]
    return $record
}

proc at_8g {record name} {
    band::at [dict get $record frequency] [dict get $record $name] 8e9
}

# The pad deck with the noise figure of both runs measured at 8 GHz, as the noise bench does
proc nf_run {} {
    set text [read_text [file join $::case_root pad_3db_noise.sp]]
    set lines {}
    foreach {plot which} {noise1 cold noise3 hot} {
        lappend lines "setplot $plot" [noise::nf_lines 50] \
            [noise::at_lines $plot "dec 5 1e9 20e9" [list [list nf_$which nf_db] [list share_$which source_share_pct]] 8e9]
    }
    regsub {\n\.endc} $text "\n[join $lines \n]\n.endc" text
    set folder [run_text pad_3db_noise.sp $text]
    return [meas::read [read_text [file join $folder ngspice.log]] {nf_cold share_cold nf_hot share_hot}]
}

test noise-1.1 {NF of the hot pad with its source at 290 K, and the source's share} -body {
    set figures [nf_run]
    list [dict get $figures nf_cold] [expr {[dict get $figures share_cold] / 100.0}]
} -match within -result [list [list 3.625 [expr {1.0 / 2.304}]] 0.002]

test noise-1.2 {the same pad with its source at 105 C gives L alone} -body {
    set record [pad_run hot]
    expr {20.0 * log10([at_8g $record onoise_spectrum] / [at_8g $record onoise_rshot])}
} -match within -result {3.010 0.02}

test noise-1.3 {the noise figure on the uncorrected bench is neither figure} -body {
    dict get [nf_run] nf_hot
} -match within -result {4.163 0.002}

test noise-1.4 {the source resistor really sits at 290 K} -body {
    # its noise referred to the input over its 4kTR at 290 K
    set record [pad_run cold]
    set gain [expr {[at_8g $record onoise_spectrum] / [at_8g $record inoise_spectrum]}]
    set density [expr {[at_8g $record onoise_rscold] / $gain}]
    expr {$density ** 2 / (4.0 * $::boltzmann * 290.0 * 50.0)}
} -match within -result {1.0 0.001}

test noise-1.5 {the noise run used the SPARSE solver} -body {
    regexp {Using SPARSE} [dict get [pad_run cold] log]
} -result 1

# rppd sized for 50 ohm, open-circuit density against 4kTR at 27 C

test noise-2.1 {rppd resistance read in the run} -body {
    set folder [cached_run rppd_noise.sp r3_cmc.osdi]
    set record [table::read [file join $folder rppd.dat] {frequency onoise_spectrum r_dc}]
    lindex [dict get $record r_dc] 0
} -match within -result {50.0 2.5}

test noise-2.2 {rppd noise is 4kTR within 5% from 1 MHz to 1 GHz} -body {
    set folder [cached_run rppd_noise.sp r3_cmc.osdi]
    set record [table::read [file join $folder rppd.dat] {frequency onoise_spectrum r_dc}]
    set worst 0.0
    foreach density [dict get $record onoise_spectrum] r [dict get $record r_dc] {
        set ratio [expr {$density ** 2 / (4.0 * $::boltzmann * 300.15 * $r)}]
        set worst [expr {max($worst, abs($ratio - 1.0))}]
    }
    set worst
} -match within -result {0.0 0.05}

# Procs alone

test noise-3.1 {the noise figure is taken against 4kTR at 290 K of the source resistance} -body {
    noise::nf_lines 100
} -result "let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290.0 * 100))\nlet source_share_pct = 100 / 10^(nf_db / 10)"

test noise-3.2 {zero and negative source resistance and text are refused} -body {
    list [catch {noise::nf_lines 0} one] $one [catch {noise::nf_lines -50} two] $two \
        [catch {noise::nf_lines nan} three] $three
} -result {1 {noise::nf_lines: r_source is '0', must be a positive number} 1 {noise::nf_lines: r_source is '-50', must be a positive number} 1 {noise::nf_lines: r_source is 'nan', must be a positive number}}

test noise-3.3 {a measure without its vector is refused} -body {
    noise::at_lines noise1 "lin 3 7.9e9 8.1e9" {nf_db} 8e9
} -returnCodes error -result "noise::at_lines: 'nf_db' is not a name and a vector"

test noise-3.4 {no measures} -body {
    noise::at_lines noise1 "lin 3 7.9e9 8.1e9" {} 8e9
} -returnCodes error -result "noise::at_lines: no measures asked for"

finish
