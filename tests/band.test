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

finish
