# Post-layout netlist of a drawn block, one device per drawn instance: tclsh layout/pex.tcl BLOCK
#
# Magic's netlist (signoff extract) lists every finger as a device of its own.
# Every layout script draws each device in a subcell of its own, so a
# hierarchical extraction of the GDS tells which fingers form one instance. The
# fingers of an instance become one device with ng set, w and the junction areas
# and perimeters summed, and every other parameter copied. Devices whose
# terminals all share one net are left out, and every capacitor of Magic's
# netlist is kept. Nets are not compared with the schematic, because that is
# LVS's job.
#
# The macro (tclsh layout/pex.tcl macro) holds the blocks and the routed logic.
# Its analog devices are joined in the same way, and the logic's standard cells
# are written as Magic gives them, one device per finger, because LVS matches
# them so. build/pex/macro_analog.spice is the same netlist without the logic,
# for a deck that runs the logic in Icarus on its interface nets. Its nets that
# only capacitors reach are reduced onto their neighbours and its parallel
# capacitors merged, because the sign-off tool's time to read a netlist grows
# about as the square of its length.

namespace eval pex {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable area_keys {w ad pd as ps}

    # the logic's cell in the layout, by the cell that holds it
    variable logic_cells {macro sar_cal}
    # Magic's netlist names a net inside the schematic's instance Xlogic
    # xlogic_NET (x1/n becomes x1_n, in lower case)
    variable logic_prefix xlogic_
    variable logic_nets {clk_d cmp_en_d dec_d done_d en_d ovr_d sense_en_d track_d
        code0_d code1_d code2_d code3_d code4_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d}
}

# SPICE number with its scale suffix
proc pex::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $lower -> value suffix]} {
        return [expr {$value * [dict get $scales $suffix]}]
    }
    error "not a number: $text"
}

# Physical lines of a netlist, with continuations joined: a list of {line_number text}
proc pex::lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "line $number: continuation with nothing before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# One element line: a dict with kind, name, nets, model, params (in order) and value
proc pex::element {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set name [lindex $tokens 0]
    switch -- [string toupper [string index $name 0]] {
        C - R {
            if {[llength $tokens] != 4} {
                error "expected NAME NET NET VALUE"
            }
            pex::number [lindex $tokens 3]
            return [dict create kind [string toupper [string index $name 0]] name $name \
                nets [lrange $tokens 1 2] model "" params {} value [lindex $tokens 3]]
        }
        X {
            set first [lsearch -glob $tokens *=*]
            if {$first < 0} {
                set first [llength $tokens]
            }
            if {$first < 3} {
                error "expected NAME NETS MODEL PARAMETERS"
            }
            set params {}
            foreach token [lrange $tokens $first end] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key value]} {
                    error "parameter '$token' is not KEY=VALUE"
                }
                lappend params $key $value
            }
            return [dict create kind X name $name nets [lrange $tokens 1 [expr {$first - 2}]] \
                model [lindex $tokens [expr {$first - 1}]] params $params value ""]
        }
        default {
            error "unknown element"
        }
    }
}

# Subcircuits of a netlist: dict of name -> {ports {...} elements {...}}
proc pex::subcircuits {text source} {
    set cells {}
    set current ""
    foreach item [pex::lines $text] {
        lassign $item number line
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$current ne ""} {
                error "pex: $source line $number: .subckt inside $current"
            }
            set current [lindex $line 1]
            set ports [lrange $line 2 end]
            set elements {}
            continue
        }
        if {$word eq ".ends"} {
            if {$current eq ""} {
                error "pex: $source line $number: .ends with no .subckt"
            }
            dict set cells $current [dict create ports $ports elements $elements]
            set current ""
            continue
        }
        if {$current eq ""} {
            error "pex: $source line $number: cannot parse outside a subcircuit: $line"
        }
        if {[catch {pex::element $line} element]} {
            error "pex: $source line $number: cannot parse ($element): $line"
        }
        lappend elements $element
    }
    if {$current ne ""} {
        error "pex: $source: .subckt $current has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "pex: $source: no subcircuit"
    }
    return $cells
}

