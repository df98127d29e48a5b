# Figures and CPU time of run folders, and the comparison of two runs

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require inabsorb::runs 1.0

# Figures of one output

test runs-1.1 {figure lines in order, a repeated name numbered} -body {
    runs::figures "code = 11\ngain_db = 8.199\n  mu_min = 1.0082 \ngain_db = -1.5e-2\n"
} -result {code 11 gain_db 8.199 mu_min 1.0082 gain_db#2 -1.5e-2}

test runs-1.2 {a figure line without a number fails} -body {
    list [catch {runs::figures "code = 11\ngain_db = nan\n"} one] $one
} -result {1 {runs::figures: 'gain_db = nan' gives no number}}

test runs-1.3 {each number of a text line, a run time left out and a path put as PATH} -body {
    runs::figures "held_own_far_1: code 11 found at 27 C, gain 7.513 dB\nleast headroom on xcore.x176 (DAC bit 3 unit)\nflow: RTL to GDS in 123.5 s, log in /work/x/flow.log\n"
} -result {{held_own_far_1: code @1 found at @2 C, gain @3 dB @1} 11 {held_own_far_1: code @1 found at @2 C, gain @3 dB @2} 27 {held_own_far_1: code @1 found at @2 C, gain @3 dB @3} 7.513 {least headroom on xcore.x176 (DAC bit @1 unit) @1} 3 {flow: RTL to GDS in # s, log in PATH} 1}

# Tolerances

test runs-2.1 {dB, mV, codes and the rest} -body {
    lmap name {gain_db s11_band_uncal_db#2 headroom_mv code code_opposite done done_ns p_mw} { runs::tolerance $name }
} -result {{absolute 0.02} {absolute 0.02} {absolute 0.1} {exact 0} {exact 0} {exact 0} {relative 1e-3} {relative 1e-3}}

test runs-2.2 {a text line's numbers by the word after or before them} -body {
    set line "held_own_far_1: code 11 found at 27 C, gain 7.513 dB, margin 54.8 mV"
    lmap {name value} [runs::figures $line] { runs::tolerance $name }
} -result {{exact 0} {relative 1e-3} {absolute 0.02} {absolute 0.1}}

test runs-2.3 {a text line's numbers after a run time, and a repeated line, keep their units} -body {
    set line "flow: done in 12.5 s, gain 7.513 dB, margin 54.8 mV"
    lmap {name value} [runs::figures "$line\n$line"] { runs::tolerance $name }
} -result {{absolute 0.02} {absolute 0.1} {absolute 0.02} {absolute 0.1}}

# Comparison

proc run_of {args} { return $args }

test runs-3.1 {figures within their tolerance give no line, either way round} -body {
    set before [dict create sparam/tt [run_of code 11 gain_db 8.199 headroom_mv 192.7 done_ns 711.4]]
    set after [dict create sparam/tt [run_of code 11 gain_db 8.219 headroom_mv 192.6 done_ns 712.1]]
    list [runs::compare $before $after] [runs::compare $after $before]
} -result {{} {}}

test runs-3.2 {a step past each tolerance is a moved figure, either way round} -body {
    set before [dict create sparam/tt [run_of code 11 gain_db 8.199 headroom_mv 192.7 p_mw 15.05]]
    set after [dict create sparam/tt [run_of code 12 gain_db 8.2195 headroom_mv 192.81 p_mw 15.0349]]
    list [runs::compare $before $after] [llength [runs::compare $after $before]]
} -result {{{sparam/tt code 11 12 moved} {sparam/tt gain_db 8.199 8.2195 moved} {sparam/tt headroom_mv 192.7 192.81 moved} {sparam/tt p_mw 15.05 15.0349 moved}} 4}

test runs-3.3 {a text line whose gain moved, or whose device changed} -body {
    set before [dict create drift/tt [runs::figures "held_own_far_1: code 11 found at 27 C, gain 7.513 dB\nleast headroom on xcore.x176 (DAC bit 3 unit)"]]
    set after [dict create drift/tt [runs::figures "held_own_far_1: code 11 found at 27 C, gain 7.540 dB\nleast headroom on xcore.x2 (pair M1a)"]]
    lmap line [runs::compare $before $after] { lrange $line 2 4 }
} -result {{7.513 7.540 moved} {3 - missing} {- 1 added}}

test runs-3.4 {a figure or a run on one side only} -body {
    set before [dict create sparam/tt [run_of code 11 gain_db 8.2] sparam/tt_sample_1 [run_of code 9]]
    set after [dict create sparam/tt [run_of code 11 s11_band_db -18.9] chain/tt [run_of gain_db 8.18]]
    runs::compare $before $after
} -result {{chain/tt - - - added} {sparam/tt gain_db 8.2 - missing} {sparam/tt s11_band_db - -18.9 added} {sparam/tt_sample_1 - - - missing}}

# CPU time of a folder

proc cpu_folder {files} {
    set folder [new_folder]
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

test runs-4.1 {every *.cpu file of a folder is summed} -body {
    runs::folder_seconds [cpu_folder {chain.cpu 512.25 bench.cpu 0.75 run.log 99}]
} -result 513.0

test runs-4.2 {a folder without one, or with a garbled or negative one, fails} -body {
    list [catch {runs::folder_seconds [cpu_folder {run.log 1}]}] \
        [catch {runs::folder_seconds [cpu_folder {bench.cpu 1.5s}]} two] [string match {*holds '1.5s'*} $two] \
        [catch {runs::folder_seconds [cpu_folder {bench.cpu -3}]}]
} -result {1 1 1 1}

# The comparison of a run's folders with a table, as make record-cost runs it

proc record_run {root code gain} {
    set folder [file join $root spec sparam tt]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel "code = $code\ngain_db = $gain"
    close $channel
}

# Exit status and output of the comparison of root's folders with its table.txt
proc compare_record {root} {
    set status [catch {exec tclsh [file join $::project_root records ci_record.tcl] compare \
        [file join $root table.txt] $root 2>@1} output]
    return [list $status $output]
}

proc record_table {path} {
    set channel [open $path w]
    puts $channel "# run, name, value\nsparam/tt\tcode\t11\nsparam/tt\tgain_db\t11.37"
    close $channel
}

test runs-6.1 {a moved figure is printed with both values and counted, and fails the comparison} -setup {
    set root [makeDirectory record_compare]
    record_run $root 11 11.50
    record_table [file join $root table.txt]
} -body {
    lassign [compare_record $root] status output
    list $status [lindex [split $output \n] 1] [regexp -all -inline {\S+} [lindex [split $output \n] 0]]
} -cleanup {
    removeDirectory record_compare
} -result {1 {1 figures moved, missing or added, over 1 runs} {moved sparam/tt gain_db 11.37 11.50}}

test runs-6.2 {figures within their tolerance pass the comparison} -setup {
    set root [makeDirectory record_compare]
    record_run $root 11 11.38
    record_table [file join $root table.txt]
} -body {
    compare_record $root
} -cleanup {
    removeDirectory record_compare
} -result {0 {every figure of 1 runs within its tolerance}}

test runs-6.3 {a moved code fails however small the step} -setup {
    set root [makeDirectory record_compare]
    record_run $root 12 11.37
    record_table [file join $root table.txt]
} -body {
    lassign [compare_record $root] status output
    list $status [lrange [regexp -all -inline {\S+} $output] 0 4]
} -cleanup {
    removeDirectory record_compare
} -result {1 {moved sparam/tt code 11 12}}

finish
