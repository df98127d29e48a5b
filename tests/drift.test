# drift::far_end, drift::edges and drift::grid on the temperature and supply ranges

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Far end

test drift-1.1 {the far end of either end of the range is the other end} -body {
    list [drift::far_end -40 -40 105] [drift::far_end 105 -40 105] \
        [drift::far_end 1.08 1.08 1.32] [drift::far_end 1.32 1.08 1.32]
} -result {105 -40 1.32 1.08}

test drift-1.2 {from 27 C the far end is 105 C, 78 K away against 67 K} -body {
    drift::far_end 27 -40 105
} -result 105

test drift-1.3 {nearer the high end, the far end is the low one} -body {
    list [drift::far_end 40 -40 105] [drift::far_end 1.25 1.08 1.32]
} -result {-40 1.08}

test drift-1.4 {at the middle of the supply range the low end is taken} -body {
    drift::far_end 1.2 1.08 1.32
} -result 1.08

# Window edges

test drift-2.1 {edges on both sides of a point inside the range} -body {
    drift::edges 27 20 -40 105
} -match within -result {{7 47} 1e-9}

test drift-2.2 {supply edges are written without rounding noise} -body {
    drift::edges 1.2 0.06 1.08 1.32
} -result {1.14 1.26}

test drift-2.3 {at either end of the range only the inner edge is left} -body {
    list [drift::edges 105 20 -40 105] [drift::edges -40 20 -40 105]
} -match within -result {{85 -20} 1e-9}

test drift-2.4 {a step past the far end is clipped to it} -body {
    drift::edges 1.08 0.5 1.08 1.32
} -match within -result {1.32 1e-9}

# Sweep grid

test drift-3.1 {steps from an inner point, with both ends, rising} -body {
    drift::grid 27 30 -40 105
} -match within -result {{-40 -33 -3 27 57 87 105} 1e-9}

test drift-3.2 {steps from an end} -body {
    drift::grid 1.32 0.06 1.08 1.32
} -result {1.08 1.14 1.2 1.26 1.32}

# Refused

test drift-4.1 {a point outside the range} -body {
    drift::far_end 125 -40 105
} -returnCodes error -result "drift::far_end: 125 lies outside -40 to 105"

test drift-4.2 {a reversed range} -body {
    drift::edges 27 20 105 -40
} -returnCodes error -result "drift::edges: range 105 to -40 is empty or reversed"

test drift-4.3 {a step that is not positive} -body {
    list [catch {drift::edges 27 0 -40 105} message] $message \
        [catch {drift::grid 27 -10 -40 105} message] $message
} -result {1 {drift::edges: step '0' is not a positive number} 1 {drift::grid: step '-10' is not a positive number}}

test drift-4.4 {a garbled point} -body {
    drift::far_end 27C -40 105
} -returnCodes error -result "drift::far_end: '27C' is not a number"

finish