proc pex::is_mos {element} {
    variable mos_models
    expr {[dict get $element kind] eq "X" && [dict get $element model] in $mos_models}
}

proc pex::one_net {nets} {
    expr {[llength [lsort -unique $nets]] == 1}
}

# Model and finger size, the parts of a finger that the layout's hierarchy and
# Magic's netlist both give (signoff adds pre_layout and rfmode to the latter)
proc pex::shape {element} {
    set params [dict get $element params]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "pex: finger [dict get $element name] has no $key"
        }
    }
    list [dict get $element model] \
        w=[format %.6g [pex::number [dict get $params w]]] l=[format %.6g [pex::number [dict get $params l]]]
}

# Parameters that are copied, which every finger of a device must share
proc pex::copied {element} {
    variable area_keys
    set result {}
    foreach {key value} [dict get $element params] {
        if {$key ni $area_keys} {
            lappend result $key $value
        }
    }
    return $result
}

# Junction areas and perimeters of a finger, as numbers
proc pex::junctions {element} {
    set params [dict get $element params]
    set result {}
    foreach key {ad pd as ps} {
        dict set result $key [expr {[dict exists $params $key] ? [pex::number [dict get $params $key]] : 0.0}]
    }
    return $result
}

# Fingers of the layout's drawn instances, from Magic's hierarchical netlist:
# a list of devices, each a dict of instance, nets {d g s b} and fingers (each
# with its own nets and junctions), the top cell's ports beside it. Where the
# top cell holds the logic, its devices are not instances: they come third, as
# a dict of the logic's instances and their fingers.
proc pex::instances {hierarchy block {logic_cell ""}} {
    set cells [pex::subcircuits $hierarchy "the hierarchy of $block"]
    if {![dict exists $cells $block]} {
        error "pex: the hierarchy has no subcircuit $block"
    }
    set fingers {}
    set logic {instances {} fingers {}}
    # the macro's devices lie in a device cell of a block cell
    set depth [expr {$logic_cell eq "" ? 1 : 2}]
    pex::expand $cells $block {} {} fingers $depth $logic_cell logic
    set devices {}
    foreach {instance list} $fingers {
        # one instance may hold more than one device: group its fingers by nets
        set groups {}
        foreach finger $list {
            lassign [dict get $finger nets] d g s b
            set key [pex::class_key [pex::shape $finger] [list $d $g $s $b]]
            dict lappend groups $key $finger
        }
        set index 0
        foreach {key group} $groups {
            set name $instance
            if {[dict size $groups] > 1} {
                append name _[incr index]
            }
            lassign [dict get [lindex $group 0] nets] d g s b
            lappend devices [dict create instance $name nets [list $d $g $s $b] \
                shape [lindex $key 0] fingers $group]
        }
    }
    # nets that the top cell's own labels name, which anchor the blocks' ports
    # where they are not ports of the top cell
    set named [dict get $cells $block ports]
    foreach element [dict get $cells $block elements] {
        foreach net [dict get $element nets] {
            if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $net] && $net ni $named} {
                lappend named $net
            }
        }
    }
    return [list $named $devices $logic]
}

# Walks the hierarchy, collecting each cell instance's MOS fingers with top-level
# net names; nets inside an instance get its path. A finger must lie depth cells
# down. An instance of logic_cell in the top cell goes to the dict logic_name.
proc pex::expand {cells cell path netmap fingers_name {depth 1} {logic_cell ""} {logic_name ""}} {
    upvar $fingers_name fingers
    foreach element [dict get $cells $cell elements] {
        if {[dict get $element kind] ne "X"} {
            continue
        }
        set nets {}
        foreach net [dict get $element nets] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } elseif {$path eq ""} {
                lappend nets $net
            } else {
                lappend nets $path/$net
            }
        }
        set model [dict get $element model]
        if {[dict exists $cells $model] && [llength [dict get $element params]] == 0} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "pex: instance [dict get $element name] of $model has [llength $nets] nets for [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            set name [string range [dict get $element name] 1 end]
            if {$path eq "" && $logic_cell ne "" && $model eq $logic_cell} {
                upvar $logic_name logic
                set found {}
                pex::expand $cells $model $name $inner found
                dict lappend logic instances $name
                foreach {cell_path list} $found {
                    dict lappend logic fingers {*}$list
                }
                continue
            }
            pex::expand $cells $model [expr {$path eq "" ? $name : "$path/$name"}] $inner fingers $depth
            continue
        }
        if {![pex::is_mos $element]} {
            continue
        }
        if {$path eq ""} {
            error "pex: finger [dict get $element name] is drawn in the top cell, outside any device cell, so it cannot be placed in an instance"
        }
        if {[llength [split $path /]] < $depth} {
            error "pex: finger [dict get $element name] is drawn in $path itself, outside any device cell, so it cannot be placed in an instance"
        }
        dict set element nets $nets
        dict lappend fingers $path $element
    }
}

