# band::at

source [file join [file dirname [file normalize [info script]]] support.tcl]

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

# Peak in a band

test band-4.1 {the largest value in the band and where it lies} -body {
    band::peak {20e9 24e9 30e9 40e9 54e9 60e9} {5 -30 -12 -25 -40 9} 24e9 54e9
} -result {-12 30e9}

test band-4.2 {the same values in the other order give the other point} -body {
    band::peak {20e9 24e9 30e9 40e9 54e9 60e9} {5 -12 -30 -40 -25 9} 24e9 54e9
} -result {-12 24e9}

test band-4.3 {the band's ends are inside it} -body {
    band::peak {24e9 30e9 54e9} {-40 -50 -30} 24e9 54e9
} -result {-30 54e9}

test band-4.4 {a band with no point of the record fails} -body {
    band::peak {1e9 2e9} {-1 -2} 24e9 54e9
} -returnCodes error -result {band::peak: no point of the record lies from 24e9 to 54e9}

test band-4.5 {a garbled value fails} -body {
    band::peak {24e9 30e9} {-1 nan} 24e9 54e9
} -returnCodes error -result {band::peak: '30e9' 'nan' is not a pair of real numbers}

test band-4.6 {an infinite value fails} -body {
    band::peak {24e9 30e9} {-1 inf} 24e9 54e9
} -returnCodes error -result {band::peak: '30e9' 'inf' is not a pair of real numbers}

test band-4.7 {lists of different length fail} -body {
    band::peak {24e9 30e9} {-1} 24e9 54e9
} -returnCodes error -result {band::peak: 2 frequencies but 1 values}

finish
