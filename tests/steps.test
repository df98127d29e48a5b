# Truncation error tolerance by phase: control lines, and the switches a log shows

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require inabsorb::steps 1.0

# Control lines

test steps-1.1 {stops ahead of the save, then 7 outside each window and 1 inside} -body {
    steps::control_lines {4e-8 8e-8 1.2e-7} "tran 5n 160n"
} -result {{stop when time > 4e-08
stop when time > 8e-08
stop when time > 1.2e-07
} {set xtrtol=7
tran 5n 160n
delete 1
set xtrtol=1
resume
delete 2
set xtrtol=7
resume
delete 3
set xtrtol=1
resume
}}

test steps-1.2 {no window, edges that do not rise, or an edge that is no number fail} -body {
    list [catch {steps::control_lines {} "tran 5n 1u"} one] $one \
        [catch {steps::control_lines {8e-8 4e-8} "tran 5n 1u"}] \
        [catch {steps::control_lines {4e-8 80n} "tran 5n 1u"}]
} -result {1 {steps::control_lines: no window is given} 1 1}

# Switches of a log

set two_windows "Override trtol to 7 for xspice 'A' devices
1 : condition met: stop  when time > 4e-08
doAnalyses: Too many iterations without convergence
Override trtol to 1 for xspice 'A' devices
2 : condition met: stop  when time > 8e-08
Override trtol to 7 for xspice 'A' devices
"

test steps-2.1 {the first trtol, then each stop with the trtol after it} -body {
    steps::switches $two_windows
} -result {7 4e-08 1 8e-08 7}

test steps-2.2 {a log whose overrides and stops do not pair fails} -body {
    list [catch {steps::switches "Reducing trtol to 1 for xspice 'A' devices\n"} one] $one \
        [catch {steps::switches "$two_windows\n3 : condition met: stop  when time > 1.2e-07\n"} two] $two
} -result {1 {steps::switches: the log sets trtol 0 times for 0 stops} 1 {steps::switches: the log sets trtol 3 times for 3 stops}}

test steps-3.1 {a log that switched as asked passes} -body {
    steps::check $two_windows {4e-8 8e-8}
} -result {}

test steps-3.2 {a moved edge, a missing window or swapped tolerances fail} -body {
    set swapped [string map {{to 7 for} {to 9 for}} $two_windows]
    set swapped [string map {{to 1 for} {to 7 for}} $swapped]
    set swapped [string map {{to 9 for} {to 1 for}} $swapped]
    list [catch {steps::check $two_windows {4e-8 8.1e-8}} one] $one \
        [catch {steps::check $two_windows {4e-8 8e-8 1.2e-7}} two] $two \
        [catch {steps::check $swapped {4e-8 8e-8}}]
} -result {1 {steps::check: the log switches trtol as '7 4e-08 1 8e-08 7', not as '7 4e-8 1 8.1e-8 7'} 1 {steps::check: the log switches trtol 2 times, not 3} 1}

# A run in ngspice: a clocked RC behind an XSPICE bridge takes more points in
# each window at trtol 1 than in the same stretch of the clock at 7

proc step_run {windows} {
    lassign [steps::control_lines $windows "tran 5n 160n"] stops run
    set deck "trtol by phase on a clocked RC
Vclock clock 0 PULSE(0 1 1n 2n 2n 8n 20n)
Rclock clock node 1k
Cnode node 0 2p
Abridge \[node\] \[digital\] bridge
.model bridge adc_bridge(in_low=0.5 in_high=0.5)
.control
${stops}save v(node)
${run}set wr_singlescale
wrdata steps.dat v(node)
.endc
.end
"
    set folder [run_text steps.sp $deck]
    steps::check [read_text [file join $folder ngspice.log]] $windows
    set counts {0 0 0 0}
    foreach line [lrange [split [string trim [read_text [file join $folder steps.dat]]] \n] 0 end] {
        set time [lindex $line 0]
        set part [expr {min(3, int($time / 40e-9))}]
        lset counts $part [expr {[lindex $counts $part] + 1}]
    }
    return $counts
}