# Class of a device or finger: its shape, gate, body and unordered drain and source
proc pex::class_key {shape nets} {
    lassign $nets d g s b
    list $shape $g $b [lsort [list $d $s]]
}

# Extends the net map by one class pair if they agree: returns the new pairs or "no"
proc pex::bind {map used ours theirs} {
    set added {}
    foreach a $ours b $theirs {
        if {[dict exists $map $a]} {
            if {[dict get $map $a] ne $b} {
                return no
            }
        } elseif {[dict exists $added $a]} {
            if {[dict get $added $a] ne $b} {
                return no
            }
        } else {
            if {[dict exists $used $b] || $b in [dict values $added]} {
                return no
            }
            dict set added $a $b
        }
    }
    return $added
}

# Post-layout netlist text from Magic's netlist and the layout's hierarchy, with
# its counts. Where the top cell holds the logic in an instance of logic_cell,
# the text of the netlist without the logic comes third.
proc pex::write {block magic hierarchy {logic_cell ""}} {
    set cells [pex::subcircuits $magic "Magic's netlist of $block"]
    if {[dict size $cells] != 1 || ![dict exists $cells $block]} {
        error "pex: Magic's netlist of $block must hold the one subcircuit $block"
    }
    set ports [dict get $cells $block ports]
    set elements [dict get $cells $block elements]
    lassign [pex::instances $hierarchy $block $logic_cell] layout_ports devices logic
    if {$logic_cell ne ""} {
        pex::check_logic $block $logic_cell $logic $elements
    }

    # Magic's fingers by class, dummies and the logic's devices left out
    set fingers {}
    set kept {}
    set in_logic {}
    set dummies 0
    foreach element $elements {
        if {[dict get $element kind] eq "X" && [pex::one_net [dict get $element nets]]} {
            incr dummies
            continue
        }
        if {[pex::is_mos $element]} {
            if {[llength [dict get $element nets]] != 4} {
                error "pex: [dict get $element name] has [llength [dict get $element nets]] nets, a MOS device has 4"
            }
            if {$logic_cell ne "" && [pex::inner_nets [dict get $element nets]] ne ""} {
                dict set in_logic [dict get $element name] 1
                continue
            }
            dict lappend fingers [pex::class_key [pex::shape $element] [dict get $element nets]] $element
        } else {
            lappend kept $element
        }
    }

    # the layout's devices by class, dummies left out
    set classes {}
    foreach device $devices {
        if {[pex::one_net [dict get $device nets]]} {
            continue
        }
        dict lappend classes [pex::class_key [dict get $device shape] [dict get $device nets]] $device
    }

    # Net names of the layout's hierarchy against Magic's: the ports and the
    # nets that the top cell labels first, then each class whose nets, as far as
    # they are known, fit exactly one class of Magic's netlist with the same fingers
    set magic_nets $ports
    foreach element $elements {
        lappend magic_nets {*}[dict get $element nets]
    }
    set magic_nets [lsort -unique $magic_nets]
    set map {}
    set used {}
    foreach port $layout_ports {
        if {[lsearch -sorted $magic_nets $port] >= 0} {
            dict set map $port $port
            dict set used $port 1
        }
    }
    set pending [dict keys $classes]
    set matched {}
    while {[llength $pending] > 0} {
        set left {}
        foreach key $pending {
            lassign $key shape g b pair
            set count 0
            foreach device [dict get $classes $key] {
                incr count [llength [dict get $device fingers]]
            }
            set fits {}
            dict for {their list} $fingers {
                if {[dict exists $matched taken $their]} {
                    continue
                }
                lassign $their their_shape their_g their_b their_pair
                if {$their_shape ne $shape || [llength $list] != $count} {
                    continue
                }
                foreach order [lsort -unique [list $their_pair [lreverse $their_pair]]] {
                    set added [pex::bind $map $used [list $g $b {*}$pair] [list $their_g $their_b {*}$order]]
                    if {$added ne "no"} {
                        dict set fits [list $their $added] 1
                    }
                }
            }
            set fits [dict keys $fits]
            if {[llength $fits] == 0} {
                set names [lmap device [dict get $classes $key] {dict get $device instance}]
                error "pex: $block: the fingers of [join $names {, }] cannot be placed: no device of Magic's netlist has their nets and sizes"
            }
            if {[llength $fits] > 1} {
                lappend left $key
                continue
            }
            lassign [lindex $fits 0] their added
            dict for {a b} $added {
                dict set map $a $b
                dict set used $b 1
            }
            dict set matched taken $their 1
            dict set matched $key $their
        }
        if {[llength $left] == [llength $pending]} {
            set names {}
            foreach key $left {
                lappend names {*}[lmap device [dict get $classes $key] {dict get $device instance}]
            }
            error "pex: $block: the fingers of [join $names {, }] cannot be placed: more than one set of nets of Magic's netlist fits them"
        }
        set pending $left
    }
    # A device of the logic has a net inside it, but for one whose every
    # terminal is on the logic's interface or the rails (an inverter from one
    # interface net to another, say), which no drawn instance took
    variable logic_nets
    dict for {their list} $fingers {
        if {[dict exists $matched taken $their]} {
            continue
        }
        set names [lmap finger $list {dict get $finger name}]
        if {$logic_cell eq ""} {
            error "pex: $block: finger [lindex $names 0] of Magic's netlist cannot be placed in any drawn instance"
        }
        foreach finger $list {
            foreach net [dict get $finger nets] {
                if {$net ni $logic_nets && $net ni {vdd vss}} {
                    error "pex: $block: finger [dict get $finger name] of Magic's netlist cannot be placed in any drawn instance or the logic"
                }
            }
            dict set in_logic [dict get $finger name] 1
        }
        dict unset fingers $their
    }
    set logic_devices {}
    foreach element $elements {
        if {[dict exists $in_logic [dict get $element name]]} {
            lappend logic_devices $element
        }
    }
    if {$logic_cell ne ""} {
        pex::compare_logic $block $logic $logic_devices
    }

    # Each instance takes Magic's fingers of its class. Where a class holds more
    # than one instance, each takes the fingers with its own junctions, drain
    # side first. Magic puts the whole area of a net on one finger where drain
    # and source are both on it, so a class of one instance takes all of them.
    set written {}
    dict for {key devices_of} $classes {
        set pool [dict get $fingers [dict get $matched $key]]
        foreach device $devices_of {
            lassign [dict get $device nets] d g s b
            set drain [dict get $map $d]
            set gate [dict get $map $g]
            set source [dict get $map $s]
            set body [dict get $map $b]
            set sums {ad 0.0 pd 0.0 as 0.0 ps 0.0}
            set width 0.0
            unset -nocomplain sample
            foreach finger [dict get $device fingers] {
                set want [pex::oriented $finger [lindex [dict get $finger nets] 0] $d]
                set found [expr {[llength $devices_of] == 1 ? 0 : -1}]
                for {set k 0} {$found < 0 && $k < [llength $pool]} {incr k} {
                    set candidate [lindex $pool $k]
                    set got [pex::oriented $candidate [lindex [dict get $candidate nets] 0] $drain]
                    if {[pex::same_junctions $want $got]} {
                        set found $k
                    }
                }
                if {$found < 0} {
                    error "pex: $block: a finger of [dict get $device instance] has no finger of Magic's netlist with its junctions"
                }
                set candidate [lindex $pool $found]
                set pool [lreplace $pool $found $found]
                set got [pex::oriented $candidate [lindex [dict get $candidate nets] 0] $drain]
                foreach key2 {ad pd as ps} {
                    dict set sums $key2 [expr {[dict get $sums $key2] + [dict get $got $key2]}]
                }
                set width [expr {$width + [pex::number [dict get [dict get $candidate params] w]]}]
                if {[info exists sample] && [pex::copied $candidate] ne [pex::copied $sample]} {
                    error "pex: $block: fingers [dict get $sample name] and [dict get $candidate name] of [dict get $device instance] differ in [pex::copied $sample] against [pex::copied $candidate]"
                }
                set sample $candidate
            }
            lappend written [pex::device_line [dict get $device instance] \
                [list $drain $gate $source $body] $sample $width [llength [dict get $device fingers]] $sums]
        }
        if {[llength $pool] > 0} {
            error "pex: $block: finger [dict get [lindex $pool 0] name] of Magic's netlist cannot be placed in any drawn instance"
        }
    }

    set written [lsort -dictionary $written]
    set counts [dict create fingers [expr {[llength $elements] - $dummies - [llength $kept] - [llength $logic_devices]}] \
        devices [llength $written] dummies $dummies kept [llength $kept] logic [llength $logic_devices]]
    if {$logic_cell eq ""} {
        set text "* $block, post-layout netlist with one device per drawn instance, written by layout/pex.tcl from Magic's netlist\n"
    } else {
        set text "* $block, post-layout netlist with one device per drawn instance of the analog blocks and the logic's\n"
        append text "* standard cells as Magic gives them, written by layout/pex.tcl from Magic's netlist\n"
    }
    append text ".subckt $block [join $ports]\n"
    foreach line $written {
        append text $line\n
    }
    foreach element [concat $logic_devices $kept] {
        append text [pex::element_line $element]\n
    }
    append text ".ends $block\n"
    if {$logic_cell eq ""} {
        return [list $text $counts]
    }
    return [list $text $counts [pex::analog_text $block $ports $written $kept]]
}

