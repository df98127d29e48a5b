# inabsorb input network: R_zl of both sides with their dummies, C_vb, and the lossy shunts of the ladder

source layout/draw.tcl

# R_zl per side and its dummies (um), as in circuits/input_network.sp
set rzl_w 10.0
set rzl_l 1.6
set dummy_w 2.0

# C_vb side (um)
set cvb_side 26.0

# Lossy shunts per side (um), as in circuits/input_network.sp. Each MIM's l runs
# along its resistor's width. Every w must be a whole number of 10 nm, because
# the generators centre each device on its cell's origin.
set pin_cap_w 10.27
set pin_cap_l 2.53
set pin_res_w 2.53
set pin_res_l 0.5
set mid_cap_w 17.35
set mid_cap_l 8.99
set mid_res_w 8.99
set mid_res_l 0.5

# width of each plate's strip down to Metal1
set strip_w 200

# one spacing between every pair of neighbouring resistor bodies
set body_gap 200

# gap from C_vb's bottom plate to the middle shunt's plate
set column_gap 400

# vss bus between the two shunt resistors of a side, wide for the via count beside each resistor
set bus_w 1000

# Gap from a shunt resistor's cell edge to the metal beside it. Each head's
# single row of Via1 must keep 0.29 um from the via arrays of the plate and the
# bus (V1.b1), or KLayout counts it as part of their array.
set head_gap 100

# a resistor cell's box and the box of its heads' Metal2, as eight numbers
proc cell_extents {cell} {
    start $cell
    select top cell
    set cell_box [box values]
    select clear
    select area m2
    set metal_box [select bbox]
    select clear
    return [concat $cell_box $metal_box]
}