test steps-4.1 {windows from 40 to 80 ns and from 120 ns take more points than 0 to 40 and 80 to 120 ns} -body {
    lassign [step_run {4e-8 8e-8 1.2e-7}] outside_1 inside_1 outside_2 inside_2
    list [expr {$inside_1 > 1.1 * $outside_1}] [expr {$inside_2 > 1.1 * $outside_2}]
} -result {1 1}

test steps-4.2 {the windows moved by 40 ns take the points with them} -body {
    lassign [step_run {4e-9 4e-8 8e-8 1.2e-7}] inside_1 outside_1 inside_2 outside_2
    list [expr {$inside_1 > 1.1 * $outside_1}] [expr {$inside_2 > 1.1 * $outside_2}]
} -result {1 1}

# The chain deck's stops against the calibration's windows

test steps-5.1 {the chain stops at the edges of every comparator period and 5 ns before the tone, with the lines that control_lines writes} -body {
    source [file join $project_root benches common.tcl]
    set text [read_text [file join $project_root benches chain.sp]]
    set stops {}
    foreach {-> time} [regexp -all -inline -line {^stop when time > (\S+)$} $text] { lappend stops $time }
    set ttone [bench::deck_param [file join $project_root benches calibration.inc] ttone]
    set expected [concat [bench::comparator_periods] [expr {$ttone - 5e-9}]]
    set far {}
    foreach stop $stops want $expected {
        if {$stop eq "" || $want eq "" || abs($stop - $want) > 1e-12} { lappend far $stop $want }
    }
    lassign [steps::control_lines $expected "tran 5n 754.5n"] stop_lines run_lines
    set split [string first "delete 11\n" $run_lines]
    set search_lines [string range $run_lines 0 [expr {$split - 1}]]
    set tone_lines [string range $run_lines $split end]
    set search_end [expr {[string first $search_lines $text] + [string length $search_lines]}]
    set gate [string first "\nif done_high " $text]
    list [llength $stops] $far [string first $stop_lines $text] [expr {$search_end > [string length $search_lines]}] \
        [expr {$gate > $search_end}] [expr {[string first $tone_lines $text] > $gate}]
} -match glob -result {11 {} [1-9]* 1 1 1}

# The chain deck's gate before the tone

# The lines of a chain deck from the last sample's index to the if that runs the tone
proc gate_lines {deck} {
    set text [read_text [file join $::project_root benches $deck]]
    if {![regexp {\n(let last = [^\n]*\n(?:let [^\n]*\n)*if [^\n]*)\n} $text -> lines]} {
        error "benches/$deck holds no gate lines from last to the if"
    }
    return $lines
}

# What the chain deck's gate chose for DONE and CODE[4:0] at levels given in volts
proc gate_choice {levels} {
    set text [read_text [file join $::case_root chain_gate.sp]]
    set params [dict create vdd 1.2 done 1.2 bit0 1.2 bit1 1.2 bit2 0 bit3 1.2 bit4 0]
    set params [dict merge $params $levels]
    set line ".param"
    dict for {name value} $params { append line " $name=$value" }
    regsub -line {^\.param vdd=.*$} $text $line text
    regsub {\necho "gate: tone"} $text "\n[gate_lines chain.sp]\necho \"gate: tone\"" text
    set log [read_text [file join [run_text chain_gate.sp $text] ngspice.log]]
    set choices [regexp -all -inline -line {^gate: \S+$} $log]
    if {[llength $choices] != 1} { error "the gate printed '$choices'" }
    return [lindex $choices 0]
}

proc code_levels {code {high 1.2}} {
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set levels bit$bit [expr {($code >> $bit) & 1 ? $high : 0}]
    }
    return $levels
}