# Nets of a list that lie inside the logic
proc pex::inner_nets {nets} {
    variable logic_prefix
    lsearch -all -inline -glob $nets $logic_prefix*
}

# The hierarchy must hold one instance of the logic's cell, and Magic's netlist
# the logic's inner nets and every net of its interface
proc pex::check_logic {block logic_cell logic elements} {
    variable logic_prefix
    variable logic_nets
    set instances [dict get $logic instances]
    if {[llength $instances] != 1} {
        error "pex: $block: the top cell of the hierarchy holds [llength $instances] instances of the logic's cell $logic_cell, not one"
    }
    set inner 0
    set seen {}
    foreach element $elements {
        foreach net [dict get $element nets] {
            dict set seen $net 1
            if {[string match $logic_prefix* $net]} {
                set inner 1
            }
        }
    }
    if {!$inner} {
        error "pex: $block: no net of Magic's netlist starts with $logic_prefix, so the logic's devices cannot be told apart"
    }
    set missing [lmap net $logic_nets {expr {[dict exists $seen $net] ? [continue] : $net}}]
    if {[llength $missing] > 0} {
        error "pex: $block: Magic's netlist has no net [join $missing {, }] of the logic's interface"
    }
}

# The logic's devices of Magic's netlist against those of its instance in the
# hierarchy, by model and size
proc pex::compare_logic {block logic devices} {
    set wanted {}
    foreach finger [dict get $logic fingers] {
        if {![pex::one_net [dict get $finger nets]]} {
            dict incr wanted [pex::shape $finger]
        }
    }
    set found {}
    foreach element $devices {
        dict incr found [pex::shape $element]
    }
    foreach shape [lsort -unique [concat [dict keys $wanted] [dict keys $found]]] {
        set ours [expr {[dict exists $found $shape] ? [dict get $found $shape] : 0}]
        set theirs [expr {[dict exists $wanted $shape] ? [dict get $wanted $shape] : 0}]
        if {$ours != $theirs} {
            error "pex: $block: Magic's netlist gives the logic $ours devices of [join $shape], where its instance [dict get $logic instances] in the hierarchy holds $theirs"
        }
    }
}

