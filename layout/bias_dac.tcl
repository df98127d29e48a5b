# inabsorb bias DAC: IREF diode, cascode bias, group cascodes and switches, PMOS mirror into Mb, VB isolation

source layout/draw.tcl

# Rb in two series segments. Each joint adds two head resistances (2 x 70 ohm at
# w = 0.5 um), so each segment is 0.13 um shorter than half of 95 um.
set rb_length 47.37

# Riso in four segments of 49 um, 100.1 kohm at tt with its eight heads
set riso_length 49

# Devices: row, name, kind, finger width, l, fingers, even strips, odd strips, gate
# (widths and lengths as in circuits/bias_dac.sp). Mref is drawn in two rows of 14
# and 13 fingers, and Mpm in two mirrored halves of 19 fingers either side of Mpd,
# which LVS merges into the schematic's devices. Mpd's three fingers cannot share
# a diffusion with Mpm, because an odd count leaves one of its drain strips
# serving a finger of each device.
set devices {
    A Mco nmos 0.5 0.13 1 vss vcas en_a_b
    A Mxe nmos 1 0.13 1 vss xs en_a
    A Mvb nmos 2 0.13 1 vss vs en_a_b
    A Mdn nmos 0.5 0.13 1 vss done_b done
    A Mbyn nmos 3 0.13 3 vb vs done_b
    B Mcb nmos 2 0.3 2 cb vcas vcas
    B Mc_base nmos 2 0.3 3 dac_base sum vcas
    C1 Mref_a nmos 2 4 14 vss iref iref
    C2 Mref_b nmos 2 4 13 vss iref iref
    C2 Mxn nmos 2 4 4 xs xb iref
    D Mpx pmos 4 1 2 vdd xb xb
    D Mpy pmos 4 1 2 vdd vcas xb
    D Mpu pmos 1 0.13 1 vdd sum en_a
    E Mdl pmos 12 0.5 1 vdd vdd vdd
    E Mpm_a pmos 12 0.5 19 vdd vs sum
    E Mpd pmos 12 0.5 3 vdd sum sum
    E Mpm_b pmos 12 0.5 19 vs vdd sum
    E Mdr pmos 12 0.5 1 vdd vdd vdd
    F Mbyp pmos 5 0.13 2 vb vs done
    F Mdp pmos 1 0.13 1 vdd done_b done
}
for {set k 0} {$k < 5} {incr k} {
    lappend devices A Mo$k nmos 0.3 0.13 1 vss cas$k code${k}_b
    lappend devices A Mt${k}n nmos 0.5 0.13 1 cas$k vcas code$k
    # two units to a 2 um finger, bit 0 in one of 1 um
    if {$k == 0} {
        lappend devices B Mc0 nmos 1 0.3 1 dac0 sum cas0
    } else {
        lappend devices B Mc$k nmos 2 0.3 [expr {1 << ($k - 1)}] dac$k sum cas$k
    }
    lappend devices D Mt${k}p pmos 0.5 0.13 1 cas$k vcas code${k}_b
}

# vs carries Mb's current, up to 0.96 mA at code 31 with IREF 10% high, so its
# track takes three slots and its vertical is 1 um wide
set track_slots {vs 3}
set vertical_width {vs 200}

# vb's strips in rows A and F rise on Metal2 to a line of their own above the
# row, and the bypass devices keep their vs contacts in the lower and their vb
# contacts in the upper 40% of each finger. Full strips of both nets side by
# side would put several fF straight across Riso.
set rising {A vb F vb}
set split_contacts {Mbyp Mbyn}

# Columns from the left: verticals first, then the devices of each row. vb's
# vertical is the last of the bias column, so it runs far from vs's.
set columns {
    bias {en_a en_a_b iref vs xs vcas xb sum cb done done_b vb} {A {Mco Mxe Mvb Mdn Mbyn} D {Mpx Mpy Mpu} F {Mbyp Mdp}}
    base {dac_base} {B {Mcb Mc_base}}
}
for {set k 0} {$k < 5} {incr k} {
    lappend columns bit$k [list code$k code${k}_b dac$k cas$k] \
        [list A [list Mo$k Mt${k}n] B [list Mc$k] D [list Mt${k}p]]
}
set full_rows {C1 {Mref_a} C2 {Mref_b Mxn} E {Mdl Mpm_a Mpd Mpm_b Mdr}}
set rows {A B C1 C2 D E F}
set pmos_rows {D E F}

