# The replica sweep's readings: the search from the sensor's signs, printed values, the balance and the summary

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root records replica_sweep.tcl]

# DEC over the codes: 0 below flip, 1 from flip on
proc stepped {flip} {
    set decisions {}
    for {set code 0} {$code < 32} {incr code} {
        lappend decisions [expr {$code >= $flip}]
    }
    return $decisions
}

# A search log as the deck prints it, the difference crossing zero at 12.5
proc search_log {{edit {}}} {
    set log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    for {set code 0} {$code < 32} {incr code} {
        append log "No. of Data Rows : 1\n"
        append log [format "diff%d = %e\n" $code [expr {0.02 * ($code - 12.5)}]]
        append log [format "mirror%d = %e\n" $code [expr {1e-4 + 1e-5 * $code}]]
        append log [format "pair%d = %e\n" $code [expr {2e-3 + 2e-4 * $code}]]
        append log [format "bias%d = %e\n" $code [expr {0.6 + 0.01 * $code}]]
        append log [format "drain%d = %e\n" $code [expr {0.7 - 0.005 * $code}]]
        append log [format "drop%d = %e\n" $code [expr {0.06 + 0.006 * $code}]]
    }
    return [string map $edit $log]
}

proc case_of {code pair mirror} {
    return [dict create code $code pair $pair mirror $mirror]
}

# Search

test replica-1.1 {DEC rising at code 14 ends the search at 13} -body {
    replica_sweep::search [stepped 14]
} -result 13

test replica-1.2 {DEC rising at code 5 ends the search at 4} -body {
    replica_sweep::search [stepped 5]
} -result 4

test replica-1.3 {DEC 0 at every code gives 31, DEC 1 at every code gives 0} -body {
    list [replica_sweep::search [lrepeat 32 0]] [replica_sweep::search [lrepeat 32 1]]
} -result {31 0}

test replica-1.4 {a 1 at codes 3 to 5, which no trial reaches, leaves the code at 19} -body {
    set decisions [stepped 20]
    foreach code {3 4 5} { lset decisions $code 1 }
    replica_sweep::search $decisions
} -result 19

test replica-1.5 {a 1 at the first trial clears the MSB though the flip is at 20} -body {
    set decisions [stepped 20]
    lset decisions 16 1
    replica_sweep::search $decisions
} -result 15

test replica-1.6 {a 0 at trial 24 above the flip at 20 is kept} -body {
    set decisions [stepped 20]
    lset decisions 24 0
    replica_sweep::search $decisions
} -result 24

test replica-1.7 {fewer than 32 decisions are refused} -body {
    replica_sweep::search [lrange [stepped 14] 0 30]
} -returnCodes error -result {replica sweep: 31 decisions, one for each of the 32 codes is needed}

test replica-1.8 {a decision other than 0 or 1 is refused} -body {
    set decisions [stepped 14]
    lset decisions 7 x
    replica_sweep::search $decisions
} -returnCodes error -result {replica sweep: decision 'x' is neither 0 nor 1}

# Decisions from the sensor's difference

test replica-2.1 {DEC is 1 only where cmp_p is above cmp_n} -body {
    replica_sweep::decisions {-2e-3 0 0.0 1e-6 0.3}
} -result {0 0 0 1 1}

test replica-2.2 {a difference that is not a number is refused} -body {
    replica_sweep::decisions {-2e-3 nan 1e-3}
} -returnCodes error -result {replica sweep: sensor difference 'nan' is not a number}

test replica-2.3 {signs and the count of sign changes} -body {
    set decisions {0 0 1 1 0 1}
    list [replica_sweep::signs $decisions] [replica_sweep::flips $decisions] [replica_sweep::flips [stepped 14]]
} -result {--++-+ 3 1}

# Values printed by a search run

test replica-3.1 {the printed values at each code} -body {
    set sweep [replica_sweep::read_search [search_log]]
    list [llength [dict get $sweep diff]] [lindex [dict get $sweep diff] 0] [lindex [dict get $sweep diff] 31] \
        [lindex [dict get $sweep pair] 10] [lindex [dict get $sweep bias] 31]
} -match within -result {{32 -0.25 0.37 0.004 0.91} 1e-9}

test replica-3.2 {the search of a printed log ends below the crossing} -body {
    replica_sweep::search [replica_sweep::decisions [dict get [replica_sweep::read_search [search_log]] diff]]
} -result 12

test replica-3.3 {a missing value fails} -body {
    replica_sweep::read_search [search_log [list "pair17 = " "pear17 = "]]
} -returnCodes error -result {meas::read: the log holds 0 results named pair17, not one}