# The netlist without the logic: its interface nets become ports, its devices
# and the capacitors inside it are left out, and a capacitor from a net inside
# it to another net is kept from that net to vss. Floating nets are then
# reduced onto their neighbours and parallel capacitors merged.
proc pex::analog_text {block ports written kept} {
    variable logic_nets
    set vss [lsearch -inline -nocase -exact $ports vss]
    if {$vss eq ""} {
        error "pex: $block has no port vss for the capacitors of the logic's nets"
    }
    foreach net $logic_nets {
        if {[lsearch -nocase -exact $ports $net] >= 0} {
            error "pex: $block: the logic's interface net $net is a port of the macro"
        }
    }
    set elements {}
    set moved 0
    foreach element $kept {
        set nets [dict get $element nets]
        set inner [pex::inner_nets $nets]
        if {[llength $inner] == 0} {
            lappend elements $element
            continue
        }
        set others [lmap net $nets {expr {$net in $inner ? [continue] : $net}}]
        if {[dict get $element kind] eq "C"} {
            if {[llength $others] == 0 || [lindex $others 0] in [list $vss 0]} {
                continue
            }
            dict set element nets [list [lindex $others 0] $vss]
            lappend elements $element
            incr moved
            continue
        }
        # a resistor to ground from floating metal in the logic, say
        if {[llength [lmap net $others {expr {$net in [list $vss 0 vdd] ? [continue] : $net}}]] == 0} {
            continue
        }
        error "pex: $block: [dict get $element name] joins the logic's net [lindex $inner 0] to [join $others {, }], which the netlist without the logic cannot keep"
    }
    lassign [pex::reduce_floating [concat $ports $logic_nets] $written $elements] elements floating capacitors

    set text "* ${block}_analog, the post-layout netlist of $block without the logic's standard cells, written by layout/pex.tcl\n"
    append text "* The logic's interface nets are ports. Capacitors inside the logic are left out, and a capacitor\n"
    append text "* from a net inside it to another net is kept from that net to $vss ($moved capacitors).\n"
    append text "* Nets that only capacitors and Rfloat resistors reach are reduced onto their neighbours (star-mesh),\n"
    append text "* and parallel capacitors are merged ($floating nets reduced, $capacitors capacitors written).\n"
    append text ".subckt ${block}_analog [join $ports]\n+ [join $logic_nets]\n"
    set lines [concat $written [lmap element $elements {pex::element_line $element}]]
    foreach line $lines {
        if {[llength [pex::inner_nets [lrange $line 1 end]]] > 0} {
            error "pex: $block: [lindex $line 0] is on a net inside the logic, but it is no device of the logic"
        }
        append text $line\n
    }
    append text ".ends ${block}_analog\n"
    return $text
}

