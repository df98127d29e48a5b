# meas::read, meas::worst and meas::worst_point on lines as ngspice 45 prints them

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Lines as ngspice 45 prints them for find, max, avg and print
set log {No. of Data Rows : 79
gain_db             =  8.633123e+00
s11_band_db         =  -1.942011e+01 at=  9.000000e+09
supply_current      =  -1.692810e-02 from=  7.615000e-07 to=  8.500000e-07
p_mw = 2.0313720000e+01
}

test meas-1.1 {find, max, avg and print results} -body {
    set values [meas::read $log {gain_db s11_band_db supply_current p_mw}]
    lmap name {gain_db s11_band_db supply_current p_mw} { dict get $values $name }
} -match within -result {{8.633123 -19.42011 -0.0169281 20.31372} 1e-9}

test meas-1.2 {a worst found inside its band} -body {
    meas::worst $log s11_band_db 7e9 9e9
} -match within -result {-19.42011 1e-9}

test meas-1.2.1 {a worst and the point where it was found} -body {
    meas::worst_point $log s11_band_db 7e9 9e9
} -match within -result {{-19.42011 9e9} 1e-3}

test meas-1.3 {a name that only starts the same is not taken} -body {
    meas::read "gain_db_uncal        =  7.4e+00\n" gain_db
} -returnCodes error -result "meas::read: the log holds 0 results named gain_db, not one"

# Refused

test meas-2.1 {a failed meas, even with an older result of its name in the log} -body {
    meas::read "gain_db             =  8.6e+00\n meas sp gain_db find s21_db at=30e9 failed!\n" gain_db
} -returnCodes error -result "meas::read: ngspice reported the measure gain_db as failed"

test meas-2.2 {a meas with an unknown function} -body {
    meas::read "\tmeasure 'gain_db'  failed\nError: measure  gain_db  :\n" gain_db
} -returnCodes error -result "meas::read: ngspice reported the measure gain_db as failed"

test meas-2.3 {a missing result} -body {
    meas::read $log nf_db
} -returnCodes error -result "meas::read: the log holds 0 results named nf_db, not one"

test meas-2.4 {a result printed twice} -body {
    meas::read "$log\ngain_db             =  7.0e+00\n" gain_db
} -returnCodes error -result "meas::read: the log holds 2 results named gain_db, not one"

test meas-2.5 {nan, a complex value and trailing text} -body {
    list [catch {meas::read "nf_db = nan\n" nf_db} one] $one \
        [catch {meas::read "p_mw = 2.0e+01,1.0e-03\n" p_mw} two] $two \
        [catch {meas::read "p_mw = 2.0e+01 mW\n" p_mw} three] $three
} -result {1 {meas::read: cannot read 'nf_db = nan'} 1 {meas::read: cannot read 'p_mw = 2.0e+01,1.0e-03'} 1 {meas::read: cannot read 'p_mw = 2.0e+01 mW'}}

test meas-2.6 {an average over a window that holds no point} -body {
    meas::read "supply_current      =  0.000000e+00 from=  3.000000e-08 to=  2.000000e-08\n" supply_current
} -returnCodes error -result "meas::read: the window of supply_current runs from 3.000000e-08 to 2.000000e-08"

test meas-2.7 {an integral over a window that holds no point} -body {
    meas::read "area                =  0.00000e+00 from=  nan to=  2.00000e-08\n" area
} -returnCodes error -result "meas::read: cannot read 'area                =  0.00000e+00 from=  nan to=  2.00000e-08'"

test meas-2.8 {a worst found outside its band, either side} -body {
    list [catch {meas::worst "mu_min = 1.0e+00 at=  5.0e+10\n" mu_min 0.1e9 40e9} one] $one \
        [catch {meas::worst "mu_min = 1.0e+00 at=  0.0e+00\n" mu_min 0.1e9 40e9} two] $two
} -result {1 {meas::worst: mu_min was found at 5.0e+10, outside 0.1e9 to 40e9} 1 {meas::worst: mu_min was found at 0.0e+00, outside 0.1e9 to 40e9}}

test meas-2.9 {a worst read from a find, which says nothing of where} -body {
    meas::worst $log gain_db 7e9 9e9
} -returnCodes error -result "meas::worst: gain_db gives no point where it was found"

test meas-2.9.1 {a point found outside its band, a garbled point or none, with the point asked for} -body {
    list [catch {meas::worst_point "mu_min = 1.0e+00 at=  5.0e+10\n" mu_min 0.1e9 40e9} one] $one \
        [catch {meas::worst_point "mu_min = 1.0e+00 at=  nan\n" mu_min 0.1e9 50e9} two] $two \
        [catch {meas::worst_point $log gain_db 7e9 9e9} three] $three
} -result {1 {meas::worst: mu_min was found at 5.0e+10, outside 0.1e9 to 40e9} 1 {meas::read: cannot read 'mu_min = 1.0e+00 at=  nan'} 1 {meas::worst: gain_db gives no point where it was found}}

test meas-2.10 {a name that ngspice would not take} -body {
    meas::read $log [list {gain db}]
} -returnCodes error -result "meas::read: 'gain db' is not a vector name"

finish
