# port::reflection, port::tone_grid and port::worst_db on known answers

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Reflection from the port's voltage and current, 100 ohm reference

test port-1.1 {a matched load reflects nothing} -body {
    port::reflection {0.5 0} {0.005 0} 100
} -match within -result {{0 0} 1e-12}

test port-1.2 {50 ohm on a 100 ohm reference is -1/3, 200 ohm is +1/3} -body {
    list [port::reflection {0.5 0} {0.01 0} 100] [port::reflection {0.5 0} {0.0025 0} 100]
} -match within -result {{{-0.33333 0} {0.33333 0}} 1e-5}

test port-1.3 {open and short} -body {
    list [port::reflection {1 0} {0 0} 100] [port::reflection {0 0} {0.01 0} 100]
} -match within -result {{{1 0} {-1 0}} 1e-12}

test port-1.4 {a reactance of -100 ohm reflects -j} -body {
    port::reflection {0 -1} {0.01 0} 100
} -match within -result {{0 -1} 1e-12}

test port-1.5 {a current that leaves the port reads as gain, not as a match} -body {
    port::reflection {0.5 0} {-0.0025 0} 100
} -match within -result {{3 0} 1e-12}

test port-2.1 {a garbled voltage} -body {
    port::reflection {0.5} {0.005 0} 100
} -returnCodes error -result "complex: '0.5' is not a {re im} pair of numbers"

test port-2.2 {a reference impedance that is not positive} -body {
    port::reflection {0.5 0} {0.005 0} 0
} -returnCodes error -result "port::reflection: reference impedance '0' must be positive"

test port-2.3 {no incident wave} -body {
    port::reflection {1 0} {-0.01 0} 100
} -returnCodes error -result "port::reflection: the incident wave is zero"

# Tone grid of a port pumped at 20 GHz

proc distances {tones lo} {
    lmap tone $tones {
        set residue [expr {fmod($tone, $lo)}]
        expr {round(min($residue, $lo - $residue) / 1e6)}
    }
}

test port-3.1 {tones near those asked, moved where an image or 10 GHz would clash} -body {
    port::tone_grid {0.5e9 8e9 12e9 20e9 10e9 28e9} 20e9 0.25e9
} -match within -result {{0.5e9 8e9 11.75e9 19.75e9 9.75e9 27.75e9} 1}

test port-3.2 {every tone of a long list keeps a distance of its own} -body {
    set tones [port::tone_grid {0.5e9 1e9 2e9 4e9 8e9 12e9 16e9 20e9 24e9 28e9 32e9 40e9 50e9} 20e9 0.25e9]
    set found [distances $tones 20e9]
    list [llength $found] [llength [lsort -unique $found]] [expr {0 in $found || 10000 in $found}]
} -result {13 13 0}

test port-3.3 {an LO that is not a multiple of the step} -body {
    port::tone_grid {1e9} 20.1e9 0.25e9
} -returnCodes error -result "port::tone_grid: the LO at 20.1e9 Hz is not a multiple of the step 0.25e9 Hz"

test port-3.4 {more tones than the grid has distances} -body {
    port::tone_grid {1e9 2e9 3e9 4e9} 2e9 0.5e9
} -returnCodes error -result "port::tone_grid: no free grid point is left near 2e9 Hz"

test port-3.5 {a garbled frequency} -body {
    port::tone_grid {1e9 two} 20e9 0.25e9
} -returnCodes error -result "port::tone_grid: 'two' is not a positive frequency"

# Worst reflection over a band

test port-4.1 {the worst is found in either order} -body {
    list [port::worst_db {1e9 2e9 3e9} {{0.1 0} {0 0.5} {0.2 0}} 0.5e9 16e9] \
        [port::worst_db {3e9 2e9 1e9} {{0.2 0} {0 0.5} {0.1 0}} 0.5e9 16e9]
} -match within -result {{{-6.0206 2e9} {-6.0206 2e9}} 1e-4}

test port-4.2 {points outside the band are left out} -body {
    port::worst_db {1e9 20e9} {{0.1 0} {0.9 0}} 0.5e9 16e9
} -match within -result {{-20 1e9} 1e-9}

test port-4.3 {a band without a tone} -body {
    port::worst_db {20e9 30e9} {{0.1 0} {0.9 0}} 0.5e9 16e9
} -returnCodes error -result "port::worst_db: no tone lies in 0.5e9 to 16e9 Hz"

test port-4.4 {one reflection short} -body {
    port::worst_db {1e9 2e9} {{0.1 0}} 0.5e9 16e9
} -returnCodes error -result "port::worst_db: 2 frequencies for 1 reflections"

finish