test replica-3.4 {a garbled value fails} -body {
    set log [search_log]
    regsub -line {^(drop9 = \S+)$} $log {\1 V} log
    replica_sweep::read_search $log
} -returnCodes error -match glob -result {meas::read: cannot read 'drop9 = *'}

test replica-3.5 {a value printed twice fails} -body {
    replica_sweep::read_search "[search_log]diff3 = 1.0e-03\n"
} -returnCodes error -result {meas::read: the log holds 2 results named diff3, not one}

# Balance

test replica-4.1 {the balance lies halfway between codes 12 and 13} -body {
    set balance [replica_sweep::balance [replica_sweep::read_search [search_log]] 12]
    lmap quantity {bias drain drop mirror} {dict get $balance $quantity}
} -match within -result {{0.725 0.6375 0.135 2.25e-4} 1e-9}

test replica-4.2 {a code whose next does not change sign has no balance} -body {
    replica_sweep::balance [replica_sweep::read_search [search_log]] 9
} -returnCodes error -result {replica sweep: the sensor does not change sign between codes 9 and 10}

test replica-4.3 {the end of the range has no balance} -body {
    replica_sweep::balance [replica_sweep::read_search [search_log]] 31
} -returnCodes error -result {replica sweep: no balance next to code 31, at the end of the range}

# R1 and Rs printed by the replica run

set replica_log "rs = 5.230000e+01
current_0           =  2.400000e-03
gm_0                =  1.770000e-02
"
for {set index 1} {$index <= 7} {incr index} {
    append replica_log "current_$index           =  [expr {1e-3 * $index}]e+00\n"
    append replica_log "gm_$index                =  [expr {1e-2 * $index}]e+00\n"
}

test replica-5.1 {Rs, the balance and the table rows} -body {
    set result [replica_sweep::read_replica $replica_log]
    list [dict get $result rs] [dict get $result current] [dict get $result gm] \
        [lindex [dict get $result rows] 0] [lindex [dict get $result rows] end]
} -match within -result {{52.3 2.4e-3 17.7e-3 {1e-3 1e-2} {7e-3 7e-2}} 1e-12}

test replica-5.2 {a measure that failed fails} -body {
    replica_sweep::read_replica "$replica_log meas dc gm_4 find gm at=0.75 failed!\n"
} -returnCodes error -result {meas::read: ngspice reported the measure gm_4 as failed}

# Summary

test replica-6.1 {least and greatest code over the seeds, currents over all, in either order} -body {
    set nominal [case_of 11 6.0e-3 0.40e-3]
    set one [case_of 9 5.5e-3 0.38e-3]
    set two [case_of 14 6.8e-3 0.45e-3]
    set forward [replica_sweep::summary $nominal [list $one $two]]
    set backward [replica_sweep::summary $nominal [list $two $one]]
    list [expr {$forward eq $backward}] \
        [lmap key {nominal least greatest pair_least pair_greatest mirror_least mirror_greatest outside} {dict get $forward $key}]
} -result {1 {11 9 14 5.5e-3 6.8e-3 0.38e-3 0.45e-3 0}}

test replica-6.2 {the nominal code is not taken as a seed's} -body {
    set row [replica_sweep::summary [case_of 20 6e-3 4e-4] [list [case_of 12 6e-3 4e-4] [case_of 13 6e-3 4e-4]]]
    list [dict get $row least] [dict get $row greatest]
} -result {12 13}

test replica-6.3 {codes 2 and 29 lie outside, 3 and 28 inside} -body {
    set row [replica_sweep::summary [case_of 2 6e-3 4e-4] \
        [list [case_of 3 6e-3 4e-4] [case_of 28 6e-3 4e-4] [case_of 29 6e-3 4e-4]]]
    dict get $row outside
} -result 2

# Decks and settings

test replica-7.1 {the lock's five corners with their passives} -body {
    lmap corner [replica_sweep::corners [read_text [file join $project_root signoff inabsorb.limits.toml]]] {
        dict with corner { list $name $process $vdd $temp $res }
    }
} -result {{tt tt 1.2 27 typ} {ss_hot ss 1.08 105 wcs} {ss_hot_bcs ss 1.08 105 bcs} {ss_cold_hv ss 1.32 -40 bcs} {ff_cold_wcs ff 1.32 -40 wcs}}

test replica-7.2 {a corner without a temperature is refused} -body {
    replica_sweep::corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n"
} -returnCodes error -result {replica sweep: a corner of the lock has no temp}

test replica-7.3 {a line that is not an entry is refused} -body {
    replica_sweep::corners "\[\[corner\]\]\nname = \"tt\"\nvdd 1.2\n"
} -returnCodes error -result {replica sweep: cannot read the line 'vdd 1.2'}