# Ports on the bottom edge (Metal3 verticals), vs and vb on the top edge
set bottom_ports {iref done dac_base dac0 dac1 dac2 dac3 dac4 code0 code1 code2 code3 code4
    code0_b code1_b code2_b code3_b code4_b en_a en_a_b}
set top_ports {vs vb}
set port_order {iref vs vb done dac_base dac0 dac1 dac2 dac3 dac4 code0 code1 code2 code3 code4
    code0_b code1_b code2_b code3_b code4_b en_a en_a_b vdd vss}

if {[catch {
    units internal

    # MOS subcell from the kit's generator with its gate pads joined on Metal1
    proc device {name kind w l nf} {
        load $name -silent
        box values 0 0 0 0
        set gen sg13g2::sg13_lv_$kind
        set p [dict merge [${gen}_defaults] [list w $w l $l nf $nf m 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]]
        ${gen}_draw $p
        lassign [join_gate_pads] px1 py1 px2 py2
        set geo [dict create cell [box values] bar [list [expr {$py1 - 5}] [expr {$py2 + 5}]]]
        select clear
        select area [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set strips [strip_centres $x1 $x2 $nf]
        dict set geo strips $strips
        dict set geo sy [list $y1 $y2]
        return $geo
    }

    # Contacts of a device cut back to the lower or the upper 40% of each strip,
    # the upper for the nets that rise
    proc split_contacts {geo kind nets up} {
        set diff [string index $kind 0]diff
        set contact [string index $kind 0]dc
        lassign [dict get $geo sy] y1 y2
        set part [expr {($y2 - $y1) * 2 / 5}]
        foreach sx [dict get $geo strips] net $nets {
            if {$net in $up} {
                box values [expr {$sx - 30}] $y1 [expr {$sx + 30}] [expr {$y2 - $part}]
            } else {
                box values [expr {$sx - 30}] [expr {$y1 + $part}] [expr {$sx + 30}] $y2
            }
            erase $contact
            erase m1
            paint $diff
        }
    }

    # cells, and the net on every strip
    set dev [dict create]
    foreach {row name kind w l nf even odd gate} $devices {
        set geo [device bd_[string tolower $name] $kind $w $l $nf]
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend nets [expr {$k % 2 == 0 ? $even : $odd}]
        }
        set up [expr {[dict exists $rising $row] ? [dict get $rising $row] : {}}]
        if {$name in $split_contacts} {split_contacts $geo $kind $nets $up}
        dict set dev $name [dict create row $row kind $kind geo $geo nets $nets gate $gate]
    }

    # x of every device and vertical: columns first, full rows from the left edge
    set track 120
    set x 0
    set vertical_x [dict create]
    foreach {column nets groups} $columns {
        foreach net $nets {
            set w [expr {[dict exists $vertical_width $net] ? [dict get $vertical_width $net] : 60}]
            dict set vertical_x $net [expr {$x + 30 + $w / 2}]
            incr x [expr {$w + 60}]
        }
        set x_devices [expr {$x + 60}]
        set x_next $x_devices
        foreach {row names} $groups {
            set xr $x_devices
            foreach name $names {
                lassign [dict get $dev $name geo cell] cx1 cy1 cx2 cy2
                dict set dev $name x [expr {$xr - $cx1}]
                set xr [expr {$xr - $cx1 + $cx2 + 120}]
            }
            set x_next [expr {max($x_next, $xr)}]
        }
        set x [expr {$x_next + 60}]
    }
    foreach {row names} $full_rows {
        set xr 0
        foreach name $names {
            lassign [dict get $dev $name geo cell] cx1 cy1 cx2 cy2
            dict set dev $name x [expr {$xr - $cx1}]
            set xr [expr {$xr - $cx1 + $cx2 + ($row eq "E" ? 60 : 200)}]
        }
    }

    # Spans of each net in each bundle: sd below a row, g above it
    set spans [dict create]
    set bundles_of [dict create]
    dict for {name d} $dev {
        set row [dict get $d row]
        set x0 [dict get $d x]
        set up [expr {[dict exists $rising $row] ? [dict get $rising $row] : {}}]
        foreach sx [dict get $d geo strips] net [dict get $d nets] {
            if {$net in {vss vdd} || $net in $up} continue
            dict lappend spans "$row sd $net" [expr {$x0 + $sx}]
        }
        set gate [dict get $d gate]
        if {$gate ne "vdd"} {dict lappend spans "$row g $gate" $x0}
    }
    dict for {key xs} $spans {
        lassign $key row kind net
        if {![dict exists $vertical_x $net]} {error "net $net has no vertical"}
        dict lappend spans $key [dict get $vertical_x $net]
        dict lappend bundles_of $net "$row $kind"
    }

    # Tracks: in each bundle, a net takes the lowest track that its span leaves free
    set track_of [dict create]
    set ntracks [dict create]
    foreach row $rows {
        foreach kind {sd g} {
            set taken {}
            set keys [lsort [lmap k [dict keys $spans "$row $kind *"] {set k}]]
            foreach key $keys {
                set xs [dict get $spans $key]
                set net [lindex $key 2]
                set slots [expr {[dict exists $track_slots $net] ? [dict get $track_slots $net] : 1}]
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 30}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 30}]
                for {set t 0} {1} {incr t} {
                    set free 1
                    foreach {tt a b} $taken {
                        if {$tt >= $t && $tt < $t + $slots && $x1 < $b + 80 && $a < $x2 + 80} {set free 0}
                    }
                    if {$free} break
                }
                for {set k 0} {$k < $slots} {incr k} {lappend taken [expr {$t + $k}] $x1 $x2}
                dict set track_of $key [list $t $x1 $x2 $slots]
            }
            set n 0
            foreach {tt a b} $taken {set n [expr {max($n, $tt + 1)}]}
            dict set ntracks "$row $kind" $n
        }
    }

    # Rows from the bottom: tie, source and drain tracks, devices, gate tracks
    set y_ports 0
    set y [expr {$y_ports + 200 + 88 + 120}]
    set track_base [dict create]
    set rising_y [dict create]
    set tie_y [dict create]
    foreach row $rows {
        set tie_h [expr {$row in $pmos_rows ? 200 : 88}]
        if {$row eq "D"} {incr y 200}
        dict set tie_y $row [list $y [expr {$y + $tie_h}]]
        set y [expr {$y + $tie_h + 100}]
        dict set track_base "$row sd" [expr {$y + 30}]
        set y [expr {$y + [dict get $ntracks "$row sd"] * $track + 60}]
        set top $y
        dict for {name d} $dev {
            if {[dict get $d row] ne $row} continue
            lassign [dict get $d geo sy] sy1 sy2
            lassign [dict get $d geo bar] b1 b2
            dict set dev $name y [expr {$y - $sy1}]
            set top [expr {max($top, $y - $sy1 + $b2)}]
        }
        set y [expr {$top + 120}]
        if {[dict exists $rising $row]} {
            dict set rising_y $row [expr {$y + 30}]
            set y [expr {$y + 240}]
        }
        dict set track_base "$row g" [expr {$y + 30}]
        set y [expr {$y + [dict get $ntracks "$row g"] * $track + 100}]
    }
    set y_rows_top $y

    # centre of a net's track in a bundle, and its half width
    proc net_y {row kind net} {
        lassign [dict get $::track_of "$row $kind $net"] t x1 x2 slots
        expr {[dict get $::track_base "$row $kind"] + ($t + ($slots - 1) / 2.0) * $::track}
    }
    proc net_half {row kind net} {
        expr {([lindex [dict get $::track_of "$row $kind $net"] 3] * $::track - 60) / 2}
    }

    start bias_dac

    # devices, strips down to their tracks or ties, gates up to theirs
    set x_right 0
    set rising_x [dict create]
    dict for {name d} $dev {
        set x0 [dict get $d x]
        set y0 [dict get $d y]
        set row [dict get $d row]
        place bd_[string tolower $name] $x0 $y0
        lassign [dict get $d geo cell] cx1 cy1 cx2 cy2
        set x_right [expr {max($x_right, $x0 + $cx2)}]
        lassign [dict get $d geo sy] sy1 sy2
        lassign [dict get $d geo bar] b1 b2
        set up [expr {[dict exists $rising $row] ? [dict get $rising $row] : {}}]
        foreach sx [dict get $d geo strips] net [dict get $d nets] {
            set xs [expr {$x0 + $sx}]
            if {$net in $up} {
                # via on the contact's top, Metal2 over the gate bar to the line
                set yv [expr {$y0 + $sy2 - 40}]
                set yl [dict get $rising_y $row]
                rect m1 [expr {$xs - 26}] [expr {$yv - 40}] [expr {$xs + 26}] [expr {$y0 + $sy2}]
                rect via1 [expr {$xs - 20}] [expr {$yv - 20}] [expr {$xs + 20}] [expr {$yv + 20}]
                rect m2 [expr {$xs - 30}] [expr {$yv - 30}] [expr {$xs + 30}] [expr {$yl + 30}]
                dict lappend rising_x "$row $net" $xs
                continue
            }
            if {$net in {vss vdd}} {
                set yt [lindex [dict get $tie_y $row] 0]
                rect m1 [expr {$xs - 26}] $yt [expr {$xs + 26}] [expr {$y0 + $sy1 + 10}]
                continue
            }
            set yt [expr {int([net_y $row sd $net])}]
            set h [net_half $row sd $net]
            rect m1 [expr {$xs - 26}] [expr {$yt - $h}] [expr {$xs + 26}] [expr {$y0 + $sy1 + 10}]
            rect via1 [expr {$xs - 20}] [expr {$yt - $h + 10}] [expr {$xs + 20}] [expr {$yt + $h - 10}]
        }
        set gate [dict get $d gate]
        if {$gate eq "vdd"} {
            # dummy: every strip and the gate bar on the tie
            foreach sx [dict get $d geo strips] {
                rect m1 [expr {$x0 + $sx - 26}] [expr {$y0 + $sy2 - 10}] [expr {$x0 + $sx + 26}] [expr {$y0 + $b2}]
            }
            continue
        }
        set yt [expr {int([net_y $row g $gate])}]
        rect m1 [expr {$x0 - 26}] [expr {$y0 + $b1}] [expr {$x0 + 26}] [expr {$yt + [net_half $row g $gate]}]
        cut via1 $x0 $yt
    }

    # lines of the rising nets, from their verticals
    dict for {key xs} $rising_x {
        lassign $key row net
        set yl [dict get $rising_y $row]
        rect m2 [expr {[dict get $vertical_x $net] - 30}] [expr {$yl - 30}] [expr {[tcl::mathfunc::max {*}$xs] + 30}] [expr {$yl + 30}]
        dict lappend bundles_of $net [list tap $yl]
    }

    # tracks
    dict for {key value} $track_of {
        lassign $key row kind net
        lassign $value t x1 x2
        set yt [expr {int([net_y $row $kind $net])}]
        set h [net_half $row $kind $net]
        rect m2 $x1 [expr {$yt - $h}] $x2 [expr {$yt + $h}]
    }

    # Ties under every row and the well over the PMOS rows. The p-ties run into the ring
    # and the two n-ties are joined at both ends on Metal1, because a tie reached only
    # through the substrate or the well counts as open.
    set x_left -200
    set x_edge [expr {$x_right + 200}]
    foreach row $rows {
        lassign [dict get $tie_y $row] t1 t2
        if {$row in $pmos_rows} {
            ntap [list $x_left $t1 $x_edge $t2]
        } else {
            tap [list [expr {$x_left - 400}] $t1 [expr {$x_edge + 400}] $t2]
        }
    }
    set n1 [lindex [dict get $tie_y D] 0]
    set n2 [lindex [dict get $tie_y F] 1]
    rect m1 $x_left $n1 [expr {$x_left + 100}] $n2
    rect m1 [expr {$x_edge - 100}] $n1 $x_edge $n2
    set well_y1 [expr {[lindex [dict get $tie_y D] 0] - 100}]
    rect nwell [expr {$x_left - 100}] $well_y1 [expr {$x_edge + 100}] [expr {$y_rows_top}]

    # rppd segment of w = 0.5 um in a cell of its own, and half its length
    proc rppd_segment {name length} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $length bar 0 guard 0 vias 0 doports 0]]
        select top cell
        lassign [box values] rx1 ry1 rx2 ry2
        load bias_dac
        expr {($ry2 - $ry1) / 2}
    }

    # Metal1 pads over both heads of a segment turned along x, whose heads sit
    # 66 units inside its ends
    proc head_pads {x y half} {
        foreach xh [list [expr {$x - $half + 66}] [expr {$x + $half - 66}]] {
            rect m1 [expr {$xh - 40}] [expr {$y - 46}] [expr {$xh + 40}] [expr {$y + 46}]
        }
    }

    # Metal1 joining the pads of two segments at one head
    proc head_join {xh y1 y2} {
        rect m1 [expr {$xh - 40}] [expr {$y1 - 46}] [expr {$xh + 40}] [expr {$y2 + 46}]
    }

    # Riso above the well, from just right of vb's vertical, in four segments
    # along x that snake from vs (lowest) to vb (highest) on their left heads
    set riso_half [rppd_segment bd_riso $riso_length]
    set x_riso [expr {[dict get $vertical_x vb] + 30 + 300 + $riso_half}]
    set y_riso {}
    for {set k 0} {$k < 4} {incr k} {
        lappend y_riso [expr {$y_rows_top + 500 + $k * 280}]
    }
    foreach yr $y_riso {
        place bd_riso $x_riso $yr 90
        head_pads $x_riso $yr $riso_half
    }
    set riso_left [expr {$x_riso - $riso_half + 66}]
    set riso_right [expr {$x_riso + $riso_half - 66}]
    head_join $riso_right [lindex $y_riso 0] [lindex $y_riso 1]
    head_join $riso_left [lindex $y_riso 1] [lindex $y_riso 2]
    head_join $riso_right [lindex $y_riso 2] [lindex $y_riso 3]
    foreach net {vs vb} yr [list [lindex $y_riso 0] [lindex $y_riso 3]] {
        set xv [dict get $vertical_x $net]
        set hw [expr {[dict exists $vertical_width $net] ? [dict get $vertical_width $net] / 2 : 30}]
        rect m2 [expr {$xv - $hw}] [expr {$yr - 30}] [expr {$riso_left + 40}] [expr {$yr + 30}]
        cut via1 $riso_left $yr
        dict lappend bundles_of $net [list tap $yr]
    }

    # Rb above Riso at the right, joined at its right heads, with the left ones
    # on cb and on the ring (vss)
    set rb_half [rppd_segment bd_rb $rb_length]
    set y_rb1 [expr {[lindex $y_riso end] + 280}]
    set y_rb2 [expr {$y_rb1 + 280}]
    set x_rb [expr {$x_edge - 400 - $rb_half}]
    place bd_rb $x_rb $y_rb1 90
    place bd_rb $x_rb $y_rb2 90
    head_pads $x_rb $y_rb1 $rb_half
    head_pads $x_rb $y_rb2 $rb_half
    set head [expr {$rb_half - 66}]
    head_join [expr {$x_rb + $head}] $y_rb1 $y_rb2
    set y_top [expr {$y_rb2 + 400}]
    rect m1 [expr {$x_rb - $head - 40}] [expr {$y_rb2 - 46}] [expr {$x_rb - $head + 40}] [expr {$y_top + 200}]
    set x_cb [dict get $vertical_x cb]
    rect m2 [expr {$x_cb - 30}] [expr {$y_rb1 - 30}] [expr {$x_rb - $head + 40}] [expr {$y_rb1 + 30}]
    cut via1 [expr {$x_rb - $head}] $y_rb1
    dict lappend bundles_of cb [list tap $y_rb1]

    # Verticals on Metal3 through every bundle of their net, ports to the edges
    set y_bottom $y_ports
    set extents [dict create]
    dict for {net list} $bundles_of {
        set ys {}
        foreach b $list {
            if {[lindex $b 0] eq "tap"} {
                lappend ys [lindex $b 1]
                continue
            }
            lassign $b row kind
            lappend ys [expr {int([net_y $row $kind $net])}]
        }
        set xv [dict get $vertical_x $net]
        set hw [expr {[dict exists $vertical_width $net] ? [dict get $vertical_width $net] / 2 : 30}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 30}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 30}]
        if {$net in $bottom_ports} {set y1 $y_bottom}
        if {$net in $top_ports} {set y2 $y_top}
        rect m3 [expr {$xv - $hw}] $y1 [expr {$xv + $hw}] $y2
        foreach b $list yc $ys {
            set h [expr {[lindex $b 0] eq "tap" ? 30 : [net_half {*}$b $net]}]
            rect via2 [expr {$xv - $hw + 10}] [expr {$yc - $h + 10}] [expr {$xv + $hw - 10}] [expr {$yc + $h - 10}]
        }
        dict set extents $net [list [expr {$xv - $hw}] [expr {$xv + $hw}] $y1 $y2]
    }
    # no two verticals may share Metal3
    dict for {a ea} $extents {
        dict for {b eb} $extents {
            lassign $ea ax1 ax2 ay1 ay2
            lassign $eb bx1 bx2 by1 by2
            if {$a ne $b && $ax1 < $bx2 + 60 && $bx1 < $ax2 + 60 && $ay1 < $by2 && $by1 < $ay2} {
                error "verticals $a and $b overlap"
            }
        }
    }

    # vdd on Metal2 to Metal4 over the mirror row's tie, right of the verticals that cross it
    lassign [dict get $tie_y E] t1 t2
    set x_stack 0
    dict for {net e} $extents {
        lassign $e ex1 ex2 ey1 ey2
        if {$ey1 < $t2 && $t1 < $ey2} {set x_stack [expr {max($x_stack, $ex2 + 200)}]}
    }
    stack 1 4 $x_stack $t1 $x_edge $t2
    rect m4 $x_stack $t1 [expr {$x_edge + 400}] $t2

    # substrate ring
    ring [expr {$x_left - 400}] [expr {$y_bottom + 200}] [expr {$x_edge + 400}] [expr {$y_top + 200}]

    # Ports, in the order of the schematic
    set index 1
    foreach net $port_order {
        if {$net in $bottom_ports} {
            set xv [dict get $vertical_x $net]
            port_label $net $index m3 [expr {$xv - 30}] $y_bottom [expr {$xv + 30}] [expr {$y_bottom + 60}]
        } elseif {$net in $top_ports} {
            set xv [dict get $vertical_x $net]
            port_label $net $index m3 [expr {$xv - 30}] [expr {$y_top - 60}] [expr {$xv + 30}] $y_top
        } elseif {$net eq "vdd"} {
            lassign [dict get $tie_y E] t1 t2
            port_label vdd $index m4 $x_edge $t1 [expr {$x_edge + 400}] $t2
        } else {
            port_label vss $index m1 [expr {$x_left - 400}] [expr {$y_bottom + 200}] [expr {$x_left - 312}] [expr {$y_bottom + 288}]
        }
        incr index
    }

    finish bias_dac
} err]} {
    puts stderr "layout/bias_dac.tcl: $err"
    exit 1
}
quit -noprompt
