# band::at, band::peak and band::edges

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

# Band within a drop of the peak

set band_freqs {6e9 6.5e9 7e9 7.5e9 8e9 8.5e9 9e9 9.5e9 10e9}

test band-5.1 {edges of the 1-dB band, each crossing interpolated} -body {
    band::edges $band_freqs {8 9 10.6 11.4 12 11.8 11.5 10.5 9} 1
} -match within -result {{7.25e9 9.25e9 12 8e9} 1e-3}

test band-5.2 {the same curve mirrored gives the edges mirrored} -body {
    band::edges $band_freqs {9 10.5 11.5 11.8 12 11.4 10.6 9 8} 1
} -match within -result {{6.75e9 8.75e9 12 8e9} 1e-3}

test band-5.3 {a second peak beyond a dip does not widen the band} -body {
    band::edges $band_freqs {8 9 10.6 11.4 12 10.5 11.8 10 9} 1
} -match within -result {{7.25e9 8.333333e9 12 8e9} 1e3}

test band-5.4 {a point exactly 1 dB down is the edge} -body {
    band::edges $band_freqs {8 9 11 11.5 12 11.5 11 9 8} 1
} -match within -result {{7e9 9e9 12 8e9} 1e-3}

test band-5.5 {a peak at the record's end fails} -body {
    band::edges $band_freqs {4 5 6 7 8 9 10 11 12} 1
} -returnCodes error -result {band::edges: the band within 1 of the peak at 10e9 reaches the record's end at 10e9, so it has no upper edge}

test band-5.6 {a peak at the record's start fails} -body {
    band::edges $band_freqs {12 11 10 9 8 7 6 5 4} 1
} -returnCodes error -result {band::edges: the band within 1 of the peak at 6e9 reaches the record's start at 6e9, so it has no lower edge}

test band-5.7 {a band that never falls 1 dB below the peak on one side fails} -body {
    band::edges $band_freqs {11.5 11.2 11.4 11.6 12 11.8 10.5 9 8} 1
} -returnCodes error -result {band::edges: the band within 1 of the peak at 8e9 reaches the record's start at 6e9, so it has no lower edge}

test band-5.8 {a garbled value fails} -body {
    band::edges {7e9 8e9 9e9} {10 nan 10} 1
} -returnCodes error -result {band::edges: '8e9' 'nan' is not a pair of real numbers}

test band-5.9 {frequencies that do not rise fail} -body {
    band::edges {7e9 9e9 8e9} {10 12 10} 1
} -returnCodes error -result {band::edges: frequencies do not rise at point 2}

test band-5.10 {a drop that is not positive fails} -body {
    list [catch {band::edges {7e9 8e9 9e9} {10 12 10} 0} one] $one [catch {band::edges {7e9 8e9 9e9} {10 12 10} 1dB} two] $two
} -result {1 {band::edges: '0' is not a drop} 1 {band::edges: '1dB' is not a drop}}

test band-5.11 {lists of different length fail} -body {
    band::edges {7e9 8e9 9e9} {10 12} 1
} -returnCodes error -result {band::edges: 3 frequencies but 2 values}

finish