test steps-5.2 {the tone runs at codes 1, 11 and 30 with DONE high, and not at 0 or 31 or with DONE low} -body {
    list [gate_choice [code_levels 1]] [gate_choice [code_levels 11]] [gate_choice [code_levels 30]] \
        [gate_choice [code_levels 0]] [gate_choice [code_levels 31]] \
        [gate_choice [dict merge [code_levels 11] {done 0}]]
} -result {{gate: tone} {gate: tone} {gate: tone} {gate: none} {gate: none} {gate: none}}

test steps-5.3 {the levels are read against half the supply: 0.62 V is high at 1.08 V and low at 1.32 V} -body {
    list [gate_choice [dict merge [code_levels 11 0.62] {vdd 1.08 done 1.08}]] \
        [gate_choice [dict merge [code_levels 11 0.62] {vdd 1.32 done 1.32}]] \
        [gate_choice [dict merge [code_levels 11 1.08] {vdd 1.08 done 0.62}]] \
        [gate_choice [dict merge [code_levels 11 1.32] {vdd 1.32 done 0.62}]]
} -result {{gate: tone} {gate: none} {gate: tone} {gate: none}}

test steps-5.4 {a record without DONE stops ngspice} -body {
    set text [read_text [file join $::case_root chain_gate.sp]]
    regsub {save v\(done\) } $text "save " text
    regsub {\necho "gate: tone"} $text "\n[gate_lines chain.sp]\necho \"gate: tone\"" text
    run_text chain_gate.sp $text
} -returnCodes error -match glob -result {ngspice reported an error on chain_gate.sp: Error: RHS "v(done)* gt half_supply" invalid*}

test steps-5.5 {the macro's chain deck holds the chain deck's gate} -body {
    expr {[gate_lines macro_chain.sp] eq [gate_lines chain.sp]}
} -result 1

# The macro's chain places the coils around the macro's pins itself
proc coil_line {file} {
    set text [read_text [file join $::project_root $file]]
    if {![regexp {\n(\+ lin1=[^\n]*)\n} $text -> line]} {
        error "$file holds no coil parameter line"
    }
    return $line
}

test steps-5.6 {the macro's chain deck sets the analog top's coils} -body {
    expr {[coil_line benches/macro_chain.sp] eq [coil_line circuits/inabsorb_analog.sp]}
} -result 1

test steps-5.7 {a deck without the coil line fails} -body {
    coil_line benches/chain.sp
} -returnCodes error -result {benches/chain.sp holds no coil parameter line}

# Windows of the chain and the calibration transient

test steps-6.1 {the comparator's decisions run from 1 ns before each CLK fall that clocks the latch to 2 ns after the rise that reads it} -body {
    source [file join $project_root benches common.tcl]
    lmap edge [bench::comparator_periods] {format %.1f [expr {$edge * 1e9}]}
} -result {284.0 312.0 384.0 412.0 484.0 512.0 584.0 612.0 684.0 712.0}

test steps-6.2 {at 40 MHz the decisions follow the CLK period that a record sets} -setup {
    set env(SIGNOFF_TCLK) 25n
} -body {
    source [file join $project_root benches common.tcl]
    lmap edge [bench::comparator_periods] {format %.1f [expr {$edge * 1e9}]}
} -cleanup {
    unset env(SIGNOFF_TCLK)
} -result {221.5 237.0 271.5 287.0 321.5 337.0 371.5 387.0 421.5 437.0}

test steps-6.3 {a CLK period that EN does not come 10 ns before an edge of, or a garbled one, stops the bench} -body {
    source [file join $project_root benches common.tcl]
    set result {}
    foreach period {20n 2n 25x} {
        set env(SIGNOFF_TCLK) $period
        lappend result [catch {bench::comparator_periods} message] $message
    }
    set result
} -cleanup {
    unset -nocomplain env(SIGNOFF_TCLK)
} -result {1 {bench: a CLK period of 2e-08 s does not divide the EN time of 1.5e-07 s} 1 {bench: a CLK period of 2e-09 s leaves no time between its 1 ns edges} 1 {bench: SIGNOFF_TCLK '25x' is not a CLK period}}

finish