# The resistor that the extraction puts from a floating net to ground
proc pex::is_rfloat {element} {
    expr {[dict get $element kind] eq "R" && [string match Rfloat* [dict get $element name]]
        && [lindex [dict get $element nets] 1] eq "0"}
}

# Eliminates every net that only capacitors and its Rfloat reach from the
# capacitance matrix, which leaves its Schur complement on the other nets, and
# merges the capacitors on each pair of nets into one. Ports, ground, device
# terminals and the nets of other resistors are kept. Returns the elements, the
# count of nets eliminated and the count of capacitors.
proc pex::reduce_floating {ports devices elements} {
    set held [dict create 0 1]
    foreach net $ports {
        dict set held $net 1
    }
    foreach line $devices {
        foreach net [dict get [pex::element $line] nets] {
            dict set held $net 1
        }
    }
    foreach element $elements {
        if {[dict get $element kind] ne "C" && ![pex::is_rfloat $element]} {
            foreach net [dict get $element nets] {
                dict set held $net 1
            }
        }
    }

    # capacitance matrix, off the diagonal: net -> other net -> farads
    set coupling {}
    set first {}
    set others {}
    set names {}
    set floating {}
    foreach element $elements {
        set name [dict get $element name]
        dict set names $name 1
        if {[pex::is_rfloat $element]} {
            set net [lindex [dict get $element nets] 0]
            if {[dict exists $held $net]} {
                lappend others $element
            } else {
                dict set floating $net 1
            }
            continue
        }
        if {[dict get $element kind] ne "C"} {
            lappend others $element
            continue
        }
        lassign [dict get $element nets] a b
        set value [pex::number [dict get $element value]]
        foreach net [list $a $b] {
            if {![dict exists $held $net]} {
                dict set floating $net 1
            }
        }
        if {$a eq $b} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {![dict exists $first $pair]} {
            dict set first $pair [list $name $a $b]
        }
        pex::couple coupling $a $b $value
    }

    # Floating nets go one at a time, the one with the fewest neighbours first
    # to keep the fill-in small. Each step is exact, so the result is the Schur
    # complement of all of them, whatever the order.
    set left [lsort [dict keys $floating]]
    while {[llength $left] > 0} {
        set best -1
        for {set index 0} {$index < [llength $left]} {incr index} {
            set net [lindex $left $index]
            set size [expr {[dict exists $coupling $net] ? [dict size [dict get $coupling $net]] : 0}]
            if {$best < 0 || $size < $fewest} {
                set best $index
                set fewest $size
            }
        }
        pex::eliminate coupling [lindex $left $best]
        set left [lreplace $left $best $best]
    }

    # one capacitor per pair, named after its first capacitor, or new
    dict for {a row} $coupling {
        dict for {b value} $row {
            set pair [lsort [list $a $b]]
            if {$a eq [lindex $pair 0] && ![dict exists $first $pair]} {
                dict set first $pair {}
            }
        }
    }
    set capacitors {}
    set index 0
    dict for {pair origin} $first {
        lassign $pair a b
        if {![dict exists $coupling $a $b]} {
            continue
        }
        if {$origin eq ""} {
            while {[dict exists $names Cf$index]} {
                incr index
            }
            set origin [list Cf$index $a $b]
            dict set names Cf$index 1
        }
        lassign $origin name a b
        lappend capacitors [dict create kind C name $name nets [list $a $b] model "" params {} \
            value [format %.8g [dict get $coupling $a $b]]]
    }
    list [concat $others $capacitors] [dict size $floating] [llength $capacitors]
}

