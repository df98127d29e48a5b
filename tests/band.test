# band::worst and band::at

source [file join [file dirname [file normalize [info script]]] support.tcl]

set freqs {1e9 2e9 3e9 4e9 5e9}

# Worst in both orders

test band-1.1 {max at the start of the list} -body {
    band::worst $freqs {-3 -9 -12 -11 -10} 1e9 5e9 max
} -result -3

test band-1.2 {max at the end of the list} -body {
    band::worst $freqs {-10 -11 -12 -9 -3} 1e9 5e9 max
} -result -3

test band-1.3 {min at the start of the list} -body {
    band::worst $freqs {0.2 1.5 1.2 1.1 1.4} 1e9 5e9 min
} -result 0.2

test band-1.4 {min at the end of the list} -body {
    band::worst $freqs {1.4 1.1 1.2 1.5 0.2} 1e9 5e9 min
} -result 0.2

test band-1.5 {points outside the band are ignored, its edges are kept} -body {
    set values {50 -7 -20 -8 60}
    list [band::worst $freqs $values 2e9 4e9 max] [band::worst $freqs {-50 7 20 8 -60} 2e9 4e9 min]
} -result {-7 7}

test band-1.6 {a band that holds one point} -body {
    band::worst $freqs {1 2 3 4 5} 2.5e9 3.5e9 max
} -result 3

# Refused

test band-2.1 {no point in the band} -body {
    band::worst $freqs {1 2 3 4 5} 5.5e9 6e9 max
} -returnCodes error -result "band::worst: no point lies in the band 5.5e9 to 6e9"

test band-2.2 {lists of different length} -body {
    band::worst $freqs {1 2 3 4} 1e9 5e9 max
} -returnCodes error -result "band::worst: 5 frequencies but 4 values"

test band-2.3 {unknown kind of worst} -body {
    band::worst $freqs {1 2 3 4 5} 1e9 5e9 worst
} -returnCodes error -match glob -result "band::worst: which is 'worst', must be max or min"

test band-2.4 {complex values are refused} -body {
    band::worst {1e9 2e9} {{1 0} {2 0}} 1e9 2e9 max
} -returnCodes error -match glob -result "band::worst: * is not a pair of real numbers"

# Interpolation

test band-3.1 {between points} -body {
    band::at {1e9 2e9 4e9} {-10 -20 -40} 3e9
} -match within -result {-30 1e-12}

test band-3.2 {on the end points} -body {
    list [band::at {1e9 2e9 4e9} {-10 -20 -40} 1e9] [band::at {1e9 2e9 4e9} {-10 -20 -40} 4e9]
} -result {-10.0 -40.0}

test band-3.3 {below the record} -body {
    band::at {1e9 2e9 4e9} {-10 -20 -40} 0.5e9
} -returnCodes error -result "band::at: 0.5e9 lies outside the record, 1e9 to 4e9"

test band-3.4 {above the record} -body {
    band::at {1e9 2e9 4e9} {-10 -20 -40} 4.5e9
} -returnCodes error -result "band::at: 4.5e9 lies outside the record, 1e9 to 4e9"

test band-3.5 {frequencies that do not rise} -body {
    band::at {1e9 3e9 2e9} {1 2 3} 1.5e9
} -returnCodes error -result "band::at: frequencies do not rise at point 2"

test band-3.6 {lists of different length} -body {
    band::at {1e9 2e9 3e9} {1 2} 1.5e9
} -returnCodes error -result "band::at: 3 frequencies but 2 values"

test band-3.7 {a record of one point fails, even at that point} -body {
    band::at {8e9} {-12} 8e9
} -returnCodes error -result "band::at: 1 points, at least 2 are needed"


# Time average

test band-4.1 {a ramp on uneven steps averages to its midpoint} -body {
    band::mean {0 1e-9 1.5e-9 4e-9 10e-9} {0 1 1.5 4 10} 0 10e-9
} -match within -result {5.0 1e-12}

test band-4.2 {a window cut inside steps, two levels} -body {
    # 1 mA for 2 ns then 3 mA for 2 ns, joined by a 0.1 ns edge
    set times {0 2e-9 2.1e-9 4e-9 6e-9}
    set values {1e-3 1e-3 3e-3 3e-3 3e-3}
    list [band::mean $times $values 0 2e-9] [band::mean $times $values 2.1e-9 6e-9]
} -match within -result {{1e-3 3e-3} 1e-12}

test band-4.3 {a negative current keeps its sign} -body {
    band::mean {0 1e-9 2e-9 3e-9} {-2e-3 -2e-3 -2e-3 -2e-3} 0.5e-9 2.5e-9
} -match within -result {-2e-3 1e-12}

test band-4.4 {window outside the record} -body {
    band::mean {0 1e-9 2e-9} {1 1 1} 0 3e-9
} -returnCodes error -result "band::mean: window 0 to 3e-9 lies outside the record"

test band-4.5 {reversed window} -body {
    band::mean {0 1e-9 2e-9} {1 1 1} 2e-9 1e-9
} -returnCodes error -result "band::mean: window 2e-9 to 1e-9 is empty or reversed"

test band-4.6 {garbled value} -body {
    band::mean {0 1e-9 2e-9} {1 abc 1} 0 2e-9
} -returnCodes error -match glob -result "band::mean: * is not a pair of real numbers"

finish
