# Bench sources of the mixer: the LO and the RF tones, each floating with 50 ohm a side

namespace eval mixer {
    # LO available power (dBm), the level of the reference's measurement
    variable lo_dbm 3
}

# Peak emf of a source of 100 ohm differential that makes power_dbm available
proc mixer::emf {power_dbm} {
    if {![string is double -strict $power_dbm]} { error "mixer: '$power_dbm' is not a power in dBm" }
    return [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $power_dbm / 10.0))}]
}

proc mixer::check_frequency {hz} {
    if {![string is double -strict $hz] || !($hz > 0)} { error "mixer: '$hz' is not a frequency in Hz" }
}

# LO source at lop and lon, and every tone of rf_list ({frequency_hz available_dbm}
# pairs) summed in one source at rfp and rfn
proc mixer::drive_lines {lo_hz rf_list} {
    variable lo_dbm
    mixer::check_frequency $lo_hz
    if {[llength $rf_list] == 0} { error "mixer: no RF tone given" }

    set lines "* LO, [format %g $lo_dbm] dBm available at [format %g $lo_hz] Hz\n"
    append lines "Vlo lo_emf_p lo_emf_n dc 0 sin(0 [format %.6g [mixer::emf $lo_dbm]] [format %.10g $lo_hz])\n"
    append lines "Rlo_p lo_emf_p lop 50\nRlo_n lo_emf_n lon 50\n"

    append lines "* RF tones in series, one source\n"
    set node rf_emf_n
    set index 0
    foreach tone $rf_list {
        if {[llength $tone] != 2} { error "mixer: RF tone '$tone' is not a {frequency_hz available_dbm} pair" }
        lassign $tone hz dbm
        mixer::check_frequency $hz
        incr index
        set next [expr {$index == [llength $rf_list] ? "rf_emf_p" : "rf_emf_$index"}]
        append lines "Vrf$index $next $node dc 0 sin(0 [format %.6g [mixer::emf $dbm]] [format %.10g $hz])\n"
        set node $next
    }
    append lines "Rrf_p rf_emf_p rfp 50\nRrf_n rf_emf_n rfn 50\n"
    return $lines
}

# The mixer between the bench sources and the IF nodes, on the bench's supply
proc mixer::instance_line {ifp ifn} {
    foreach node [list $ifp $ifn] {
        if {![regexp {^[A-Za-z0-9_.]+$} $node]} { error "mixer: '$node' is not a node name" }
    }
    return "Xmixer rfp rfn lop lon $ifp $ifn vdd 0 mixer"
}