# Adds a capacitor between two nets of the capacitance matrix
proc pex::couple {coupling_name a b value} {
    upvar $coupling_name coupling
    foreach {x y} [list $a $b $b $a] {
        if {[dict exists $coupling $x $y]} {
            dict set coupling $x $y [expr {[dict get $coupling $x $y] + $value}]
        } else {
            dict set coupling $x $y $value
        }
    }
}

# Star-mesh step: a floating net with capacitors C_k to its neighbours is
# replaced by C_i*C_j/sum(C_k) between each pair of them
proc pex::eliminate {coupling_name net} {
    upvar $coupling_name coupling
    if {![dict exists $coupling $net]} {
        return
    }
    set star [dict get $coupling $net]
    dict unset coupling $net
    set total 0.0
    dict for {other value} $star {
        set total [expr {$total + $value}]
        dict unset coupling $other $net
    }
    # capacitors of zero only
    if {$total == 0.0} {
        return
    }
    set neighbours [dict keys $star]
    for {set i 0} {$i < [llength $neighbours]} {incr i} {
        set a [lindex $neighbours $i]
        for {set j [expr {$i + 1}]} {$j < [llength $neighbours]} {incr j} {
            set b [lindex $neighbours $j]
            pex::couple coupling $a $b [expr {[dict get $star $a] * [dict get $star $b] / $total}]
        }
    }
}

# Junctions of a finger with its drain side first, as seen from one drain net
proc pex::oriented {finger listed_drain drain} {
    set junctions [pex::junctions $finger]
    if {$listed_drain eq $drain} {
        return $junctions
    }
    dict create ad [dict get $junctions as] pd [dict get $junctions ps] \
        as [dict get $junctions ad] ps [dict get $junctions pd]
}

proc pex::same_junctions {a b} {
    foreach key {ad pd as ps} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {abs($x - $y) > 1e-6 * max(abs($x), abs($y)) + 1e-21} {
            return 0
        }
    }
    return 1
}

