# kick::movement, kick::worst and kick::settle_error on small records of known answer

source [file join [file dirname [file normalize [info script]]] support.tcl]

# VB at 0.7 V, up 3 mV after the first edge and back, then down 1 mV and back
set record {
    time {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
    vb {0.7 0.7 0.703 0.7005 0.7 0.699 0.6995 0.7}
}

test kick-1.1 {a known step: peak, its time and the shift at each edge} -body {
    kick::movement $record vb {1e-9 4e-9}
} -match within -result {{{1e-9 0.003 2e-9 0} {4e-9 0.001 5e-9 0}} 1e-12}

test kick-1.2 {a fall counts as much as a rise} -body {
    set falling [dict replace $record vb {0.7 0.7 0.697 0.6995 0.7 0.701 0.7005 0.7}]
    lindex [kick::movement $falling vb {1e-9 4e-9}] 0 1
} -match within -result {0.003 1e-12}

test kick-1.3 {a node left off by the step shows as a shift} -body {
    set moved [dict replace $record vb {0.7 0.7 0.702 0.702 0.702 0.702 0.702 0.702}]
    lindex [kick::movement $moved vb {1e-9}] 0 3
} -match within -result {0.002 1e-12}

test kick-2.1 {the worst edge is found in either order} -body {
    set first {{1e-9 0.003 2e-9 0} {4e-9 0.001 5e-9 0}}
    set second {{4e-9 0.001 5e-9 0} {1e-9 0.003 2e-9 0}}
    list [kick::worst $first] [kick::worst $second]
} -result {{1e-9 0.003 2e-9 0} {1e-9 0.003 2e-9 0}}

test kick-2.2 {the worst edge is the later one when it moves more} -body {
    set later [dict replace $record vb {0.7 0.7 0.7002 0.7 0.7 0.695 0.699 0.7}]
    lindex [kick::worst [kick::movement $later vb {1e-9 4e-9}]] 0
} -result 4e-9

test kick-3.1 {a node that the record lacks} -body {
    kick::movement $record vc {1e-9}
} -returnCodes error -result "kick::movement: the record holds no vc"

test kick-3.2 {a record without time} -body {
    kick::movement {vb {0.7 0.7}} vb {1e-9}
} -returnCodes error -result "kick::movement: the record holds no time"

test kick-3.3 {a sample that is not a number} -body {
    kick::movement [dict replace $record vb {0.7 0.7 x 0.7 0.7 0.7 0.7 0.7}] vb {1e-9}
} -returnCodes error -result "kick::movement: a sample of vb is not a number"

test kick-3.4 {a node of another length} -body {
    kick::movement [dict replace $record vb {0.7 0.7}] vb {1e-9}
} -returnCodes error -result "kick::movement: vb has 2 samples, not 8"

test kick-3.5 {no edge, falling edges or an edge past the record} -body {
    list [catch {kick::movement $record vb {}} one] $one \
        [catch {kick::movement $record vb {4e-9 1e-9}} two] $two \
        [catch {kick::movement $record vb {1e-9 8e-9}} three] $three
} -result {1 {kick::movement: no edge is given} 1 {kick::movement: the edges '4e-9 1e-9' do not rise} 1 {kick::movement: the edges '1e-9 8e-9' lie outside the record of vb}}

test kick-3.6 {no movement to pick from} -body {
    kick::worst {}
} -returnCodes error -result "kick::worst: no movement is given"

# A difference of 10 mV that settles to 4 mV: 3 mV left at 5 ns and none at 7 ns
set pair {
    time {0 1e-9 3e-9 5e-9 7e-9 9e-9}
    p {0.600 0.600 0.610 0.607 0.604 0.604}
    n {0.600 0.600 0.600 0.600 0.600 0.600}
}

test kick-4.1 {a known settling difference at two delays} -body {
    kick::settle_error $pair p n 1e-9 {4e-9 6e-9} 9e-9
} -match within -result {{0.003 0} 1e-12}

test kick-4.2 {between samples the difference is interpolated} -body {
    kick::settle_error $pair p n 1e-9 {3e-9} 9e-9
} -match within -result {0.0045 1e-12}

test kick-4.3 {the inputs swapped give the error of the other sign} -body {
    kick::settle_error $pair n p 1e-9 {4e-9} 9e-9
} -match within -result {-0.003 1e-12}

test kick-5.1 {a node that the record lacks} -body {
    kick::settle_error $pair p m 1e-9 {4e-9} 9e-9
} -returnCodes error -result "kick::settle_error: the record holds no m"

test kick-5.2 {a sample that is not a number, or a node of another length} -body {
    list [catch {kick::settle_error [dict replace $pair n {0.6 0.6 0.6 nan? 0.6 0.6}] p n 1e-9 {4e-9} 9e-9} one] $one \
        [catch {kick::settle_error [dict replace $pair p {0.6 0.6}] p n 1e-9 {4e-9} 9e-9} two] $two
} -result {1 {kick::settle_error: a sample of n is not a number} 1 {kick::settle_error: p has 2 samples, not 6}}

test kick-5.3 {no delay, a delay before the edge, and times outside the record or past the reference} -body {
    list [catch {kick::settle_error $pair p n 1e-9 {} 9e-9} one] $one \
        [catch {kick::settle_error $pair p n 1e-9 {-1e-9} 9e-9} two] $two \
        [catch {kick::settle_error $pair p n 1e-9 {4e-9} 10e-9} three] $three \
        [catch {kick::settle_error $pair p n 1e-9 {9e-9} 9e-9} four] $four
} -result {1 {kick::settle_error: no delay is given} 1 {kick::settle_error: the delay '-1e-9' is not a time after the edge} 1 {kick::settle_error: the time '10e-9' lies outside the record} 1 {kick::settle_error: the edge plus 9e-9 lies after the reference time 9e-9}}

finish