if {[catch {
    # resistor cells from the kit's generator, origin at the body centre
    foreach {cell w l} [list input_network_rzl $rzl_w $rzl_l input_network_dummy $dummy_w $rzl_l \
                            input_network_pin_res $pin_res_w $pin_res_l input_network_mid_res $mid_res_w $mid_res_l] {
        start $cell
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx 1 guard 0 bar 0 doports 0]]
    }
    lassign [cell_extents input_network_rzl] rx1 ry1 rx2 ry2 hx1 hy1 hx2 hy2
    start input_network_dummy
    select top cell
    lassign [box values] dx1 dy1 dx2 dy2
    set head_y1 [expr {$hy2 - 74}]

    # Shunt resistors are placed turned by 90 degrees, heads left and right:
    # half length along the body (edge of the head poly), half height, and the
    # inner edge of the head's Metal2
    foreach shunt {pin mid} {
        lassign [cell_extents input_network_${shunt}_res] x1 y1 x2 y2 mx1 my1 mx2 my2
        set res($shunt) [list $y2 $mx2 [expr {$my2 - 74}]]
    }

    foreach cell {input_network_cvb input_network_pin_cap input_network_mid_cap} \
            side [list [list $cvb_side $cvb_side] [list $pin_cap_w $pin_cap_l] [list $mid_cap_w $mid_cap_l]] {
        start $cell
        lassign $side w l
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l guard 0 doports 0]]
    }
    set cvb_m5 [expr {[iu $cvb_side] / 2 + 120}]
    set cvb_top [expr {[iu $cvb_side] / 2 - 40}]

    # Row of dummy, R_zlp, R_zln, dummy, mirror images about the centre line
    start input_network
    set xr [expr {$rx2 + $body_gap / 2}]
    set xd [expr {$xr + $rx2 + $body_gap + $dx2}]
    place input_network_rzl -$xr 0
    place input_network_rzl $xr 0
    place input_network_dummy -$xd 0
    place input_network_dummy $xd 0

    # Each head gets a strap of Metal2 to Metal5 over its whole width, so that the
    # metal adds well under 0.1 ohm to R_zl. The lower straps are one piece, vb,
    # which carries the differential current from one side to the other.
    set strap_h 400
    set vb_y2 [expr {-$head_y1}]
    set vb_y1 [expr {$vb_y2 - $strap_h}]
    stack 2 5 [expr {-$xr + $hx1}] $vb_y1 [expr {$xr + $hx2}] $vb_y2
    rect m6 -400 $vb_y1 400 $vb_y2
    rect via5 -336 [expr {$vb_y1 + 64}] 336 [expr {$vb_y2 - 64}]
    set cvb_y [expr {$vb_y1 - 120 - $cvb_m5}]
    place input_network_cvb 0 $cvb_y
    rect m6 -400 [expr {$cvb_y + $cvb_top - 40}] 400 $vb_y1

    # coil ports: each upper strap to a TopMetal1 pad at the top edge
    set pad_y1 $head_y1
    set pad_y2 [expr {$pad_y1 + $strap_h}]
    foreach sign {-1 1} {
        set x [expr {$sign * $xr}]
        stack 2 5 [expr {$x + $hx1}] $pad_y1 [expr {$x + $hx2}] $pad_y2
        rect m6 [expr {$x - 400}] $pad_y1 [expr {$x + 400}] $pad_y2
        rect via5 [expr {$x - 336}] [expr {$pad_y1 + 64}] [expr {$x + 336}] [expr {$pad_y2 - 64}]
    }

    # Shunt columns outside each dummy, from the centre outwards: the middle
    # shunt's MIM and resistor, the vss bus, the pin shunt's resistor and MIM.
    # Plates and resistors hang from the top of the xp pads, so the port strips
    # to the top edge stay short.
    set y_top [expr {$pad_y2 + 100}]
    set yt [expr {$y_top + 88}]
    set tie_x1 [expr {$xd + $dx2 + 60}]
    set tie_x2 [expr {$tie_x1 + 100}]
    set column {}
    set x [expr {max($cvb_m5, $tie_x2) + $column_gap}]
    foreach shunt {mid pin} cap_w [list $mid_cap_w $pin_cap_w] cap_l [list $mid_cap_l $pin_cap_l] {
        lassign $res($shunt) half_len half_h head_in
        set plate_w [expr {[iu $cap_w] + 240}]
        set plate_h [expr {[iu $cap_l] + 240}]
        set height [expr {max($plate_h, 2 * $half_h)}]
        set yc [expr {$pad_y2 - $height / 2}]
        if {$shunt eq "mid"} {
            set plate_x1 $x
            set xres [expr {$plate_x1 + $plate_w + $head_gap + $half_len}]
            set bus_x1 [expr {$xres + $half_len + $head_gap}]
            set x [expr {$bus_x1 + $bus_w}]
        } else {
            set xres [expr {$x + $head_gap + $half_len}]
            set plate_x1 [expr {$xres + $half_len + $head_gap}]
            set x_out [expr {$plate_x1 + $plate_w}]
        }
        dict set column $shunt [dict create xres $xres yc $yc plate_x1 $plate_x1 plate_w $plate_w \
            plate_h $plate_h half_len $half_len half_h $half_h head_in $head_in cap_w $cap_w cap_l $cap_l]
    }
    set bus_x2 [expr {$bus_x1 + $bus_w}]

    # substrate ring
    set x_edge [expr {$x_out + 300}]
    set y_bottom [expr {$cvb_y - $cvb_m5 - 300}]
    ring [expr {-$x_edge - 88}] [expr {$y_bottom - 88}] [expr {$x_edge + 88}] $yt
    set yb [expr {$y_bottom - 88}]

    # Each plate comes down to Metal1 in a strip along its edge next to the
    # resistor, which gives the head many more Via1 to Via4 cuts than its own
    # single row. The strip stays narrow because Metal1 under the whole plate
    # put about 18 fF from the bottom plate to vss across the middle shunt's
    # 22 ohm, which lowered its capacitance at 40 GHz by 13% at tt. Both heads
    # reach the plate and the bus on Metal1 and Metal2 over their whole length.
    foreach sign {-1 1} {
        dict for {shunt geometry} $column {
            dict with geometry {
                set x0 [expr {$sign * $xres}]
                place input_network_${shunt}_res $x0 $yc 90
                set p1 [expr {$sign * $plate_x1}]
                set p2 [expr {$sign * ($plate_x1 + $plate_w)}]
                place input_network_${shunt}_cap [expr {($p1 + $p2) / 2}] $yc
                if {$xres < $plate_x1} {
                    set edge $p1
                } else {
                    set edge $p2
                }
                set inward [expr {($p1 + $p2) / 2 > $edge ? 1 : -1}]
                set strip_in [expr {$edge + $inward * $strip_w}]
                set sy1 [expr {$yc - $plate_h / 2}]
                set sy2 [expr {$yc + $plate_h / 2}]
                set sx1 [expr {min($edge, $strip_in)}]
                set sx2 [expr {max($edge, $strip_in)}]
                foreach metal {m1 m2 m3 m4 m5} { rect $metal $sx1 $sy1 $sx2 $sy2 }
                foreach via {via1 via2 via3 via4} {
                    rect $via [expr {$sx1 + 20}] [expr {$sy1 + 20}] [expr {$sx2 - 20}] [expr {$sy2 - 20}]
                }

                # heads, one on the plate's side and one on the bus side
                set y1 [expr {$yc - $half_h}]
                set y2 [expr {$yc + $half_h}]
                foreach end {-1 1} {
                    set inner [expr {$sign * ($xres + $end * $head_in)}]
                    set outer [expr {$sign * ($xres + $end * ($half_len + $head_gap))}]
                    rect m1 $inner $y1 $outer $y2
                    rect m2 $inner $y1 $outer $y2
                }

                # port strip from the top plate to the top edge
                set xc [expr {($p1 + $p2) / 2}]
                set half_top [expr {[iu $cap_w] / 2 - 40}]
                rect m6 [expr {$xc - $half_top}] [expr {$yc + [iu $cap_l] / 2 - 80}] [expr {$xc + $half_top}] $yt
            }
        }

        # vss bus from ring to ring, TopMetal1 over its whole length
        set b1 [expr {$sign * $bus_x1}]
        set b2 [expr {$sign * $bus_x2}]
        stack 1 5 $b1 $yb $b2 $yt
        rect m6 $b1 $yb $b2 $yt
        rect via5 [expr {min($b1, $b2) + 64}] [expr {$yb + 64}] [expr {max($b1, $b2) - 64}] [expr {$yt - 64}]
    }

    # dummies: both heads on one Metal1 bar down each outer side, which runs up into the ring
    foreach sign {-1 1} {
        set x1 [expr {$sign * ($xd + $dx1)}]
        set x2 [expr {$sign * $tie_x2}]
        rect m1 $x1 $head_y1 $x2 $hy2
        rect m1 $x1 -$hy2 $x2 -$head_y1
        rect m1 [expr {$sign * $tie_x1}] -$hy2 $x2 $yt
    }

    # C_vb bottom plate down into the bottom ring at both lower corners
    foreach sign {-1 1} {
        set x1 [expr {$sign * ($cvb_m5 - 400)}]
        set x2 [expr {$sign * $cvb_m5}]
        rect m5 $x1 $yb $x2 [expr {$cvb_y - $cvb_m5 + 400}]
        stack 1 5 $x1 $yb $x2 [expr {$y_bottom + 400}]
    }

    # ports in the schematic's order
    foreach sign {-1 1} {
        rect m6 [expr {$sign * $xr - 400}] $pad_y2 [expr {$sign * $xr + 400}] $yt
    }
    rect m6 -400 $yb 400 [expr {$cvb_y - $cvb_top + 40}]
    set index 1
    foreach shunt {pin mid} nets {{inp inn} {mp mn}} {
        set geometry [dict get $column $shunt]
        set xc [expr {[dict get $geometry plate_x1] + [dict get $geometry plate_w] / 2}]
        set half_top [expr {[iu [dict get $geometry cap_w]] / 2 - 40}]
        foreach sign {-1 1} net $nets {
            set x [expr {$sign * $xc}]
            port_label $net $index m6 [expr {$x - $half_top}] [expr {$yt - 200}] [expr {$x + $half_top}] $yt
            incr index
        }
    }
    port_label xp $index m6 [expr {-$xr - 400}] [expr {$yt - 200}] [expr {-$xr + 400}] $yt
    port_label xn [incr index] m6 [expr {$xr - 400}] [expr {$yt - 200}] [expr {$xr + 400}] $yt
    port_label vb [incr index] m6 -400 $yb 400 [expr {$yb + 200}]
    port_label vss [incr index] m6 -$bus_x2 [expr {$yt - 200}] -$bus_x1 $yt

    finish input_network
} err]} {
    puts stderr "layout/input_network.tcl: $err"
    exit 1
}
quit -noprompt
