# inabsorb gm sensor: PMOS mirror, header, Rs and the comparator's RC feed

source layout/draw.tcl

# Comparator feeds: the nets into Rip (cmp_p) and Rin (cmp_n)
set feeds {r2d r1d}

# mirror array, bottom row first: A is a diode Md, B an output Mm
set mirror_rows {ABBAABBAABBA BAABBAABBAAB ABBAABBAABBA BAABBAABBAAB ABBAABBAABBA BAABBAABBAAB ABBAABBAABBA BAABBAABBAAB}

if {[catch {
    units internal

    # MOS subcell from the kit's generator with its gate pads joined on Metal1
    proc device {name kind params} {
        load $name -silent
        box values 0 0 0 0
        set p [dict merge [sg13g2::${kind}_defaults] \
            {m 1 topc 1 botc 0 viasrc 0 viadrn 0 doports 0} $params]
        sg13g2::${kind}_draw $p
        set nf [dict get $p nf]
        set contact [expr {$kind eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
        lassign [join_gate_pads] px1 py1 px2 py2
        set geo [dict create cell [box values] pc [list $px1 $py1 $px2 $py2]]
        select clear
        select area $contact
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set strips [strip_centres $x1 $x2 $nf]
        dict set geo strips $strips
        dict set geo sy [list $y1 $y2]
        dict set geo active [list [expr {$x1 - 14}] [expr {$x2 + 14}]]
        return $geo
    }

    # Via1 on the even (e) or odd (o) strips of a cell placed at x, over a band of y
    proc strip_vias {geo x which y1 y2} {
        set k 0
        foreach sx [dict get $geo strips] {
            if {($k % 2 == 1) == ($which eq "o")} {
                rect via1 [expr {$x + $sx - 20}] [expr {$y1 + 10}] [expr {$x + $sx + 20}] [expr {$y2 - 10}]
            }
            incr k
        }
    }

    # cells
    # Mirror units of one 6.4 um finger at L = 0.14 um, each its own instance, so
    # that the kit's length draw of an instance averages over 48 a side
    set unit [device gms_unit sg13_lv_pmos {w 6.4 l 0.14 nf 1 viagate 100}]
    set dummy [device gms_dummy sg13_lv_pmos {w 6.4 l 0.14 nf 1 viagate 0}]
    set header [device gms_header sg13_lv_pmos {w 30 l 0.13 nf 12 viagate 100}]
    set moff [device gms_moff sg13_lv_nmos {w 0.5 l 0.13 nf 1 viagate 100}]
    load gms_rs -silent
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 15 l 2.75 bar 0 guard 0 doports 0}]
    load gms_rc -silent
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 0.5 l 2 bar 0 guard 0 doports 0}]
    load gms_cap -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 26 l 26 guard 0 doports 0}]

    start gm_sensor

    # Mirror array geometry, relative to a unit's origin
    lassign [dict get $unit cell] ux1 uy1 ux2 uy2
    lassign [dict get $unit sy] sy1 sy2
    lassign [dict get $unit pc] px1 py1 px2 py2
    lassign [dict get $unit active] ua1 ua2
    lassign [dict get $dummy active] da1 da2
    set pitch_x [expr {$ux2 - $ux1 + 40}]
    set pitch_y [expr {$uy2 - $uy1 + 100}]
    set gate_y [list [expr {$py1 - 13}] [expr {$py2 + 13}]]
    # three rails of 0.9 um across the strips: vs, then r1d for the diodes' drains, then r2d
    set rail_top [expr {min($sy2 - 12, $py1 - 13 - 60)}]
    foreach rail {vs_y r1d_y r2d_y} k {0 1 2} {
        set y2 [expr {$rail_top - $k * 240}]
        set $rail [list [expr {$y2 - 180}] $y2]
    }
    if {[lindex $r2d_y 0] < $sy1 + 12} {error "mirror rails do not fit the strips"}
    set bar_y [list [expr {$sy2 - 10}] [expr {$py2 + 5}]]
    set ncols [string length [lindex $mirror_rows 0]]
    set nrows [llength $mirror_rows]
    proc col_x {c} {expr {int(round(($c - ($::ncols - 1) / 2.0) * $::pitch_x))}}
    proc row_y {r} {expr {int(round(($r - ($::nrows - 1) / 2.0) * $::pitch_y))}}

    # dummies keep the end units' neighbours, and n-tap strips beside them
    set x_dummy [expr {[col_x [expr {$ncols - 1}]] + $ua2 + ($pitch_x - $ua2 + $ua1) - $da1}]
    set x_tap1 [expr {$x_dummy + $da2 + 120}]
    set x_tap2 [expr {$x_tap1 + 200}]
    # channels: r1d (left) or r2d (right), then vs, each 2.2 um for a branch's 4.2 mA
    set w_signal 440
    set w_vs 440
    set x_sig [expr {$x_tap2 + 60 + $w_signal / 2}]
    set x_vs [expr {$x_sig + $w_signal / 2 + 60 + $w_vs / 2}]
    lassign [dict get $header cell] hx1 hy1 hx2 hy2
    lassign [dict get $header active] ha1 ha2
    set x_header [expr {$x_vs + $w_vs / 2 + 120 - $ha1}]

    set y_low [expr {[row_y 0] + $uy1}]
    set y_high [expr {[row_y [expr {$nrows - 1}]] + $uy2}]
    set y_header [expr {($y_low + $y_high) / 2 - ($hy1 + $hy2) / 2}]

    # n-tap ring 1 um wide around the well, and the well itself
    set ring_x2 [expr {$x_header + $ha2 + 160 + 200}]
    set ring_y1 [expr {min($y_low, $y_header + $hy1) - 160 - 200}]
    set ring_y2 [expr {max($y_high, $y_header + $hy2) + 160 + 200}]

    # mirror units, one row of A and B at a time
    set placed [dict create A {} B {}]
    for {set r 0} {$r < $nrows} {incr r} {
        set y [row_y $r]
        set pattern [lindex $mirror_rows $r]
        for {set c 0} {$c < $ncols} {incr c} {
            set x [col_x $c]
            set kind [string index $pattern $c]
            place gms_unit $x $y
            strip_vias $unit $x o [expr {$y + [lindex $vs_y 0]}] [expr {$y + [lindex $vs_y 1]}]
            set drain [expr {$kind eq "A" ? $r1d_y : $r2d_y}]
            strip_vias $unit $x e [expr {$y + [lindex $drain 0]}] [expr {$y + [lindex $drain 1]}]
            dict lappend placed $kind [list $x $y]
        }

        # end dummies, shorted to the n-tap strips
        foreach side {-1 1} {
            set xd [expr {$side * $x_dummy}]
            place gms_dummy $xd $y
            set strips [dict get $dummy strips]
            set xa [expr {$xd + [lindex $strips 0] - 26}]
            set xb [expr {$xd + [lindex $strips end] + 26}]
            set xt [expr {$side * $x_tap1}]
            rect m1 [expr {min($xa, $xt)}] [expr {$y + [lindex $bar_y 0]}] [expr {max($xb, $xt)}] [expr {$y + [lindex $bar_y 1]}]
        }

        # rails: gate line and r1d to the left channel, r2d to the right one, vs to both.
        # The diodes' gates meet their drains only in the channel, so the gate lines carry no current.
        set x_end [expr {[col_x [expr {$ncols - 1}]] + $ux2}]
        rect m2 [expr {-$x_sig - $w_signal / 2}] [expr {$y + [lindex $gate_y 0]}] [expr {[col_x [expr {$ncols - 1}]] + $px2}] [expr {$y + [lindex $gate_y 1]}]
        rect via2 [expr {-$x_sig - 20}] [expr {$y + [lindex $gate_y 0] + 5}] [expr {-$x_sig + 20}] [expr {$y + [lindex $gate_y 1] - 5}]
        rect m2 [expr {-$x_sig - $w_signal / 2}] [expr {$y + [lindex $r1d_y 0]}] $x_end [expr {$y + [lindex $r1d_y 1]}]
        rect m2 [expr {-$x_end}] [expr {$y + [lindex $r2d_y 0]}] [expr {$x_sig + $w_signal / 2}] [expr {$y + [lindex $r2d_y 1]}]
        foreach xv [list -$x_sig $x_sig] band [list $r1d_y $r2d_y] {
            rect via2 [expr {$xv - $w_signal / 2 + 20}] [expr {$y + [lindex $band 0] + 20}] [expr {$xv + $w_signal / 2 - 20}] [expr {$y + [lindex $band 1] - 20}]
        }
        rect m2 [expr {-$x_vs - $w_vs / 2}] [expr {$y + [lindex $vs_y 0]}] [expr {$x_vs + $w_vs / 2}] [expr {$y + [lindex $vs_y 1]}]
        foreach xv [list [expr {-$x_vs}] $x_vs] {
            rect via2 [expr {$xv - $w_vs / 2 + 20}] [expr {$y + [lindex $vs_y 0] + 20}] [expr {$xv + $w_vs / 2 - 20}] [expr {$y + [lindex $vs_y 1] - 20}]
        }
    }

    # centroids of the diode and output units from the array centre
    dict for {kind points} $placed {
        set n [llength $points]
        set sx [tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]]
        set sy [tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]]
        puts "$kind: $n units, centroid ([um [expr {double($sx) / $n}]], [um [expr {double($sy) / $n}]]) um"
    }

    # n-tap strips beside the dummies, joined to the ring
    foreach side {-1 1} {
        ntap [list [expr {$side > 0 ? $x_tap1 : -$x_tap2}] [expr {$ring_y1 + 100}] [expr {$side > 0 ? $x_tap2 : -$x_tap1}] [expr {$ring_y2 - 100}]]
    }

    # Header halves outside the channels: vdd on the even strips, vs on the odd ones
    lassign [dict get $header sy] hsy1 hsy2
    lassign [dict get $header pc] hpx1 hpy1 hpx2 hpy2
    set hgate_y [list [expr {$y_header + $hpy1 - 13}] [expr {$y_header + $hpy2 + 13}]]
    # vdd over the upper half of the strips and vs over the lower half, so that no strip
    # carries more than half of its fingers' current on Metal1
    set hmid [expr {$y_header + ($hsy1 + $hsy2) / 2}]
    set hvdd_y [list [expr {$hmid + 40}] [expr {$y_header + $hpy1 - 13 - 60}]]
    set hvs_y [list [expr {$y_header + $hsy1 + 12}] [expr {$hmid - 40}]]
    set x_sense [expr {$ring_x2 + 160}]
    foreach side {-1 1} {
        set xh [expr {$side * $x_header}]
        place gms_header $xh $y_header
        strip_vias $header $xh e {*}$hvdd_y
        strip_vias $header $xh o {*}$hvs_y
        set hs1 [expr {$xh + [lindex [dict get $header strips] 0] - 26}]
        set hs2 [expr {$xh + [lindex [dict get $header strips] end] + 26}]
        # vs rail into the vs channel, vdd rail out over the ring
        set xv [expr {$side * $x_vs}]
        rect m2 [expr {min($hs1, $xv)}] [lindex $hvs_y 0] [expr {max($hs2, $xv)}] [lindex $hvs_y 1]
        rect via2 [expr {$xv - $w_vs / 2 + 20}] [expr {[lindex $hvs_y 0] + 20}] [expr {$xv + $w_vs / 2 - 20}] [expr {[lindex $hvs_y 1] - 20}]
        set xo [expr {$side * $ring_x2}]
        rect m2 [expr {min($hs1, $xo)}] [lindex $hvdd_y 0] [expr {max($hs2, $xo)}] [lindex $hvdd_y 1]
        rect via1 [expr {min($xo, $xo - $side * 200) + 20}] [expr {[lindex $hvdd_y 0] + 20}] [expr {max($xo, $xo - $side * 200) - 20}] [expr {[lindex $hvdd_y 1] - 20}]
        # gate line out to the sense_en_b vertical beyond the ring
        set xs [expr {$side * $x_sense}]
        rect m2 [expr {min($xh + $hpx1, $xs - 40)}] [lindex $hgate_y 0] [expr {max($xh + $hpx2, $xs + 40)}] [lindex $hgate_y 1]
        cut via2 $xs [expr {([lindex $hgate_y 0] + [lindex $hgate_y 1]) / 2}]
    }

    # vdd strap of 4.8 um on Metal4 over the two headers' vdd rails, for their 8.4 mA together
    set vdd_y [list [expr {[lindex $hvdd_y 1] - 960 - 40}] [expr {[lindex $hvdd_y 1] - 40}]]
    foreach side {-1 1} {
        set xh [expr {$side * $x_header}]
        set hs1 [expr {$xh + [lindex [dict get $header strips] 0]}]
        set hs2 [expr {$xh + [lindex [dict get $header strips] end]}]
        stack 2 4 $hs1 [lindex $vdd_y 0] $hs2 [lindex $vdd_y 1]
    }

    # ring and well
    ntap [list -$ring_x2 $ring_y1 $ring_x2 [expr {$ring_y1 + 200}] \
              -$ring_x2 [expr {$ring_y2 - 200}] $ring_x2 $ring_y2 \
              -$ring_x2 $ring_y1 [expr {-$ring_x2 + 200}] $ring_y2 \
              [expr {$ring_x2 - 200}] $ring_y1 $ring_x2 $ring_y2]
    rect nwell [expr {-$ring_x2 - 60}] [expr {$ring_y1 - 60}] [expr {$ring_x2 + 60}] [expr {$ring_y2 + 60}]

    # Bottom band: Moff under the left vs channel, Rs in the middle, sense_en_b bus above them
    lassign [dict get $moff cell] mx1 my1 mx2 my2
    lassign [dict get $moff sy] msy1 msy2
    lassign [dict get $moff pc] mpx1 mpy1 mpx2 mpy2
    set mstrips [dict get $moff strips]
    set y_moff [expr {$ring_y1 - 60 - 400 - $my2}]
    set x_moff [expr {-$x_vs - [lindex $mstrips 0]}]
    place gms_moff $x_moff $y_moff
    set y_drain [expr {$y_moff + $msy1 - 200}]
    set y_tie2 [expr {$y_drain - 40 - 160}]
    set y_tie1 [expr {$y_tie2 - 88}]
    # drain down to a Via2 onto vs, source down to its substrate tie
    set xd [expr {$x_moff + [lindex $mstrips 0]}]
    set xsrc [expr {$x_moff + [lindex $mstrips 1]}]
    rect m1 [expr {$xd - 26}] [expr {$y_drain - 40}] [expr {$xd + 26}] [expr {$y_moff + $msy2}]
    rect m2 [expr {$xd - 40}] [expr {$y_drain - 40}] [expr {$xd + 40}] [expr {$y_drain + 40}]
    cut via1 $xd $y_drain
    cut via2 $xd $y_drain
    rect m1 [expr {$xsrc - 26}] $y_tie1 [expr {$xsrc + 26}] [expr {$y_moff + $msy2}]
    tap [list [expr {$x_moff - 300}] $y_tie1 [expr {$x_moff + 300}] $y_tie2]
    set y_tie $y_tie1

    # vs verticals: both over the array rows, the left one on down to Moff
    set y_top_row [expr {[row_y [expr {$nrows - 1}]] + [lindex $vs_y 1]}]
    foreach side {-1 1} {
        set xv [expr {$side * $x_vs}]
        set y_bottom [expr {$side < 0 ? $y_drain - 40 : [lindex $hvs_y 0]}]
        rect m3 [expr {$xv - $w_vs / 2}] $y_bottom [expr {$xv + $w_vs / 2}] $y_top_row
    }

    # Straps above the well for r1d and r2d; each feed resistor lands on the strap of its net
    set y_strap [dict create r1d [expr {$ring_y2 + 60 + 400}] r2d [expr {$ring_y2 + 60 + 400 + 560}]]
    set y_rc [expr {[dict get $y_strap r2d] + 220 + 100 + 286}]
    set x_rc [iu 8]

    # signal verticals from the rows up to the straps
    foreach side {-1 1} net {r1d r2d} {
        set xs [expr {$side * $x_sig}]
        set y1 [expr {[row_y 0] + ($net eq "r1d" ? [lindex $r1d_y 0] : [lindex $r2d_y 0])}]
        set ys [dict get $y_strap $net]
        rect m3 [expr {$xs - $w_signal / 2}] $y1 [expr {$xs + $w_signal / 2}] [expr {$ys + 220}]
        rect via3 [expr {$xs - $w_signal / 2 + 20}] [expr {$ys - 200}] [expr {$xs + $w_signal / 2 - 20}] [expr {$ys + 200}]
    }

    # Outer substrate ring, caps above the straps
    set cap_half 2720
    set cap_gap 400
    set x_cap [expr {$cap_half + $cap_gap / 2}]
    set y_cap [expr {$y_rc + 286 + 200 + 400 + $cap_half}]
    set outer_x2 [expr {max($x_sense + 100 + 100, $x_cap + $cap_half + 200) + 88}]
    set outer_y1 [expr {min($y_tie1, $y_moff + $my1) - 1000}]
    set outer_y2 [expr {$y_cap + $cap_half + 200 + 88}]

    # r1d strap from the left edge and r2d strap to the right edge, both across the two feeds
    set x_edge [expr {$outer_x2 - 88 - 40}]
    rect m4 [expr {-$x_edge}] [expr {[dict get $y_strap r1d] - 220}] [expr {$x_rc + 40}] [expr {[dict get $y_strap r1d] + 220}]
    rect m4 [expr {-$x_rc - 40}] [expr {[dict get $y_strap r2d] - 220}] $x_edge [expr {[dict get $y_strap r2d] + 220}]

    # RC feeds, mirror images: input head down to its strap, output head up to the cap
    foreach side {-1 1} net $feeds {
        set xr [expr {$side * $x_rc}]
        place gms_rc $xr $y_rc
        set y_in [expr {$y_rc - 256}]
        set y_out [expr {$y_rc + 256}]
        set ys [dict get $y_strap $net]
        rect m3 [expr {$xr - 40}] [expr {$ys - 40}] [expr {$xr + 40}] [expr {$y_in + 40}]
        rect m2 [expr {$xr - 40}] [expr {$y_in - 40}] [expr {$xr + 40}] [expr {$y_in + 40}]
        cut via2 $xr $y_in
        cut via3 $xr $ys
        # output: stack from the head to a Metal5 pad below the cap, TopMetal1 tab up into the top plate
        stack 2 5 [expr {$xr - 40}] [expr {$y_out - 40}] [expr {$xr + 40}] [expr {$y_out + 40}]
        set pad_y1 [expr {$y_out - 40}]
        set pad_y2 [expr {$y_cap - $cap_half - 200}]
        rect m5 [expr {$xr - 240}] $pad_y1 [expr {$xr + 240}] $pad_y2
        rect via5 [expr {$xr - 200}] [expr {$pad_y2 - 440}] [expr {$xr + 200}] [expr {$pad_y2 - 40}]
        rect m6 [expr {$xr - 240}] [expr {$pad_y2 - 480}] [expr {$xr + 240}] [expr {$y_cap - 2560 + 200}]
    }

    # caps, bottom plates tied down to the outer ring's top edge
    foreach side {-1 1} {
        set xc [expr {$side * $x_cap}]
        place gms_cap $xc $y_cap
        rect m5 [expr {$xc - 1000}] [expr {$y_cap + $cap_half}] [expr {$xc + 1000}] $outer_y2
        stack 1 5 [expr {$xc - 1000}] [expr {$outer_y2 - 88}] [expr {$xc + 1000}] $outer_y2
    }

    # Rs: the r2s head up, the vss head down to the ring and to a Metal4 strap for R2's current
    set y_rs [expr {$outer_y1 + 88 + 120 + 440 + 120 + 397}]
    place gms_rs 0 $y_rs
    rect m1 -1496 [expr {$outer_y1 + 88}] 1496 [expr {$y_rs - 294}]
    set vss_y [list [expr {$outer_y1 + 88 + 120}] [expr {$outer_y1 + 88 + 120 + 440}]]
    stack 1 4 -1496 [lindex $vss_y 0] 1496 [lindex $vss_y 1]
    ring -$outer_x2 $outer_y1 $outer_x2 $outer_y2
    # Moff's tie joins the ring on Metal1, because a tie reached only through the substrate counts as open
    rect m1 [expr {$x_moff - 100}] [expr {$outer_y1 + 44}] [expr {$x_moff + 100}] $y_tie

    # sense_en_b: both header gate lines down the outer verticals to one bus, Moff's gate on the left one
    set y_bus [expr {$ring_y1 - 60 - 200}]
    set y_mgate [expr {$y_moff + ($mpy1 + $mpy2) / 2}]
    foreach side {-1 1} {
        set xs [expr {$side * $x_sense}]
        rect m3 [expr {$xs - 40}] [expr {min($y_bus, $y_mgate) - 40}] [expr {$xs + 40}] [lindex $hgate_y 1]
        cut via3 $xs $y_bus
    }
    rect m4 [expr {-$x_edge}] [expr {$y_bus - 40}] [expr {$x_sense + 40}] [expr {$y_bus + 40}]
    rect m2 [expr {-$x_sense - 40}] [expr {$y_moff + $mpy1 - 13}] [expr {$x_moff + $mpx2}] [expr {$y_moff + $mpy2 + 13}]
    cut via2 -$x_sense $y_mgate

    # Ports, in the order of the schematic
    set y1 [dict get $y_strap r1d]
    set y2 [dict get $y_strap r2d]
    port_label r1d 1 m4 [expr {-$x_edge}] [expr {$y1 - 220}] [expr {-$x_edge + 440}] [expr {$y1 + 220}]
    port_label r2d 2 m4 [expr {$x_edge - 440}] [expr {$y2 - 220}] $x_edge [expr {$y2 + 220}]
    port_label r2s 3 m2 -1400 [expr {$y_rs + 286}] 1400 [expr {$y_rs + 360}]
    foreach side {-1 1} net {cmp_p cmp_n} index {4 5} {
        set xc [expr {$side * $x_cap}]
        port_label $net $index m6 [expr {$xc - 400}] [expr {$y_cap + 2000}] [expr {$xc + 400}] [expr {$y_cap + 2400}]
    }
    # sense_en has no device here, only its pin
    set y_pin [expr {$y_bus - 400}]
    rect m4 [expr {$x_edge - 80}] [expr {$y_pin - 40}] $x_edge [expr {$y_pin + 40}]
    port_label sense_en 6 m4 [expr {$x_edge - 80}] [expr {$y_pin - 40}] $x_edge [expr {$y_pin + 40}]
    port_label sense_en_b 7 m4 [expr {-$x_edge}] [expr {$y_bus - 40}] [expr {-$x_edge + 80}] [expr {$y_bus + 40}]
    rect m4 [expr {-$x_edge}] [lindex $vdd_y 0] [expr {$x_header + [lindex [dict get $header strips] end]}] [lindex $vdd_y 1]
    port_label vdd 8 m4 [expr {-$x_edge}] [lindex $vdd_y 0] [expr {-$x_edge + 440}] [lindex $vdd_y 1]
    rect m4 [expr {-$x_edge}] [lindex $vss_y 0] 1496 [lindex $vss_y 1]
    port_label vss 9 m4 [expr {-$x_edge}] [lindex $vss_y 0] [expr {-$x_edge + 440}] [lindex $vss_y 1]

    finish gm_sensor
} err]} {
    puts stderr "layout/gm_sensor.tcl: $err"
    exit 1
}
quit -noprompt