test replica-7.3.1 {an inline table is kept as its text, and an unclosed one is refused} -body {
    set tables [replica_sweep::toml_tables "\[\[spec\]\]\nname = \"case1\"\nat = \{im3_case = \[1\]\}\n"]
    set code [catch {replica_sweep::toml_tables "\[\[spec\]\]\nat = \{im3_case = \[1\]\n"} message]
    list [dict get [lindex $tables 3] at] $code [string match "replica sweep: cannot read the line 'at = *" $message]
} -result {{{im3_case = [1]}} 1 1}

test replica-7.4 {a mismatch sample at ss_hot_bcs loads the mismatch sections and its seed} -body {
    set corner [dict create name ss_hot_bcs process ss vdd 1.08 temp 105 res bcs cap bcs hbt bcs]
    set header [replica_sweep::header $corner 7 [dict create options method=gear include {}]]
    list [regexp -all -inline {(?:mos|res|cap|hbt|dio)_\w+} $header] [regexp -inline {seed=\d+} $header]
} -result {{mos_ss_mismatch mos_ss_mismatch res_bcs_mismatch cap_bcs_mismatch hbt_bcs_mismatch dio_ss} seed=7}

test replica-7.5 {the nominal header loads no mismatch section} -body {
    set corner [dict create name tt process tt vdd 1.2 temp 27 res typ cap typ hbt typ]
    regexp -all {_mismatch} [replica_sweep::header $corner 0 [dict create options {} include {}]]
} -result 0

test replica-7.6 {the configuration's options, included models and blocks} -body {
    replica_sweep::settings [read_text [file join $project_root signoff inabsorb.toml]]
} -result {options {method=gear reltol=1e-4} include {circuits/coil.sp circuits/transformer.sp} blocks {input_network gain_stage bias_dac gm_sensor strongarm logic_io}}

test replica-7.7 {a configuration without a library is refused} -body {
    replica_sweep::settings "\[spice\]\noptions = \"\"\ninclude = \[\]\n"
} -returnCodes error -result {replica sweep: the configuration has no [library] table}

test replica-7.8 {code 5 sets bits 0 and 2, and every code has its op} -body {
    set folder [new_folder]
    set corner [dict create name tt process tt vdd 1.2 temp 27 res typ cap typ hbt typ]
    set deck [file join $folder search.sp]
    replica_sweep::search_deck $deck $corner 45u 0 [dict create options {} include {}] cells.spice
    set text [read_text $deck]
    set five [lindex [regexp -inline {alter[^\n]*\n(?:alter[^\n]*\n){4}op\nlet diff5 } $text] 0]
    list [regexp -all -line {^op$} $text] [regexp -all -inline {vhold_code\d dc = [\d.]+} $five] \
        [regexp -line -inline {^Ireference.*$} $text] [regexp -line -inline {^Vhold_sense.*$} $text]
} -result {32 {{vhold_code0 dc = 1.2} {vhold_code1 dc = 0} {vhold_code2 dc = 1.2} {vhold_code3 dc = 0} {vhold_code4 dc = 0}} {{Ireference 0 iref 45u}} {{Vhold_sense sense_en_d 0 {vdd}}}}

test replica-7.9 {Rs as the sensor places it} -body {
    replica_sweep::rs_line drop
} -result {XRs drop 0 0 rppd w=15u l=2.75u}

test replica-7.10 {the reference current is put back after a deck} -body {
    set saved [array get env SIGNOFF_IREF]
    set text [replica_sweep::held 55u]
    list [lindex [regexp -line -inline {^Ireference.*$} $text] 0] [expr {[array get env SIGNOFF_IREF] eq $saved}]
} -result {{Ireference 0 iref 55u} 1}

test replica-7.11 {a count of jobs below 1 is refused} -body {
    list [replica_sweep::options {}] [replica_sweep::options {out --jobs 3}] \
        [catch {replica_sweep::options {--jobs 0}} message] $message
} -result {{build/replica_sweep 6} {out 3} 1 {replica sweep: --jobs takes a count of 1 to 64, not '0'}}

# Parallel runs

test replica-8.1 {a deck that ngspice refuses fails the runs, and a good one beside it does not} -body {
    set folder [new_folder]
    set good [write_run $folder good.sp "good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"]
    set bad [write_run $folder bad.sp "bad\nV1 a 0 1\nX1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"]
    list [catch {replica_sweep::run_decks [list $good $bad] 2} message] [lindex [split $message \n] 0] \
        [string match "bad.sp: *" [lindex [split $message \n] 1]] [file exists [file join $folder good.log]]
} -result {1 {replica sweep: 1 of 2 runs failed} 1 1}

finish
