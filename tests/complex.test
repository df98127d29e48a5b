# The complex helpers that the benches' S-parameter lists are read with

source [file join [file dirname [file normalize [info script]]] support.tcl]

test complex-1.1 {parts of a pair} -body {
    list [complex::re {0.5 -0.25}] [complex::im {0.5 -0.25}]
} -result {0.5 -0.25}

test complex-1.2 {magnitude of 3 + 4j} -body {
    complex::mag {3 4}
} -match within -result {5.0 1e-12}

test complex-1.3 {db20 of 0.1j and of 2} -body {
    list [complex::db20 {0 0.1}] [complex::db20 {2 0}]
} -match within -result {{-20 6.0206} 1e-4}

test complex-2.1 {db20 of zero} -body {
    complex::db20 {0 0}
} -returnCodes error -result "complex::db20: magnitude of '0 0' is zero"

test complex-2.2 {a value that is not a pair} -body {
    complex::mag {1 2 3}
} -returnCodes error -result "complex: '1 2 3' is not a {re im} pair of numbers"

test complex-2.3 {a pair with text in it} -body {
    complex::re {0.5 abc}
} -returnCodes error -result "complex: '0.5 abc' is not a {re im} pair of numbers"

test complex-3.1 {the benches' dB list} -body {
    source [file join $::project_root benches common.tcl]
    bench::db_list {{0.2 0} {0 -0.5}}
} -match within -result {{-13.9794 -6.0206} 1e-4}

finish
