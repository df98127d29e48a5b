# The im3 record's table against the termination, records/im3_table.tcl, on written run folders

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $project_root records im3_table.tcl]

# A set folder with one run folder a case and input, each command.log holding lines
proc im3_set {runs} {
    set set [new_folder]
    foreach {folder lines} $runs {
        set path [file join $set spec im3 $folder]
        file mkdir $path
        set channel [open [file join $path command.log] w]
        puts $channel $lines
        close $channel
    }
    return $set
}

proc case_runs {case absorptive_out absorptive_port termination conventional_out conventional_port} {
    return [list \
        tt_im3_record_1.0_im3_case_$case.0_im3_phase_1.0 \
        "transistors_case${case}_absorptive_dbc = $absorptive_out\ntransistors_case${case}_absorptive_port_dbc = $absorptive_port\ntransistors_case${case}_ideal_port_dbc = $termination" \
        tt_im3_record_2.0_im3_case_$case.0_im3_phase_1.0 \
        "transistors_case${case}_conventional_dbc = $conventional_out\ntransistors_case${case}_conventional_port_dbc = $conventional_port"]
}

test im3-table-1.1 {a case's terms from its two folders, which sum to the improvement} -body {
    set set [im3_set [case_runs 2 -52.00 -55.80 -49.80 -45.00 -47.00]]
    im3_table::lines tt_n [im3_table::read_set $set]
} -result {{tt_n case 2: twin -45.00, ladder port -55.80, ladder output -52.00, termination -49.80 dBc; ceiling 4.80, port over termination -6.00, pair's own mixing 3.80, improvement 7.00 dB}}

test im3-table-1.2 {the twin's and the ladder's outputs swapped change the improvement's sign} -body {
    set set [im3_set [case_runs 1 -45.00 -55.80 -49.80 -52.00 -47.00]]
    lindex [im3_table::lines tt_n [im3_table::read_set $set]] 0
} -match glob -result {*ceiling -2.20, port over termination -6.00, pair's own mixing 10.80, improvement -7.00 dB}

test im3-table-1.3 {cases come in order, whatever the folders' order} -body {
    set set [im3_set [concat [case_runs 3 -60 -61 -62 -50 -51] [case_runs 1 -40 -41 -42 -30 -31]]]
    lmap line [im3_table::lines tt_p [im3_table::read_set $set]] { lindex $line 2 }
} -result {1: 3:}

test im3-table-1.4 {a set without the termination's figure fails} -body {
    set set [im3_set [list tt_im3_record_1.0_im3_case_1.0_im3_phase_1.0 \
        "transistors_case1_absorptive_dbc = -52\ntransistors_case1_absorptive_port_dbc = -55"]]
    im3_table::read_set $set
} -returnCodes error -match glob -result {*transistors_case1_ideal_port_dbc*}

test im3-table-1.5 {a case without the twin's folder fails} -body {
    set set [im3_set [lrange [case_runs 1 -52 -55 -49 -45 -47] 0 1]]
    im3_table::lines tt_n [im3_table::read_set $set]
} -returnCodes error -result {im3 table: tt_n case 1 has no run with the conventional input}

test im3-table-1.6 {a garbled figure fails} -body {
    set set [im3_set [case_runs 1 -52 nan -49 -45 -47]]
    im3_table::read_set $set
} -returnCodes error -match glob -result {*transistors_case1_absorptive_port_dbc*}

test im3-table-1.7 {a set folder with no run folder fails} -body {
    im3_table::read_set [new_folder]
} -returnCodes error -match glob -result {im3 table: * holds no run folder of the im3 record}

finish
