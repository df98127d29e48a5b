# stress::worst on small records of known answer

source [file join [file dirname [file normalize [info script]]] support.tcl]

set record {a {0 1 0.5} b {0 -0.6 0.2} c {1 1 1}}

test stress-1.1 {a sign change counts its full swing} -body {
    stress::worst $record {m1 {a b c 0}}
} -result {1.6 m1 a b 1}

test stress-1.2 {the worst device is found in either order} -body {
    set devices_one {m1 {c 0} m2 {b c}}
    set devices_two {m2 {b c} m1 {c 0}}
    list [stress::worst $record $devices_one] [stress::worst $record $devices_two]
} -result {{1.6 m2 b c 1} {1.6 m2 b c 1}}

test stress-1.3 {node 0 is ground} -body {
    stress::worst {a {0.2 -0.7}} {m1 {a 0}}
} -result {0.7 m1 a 0 1}

test stress-2.1 {a node that the record lacks} -body {
    stress::worst $record {m1 {a d}}
} -returnCodes error -result "stress::worst: the record holds no node d of m1"

test stress-2.2 {nodes of unequal length} -body {
    stress::worst {a {0 1} b {0}} {m1 {a b}}
} -returnCodes error -result "stress::worst: node b has 1 samples, not 2"

test stress-2.3 {a sample that is not a number} -body {
    stress::worst {a {0 x} b {0 1}} {m1 {a b}}
} -returnCodes error -result "stress::worst: a sample of m1 is not a number"

test stress-2.4 {an empty record} -body {
    stress::worst {} {m1 {a b}}
} -returnCodes error -result "stress::worst: the record is empty"

test stress-2.5 {no devices} -body {
    stress::worst $record {}
} -returnCodes error -result "stress::worst: no devices given"

finish