proc pex::device_line {instance nets sample width count sums} {
    set line "X[string map {/ _} $instance] [join $nets] [dict get $sample model]"
    foreach {key value} [dict get $sample params] {
        switch -- $key {
            w { append line " w=[format %.6g [expr {$width * 1e6}]]u" }
            ad - as { append line " $key=[format %.6g [expr {[dict get $sums $key] * 1e12}]]p" }
            pd - ps { append line " $key=[format %.6g [expr {[dict get $sums $key] * 1e6}]]u" }
            ng { error "pex: finger [dict get $sample name] already has ng=$value" }
            default { append line " $key=$value" }
        }
    }
    foreach key {ad pd as ps} {
        if {![dict exists [dict get $sample params] $key]} {
            error "pex: finger [dict get $sample name] has no $key"
        }
    }
    append line " ng=$count"
}

proc pex::element_line {element} {
    set line "[dict get $element name] [join [dict get $element nets]]"
    if {[dict get $element kind] eq "X"} {
        append line " [dict get $element model]"
        foreach {key value} [dict get $element params] {
            append line " $key=$value"
        }
    } else {
        append line " [dict get $element value]"
    }
    return $line
}

# Magic's hierarchical extraction of a block's GDS, in its own folder
# Only its devices are read. The macro's is taken without capacitance, because
# the routed logic's coupling is slow to extract: the logic beside logic_io took
# Magic 86 s with it and 3 s without.
proc pex::hierarchy {block gds folder {capacitance 1}} {
    file delete -force $folder
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $folder hierarchy.tcl]
    set extract [list "extract do local" "extract no resistance"]
    if {!$capacitance} {
        lappend extract "extract no capacitance" "extract no coupling"
    }
    set out [open $script w]
    puts $out [join [list \
        "crashbackups stop" "drc off" "gds readonly true" \
        "gds read [file normalize $gds]" "load $block" "select top cell" "expand" \
        {*}$extract "extract all" \
        "ext2spice lvs" "ext2spice hierarchy on" "ext2spice subcircuit top on" "ext2spice cthresh 0" \
        "ext2spice -o $block.hier.spice" "quit -noprompt"] \n]
    close $out
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc hierarchy.tcl < /dev/null > magic.log 2>@1} problem]
    cd $here
    set netlist [file join $folder $block.hier.spice]
    if {$status || ![file exists $netlist]} {
        error "pex: Magic's hierarchical extraction of $block failed (see [file join $folder magic.log]): $problem"
    }
    return $netlist
}

proc pex::read_file {path what} {
    if {![file exists $path]} {
        error "pex: $what $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc pex::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh layout/pex.tcl BLOCK"
    }
    variable logic_cells
    set block [lindex $argv 0]
    set logic_cell [expr {[dict exists $logic_cells $block] ? [dict get $logic_cells $block] : ""}]
    set gds build/layout/$block.gds
    set magic_netlist build/pex/magic/$block.spice
    set target build/pex/$block.spice
    set analog_target build/pex/${block}_analog.spice
    file delete $target $analog_target
    set magic [pex::read_file $magic_netlist "Magic's netlist"]
    pex::read_file $gds "the layout"
    set hierarchy [pex::read_file [pex::hierarchy $block $gds build/pex/hierarchy/$block [expr {$logic_cell eq ""}]] \
        "the hierarchy"]
    lassign [pex::write $block $magic $hierarchy $logic_cell] text counts analog
    set written [list $target $text]
    if {$logic_cell ne ""} {
        lappend written $analog_target $analog
    }
    foreach {path content} $written {
        set out [open $path.part w]
        puts -nonewline $out $content
        close $out
    }
    foreach {path content} $written {
        file rename -force $path.part $path
    }
    puts "pex: $block: [dict get $counts fingers] fingers of Magic's netlist in [dict get $counts devices] devices,\
        [dict get $counts dummies] devices with every terminal on one net left out,\
        [dict get $counts kept] other elements kept, in $target"
    if {$logic_cell ne ""} {
        puts "pex: $block: [dict get $counts logic] devices of the logic's standard cells as Magic gives them,\
            and $analog_target without them"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "pex.tcl"} {
    if {[catch {pex::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
