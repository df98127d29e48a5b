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

# Power in dBm of a tone of peak amplitude across a load of ohms
proc mixer::dbm {amplitude ohms} {
    foreach value [list $amplitude $ohms] {
        if {![string is double -strict $value] || !($value > 0)} { error "mixer: '$value' is not a positive amplitude or load" }
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $ohms) / 1e-3)}]
}

proc mixer::check_frequency {hz} {
    if {![string is double -strict $hz] || !($hz > 0)} { error "mixer: '$hz' is not a frequency in Hz" }
}

# LO source at lop and lon, and every tone of rf_list ({frequency_hz available_dbm},
# with the tone's phase in degrees as an optional third field) summed in one
# source at rfp and rfn
proc mixer::drive_lines {lo_hz rf_list} {
    variable lo_dbm
    mixer::check_frequency $lo_hz

    set lines "* LO, [format %g $lo_dbm] dBm available at [format %g $lo_hz] Hz\n"
    append lines "Vlo lo_emf_p lo_emf_n dc 0 sin(0 [format %.6g [mixer::emf $lo_dbm]] [format %.10g $lo_hz])\n"
    append lines "Rlo_p lo_emf_p lop 50\nRlo_n lo_emf_n lon 50\n"

    # with no tone the RF source is its 100 ohm alone
    if {[llength $rf_list] == 0} {
        return [append lines "* RF source, no tone\nRrf_p rf_emf rfp 50\nRrf_n rf_emf rfn 50\n"]
    }
    append lines "* RF tones in series, one source\n"
    set node rf_emf_n
    set index 0
    foreach tone $rf_list {
        if {[llength $tone] != 2 && [llength $tone] != 3} {
            error "mixer: RF tone '$tone' is not a {frequency_hz available_dbm} pair"
        }
        lassign [concat $tone 0] hz dbm phase
        mixer::check_frequency $hz
        if {![string is double -strict $phase]} { error "mixer: '$phase' is not a phase in degrees" }
        incr index
        set next [expr {$index == [llength $rf_list] ? "rf_emf_p" : "rf_emf_$index"}]
        set wave "0 [format %.6g [mixer::emf $dbm]] [format %.10g $hz]"
        if {$phase != 0} { append wave " 0 0 [format %.10g $phase]" }
        append lines "Vrf$index $next $node dc 0 sin($wave)\n"
        set node $next
    }
    append lines "Rrf_p rf_emf_p rfp 50\nRrf_n rf_emf_n rfn 50\n"
    return $lines
}

# The mixer between the bench sources and the IF nodes, on the bench's supply:
# the drawn cell with its lumped transformer, balun and coils
proc mixer::instance_line {ifp ifn} {
    foreach node [list $ifp $ifn] {
        if {![regexp {^[A-Za-z0-9_.]+$} $node]} { error "mixer: '$node' is not a node name" }
    }
    return "Xmixer rfp rfn lop lon $ifp $ifn vdd 0 mixer_top"
}

# Circuit files of the mixer for a deck beside the configuration's netlist text.
# Where that netlist holds the drawn cell (a configuration with the cell mixer),
# only the lumped parts around it come from circuits/, so that the deck simulates
# the netlist's mixer and not a second copy of the schematic.
proc mixer::files {netlist} {
    if {[regexp -nocase -line {^\s*\.subckt\s+mixer\s} $netlist]} {
        return {circuits/mixer_top.sp}
    }
    return {circuits/mixer.sp circuits/mixer_top.sp}
}

# Every MOS device of the mixer as it sits in a deck with instance_line: a dict of
# device name to its drain, gate, source and body nodes, subcircuits of the text
# taken apart from mixer_top down, inner nodes under xmixer
proc mixer::devices {text ifp ifn} {
    set subckts [dict create]
    set name ""
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set fields [regexp -all -inline {[^\s=]+(?:=\S+)?} [string tolower [lindex [split $line ";"] 0]]]
        if {[lindex $fields 0] eq ".subckt"} {
            set name [lindex $fields 1]
            set ports [lsearch -all -inline -not [lrange $fields 2 end] *=*]
            dict set subckts $name [dict create ports $ports lines {}]
        } elseif {[lindex $fields 0] eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match x* [lindex $fields 0]]} {
            set nodes [lsearch -all -inline -not [lrange $fields 1 end] *=*]
            dict with subckts $name { lappend lines [concat [lindex $fields 0] $nodes] }
        }
    }
    if {![dict exists $subckts mixer_top]} { error "mixer: the text holds no subcircuit mixer_top" }
    set top [dict create]
    foreach port [dict get $subckts mixer_top ports] node [list rfp rfn lop lon $ifp $ifn vdd 0] {
        if {$node eq ""} { error "mixer: the subcircuit mixer_top has more than eight ports" }
        dict set top $port $node
    }
    set devices [dict create]
    mixer::collect $subckts mixer_top $top xmixer devices
    if {[dict size $devices] == 0} { error "mixer: the subcircuit mixer_top holds no MOS device" }
    return $devices
}

proc mixer::collect {subckts name map prefix devices_var} {
    upvar $devices_var devices
    foreach line [dict get $subckts $name lines] {
        set instance [lindex $line 0]
        set model [lindex $line end]
        set nodes {}
        foreach node [lrange $line 1 end-1] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } else {
                lappend nodes $prefix.$node
            }
        }
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            if {[llength $nodes] != 4} { error "mixer: $instance has [llength $nodes] terminals, not 4" }
            dict set devices $prefix.$instance $nodes
        } elseif {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] node $nodes {
                if {$port eq "" || $node eq ""} { error "mixer: $instance does not match the ports of $model" }
                dict set inner $port $node
            }
            mixer::collect $subckts $model $inner $prefix.$instance devices
        }
    }
}
