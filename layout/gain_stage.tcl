# inabsorb gain stage: three cascode instances a side, Rdamp across the primary, Csec across the secondary

source layout/draw.tcl

# One cascode instance, as in circuits/gain_stage.sp. Three a side make the
# 210 um of before, and the RF card puts its 40 ohm gate contact on each
# instance, so the side sees about 14 ohm where one instance of 21 um fingers
# gave 44.6 ohm.
set cascode_w 70.0
set cascode_l 0.13
set cascode_nf 10
set cascode_count 3

# MIM side in um
set csec_side 7.0

# Rdamp, rppd in um, as in circuits/gain_stage.sp
set rdamp_w 2.0
set rdamp_l 10.0

# Strips and pads, in Magic's units of 5 nm. Source strips run the finger on
# Metal1 and Metal2, with Metal3 outside the strap bands, and leave at both
# ends into source collectors between the instances. Drain strips are Metal1
# only and are taken up at two Metal5 straps an instance, at a quarter and
# three quarters of the finger, through pads of 0.22 um on Metal2 and Metal3
# and 0.3 um on Metal4. Each pad takes 0.41 mA at 12.3 mA a side, over the
# 0.4 mA of one cut, and 0.71 um is the shortest pad that holds two cuts a
# level. The pads face the source strips at 0.21 um and set most of the
# drain-to-source coupling after the Metal1 strips themselves.
set source_w 76
set pad_w 44
set island_w 60
set source_wide 120
set drain_straps 2
set strap_h 260
set pad_h 142
set m3_setback 100

# Gate ring sides, and each instance's own p+ guard ring outside them. The
# inner side holds two columns of Via1 to the gate feed, ten cuts in all, because
# a cut is 9 ohm and the feed is in series with every gate of the instance.
set side_w 100
set inner_w 164
set feed_h 400
set guard_gap 48
set guard_w 88

# drain bus on the outer side and its gap to the guard ring
set bus_w 440
set bus_gap 60

# Source collector between two instances. At 2.3 um its Metal2 alone carries
# one instance's 4.1 mA. Its upper levels reach only the device's centre, clear
# of the drain bus.
set collector_h 460

# Plates under and over the column, and the drain plate
set source_plate_h 480
set upper_plate_h 320
set drain_plate_h 480

# Gap from the upper source plate to the drain plate
set drain_gap 160

# Distance of each instance's centre from the centre line. The source bus ends
# 0.9 um from the centre line, under the macro's straps from the pair's drains.
set centre_offset 1384

# Bottom edge of the block, where it was with one instance a side, so that the
# dp, dn and vdd pins stay under the macro's straps
set block_bottom -3758

# TopMetal1 over Metal5 with TopVia1 between, for the plates and buses
proc top_stack {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 64}] [expr {$y1 + 64}] [expr {$x2 - 64}] [expr {$y2 - 64}]
}

# x1 x2 of a side's span between two distances from the centre line, side p at sign -1
proc span {sign near far} {
    set a [expr {$sign * $near}]
    set b [expr {$sign * $far}]
    list [expr {min($a, $b)}] [expr {max($a, $b)}]
}

if {[catch {
    # One cascode instance with its strips, straps, gate ring and guard ring,
    # origin at the device centre. The straps run out to the left, the outer
    # side once placed.
    start gain_stage_cascode
    set finger [expr {$cascode_w / $cascode_nf}]
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
        w $finger l $cascode_l nf $cascode_nf m 1 topc 1 botc 1 guard 0 doports 0 \
        conn_gates 1 gate_ring 1 viasrc 0 viadrn 0 viagate 0]]

    # device geometry from what the generator drew
    select top cell
    select clear
    select area ndc
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set strips [strip_centres $cx1 $cx2 $cascode_nf]
    set x_last [expr {[lindex $strips end] + 26}]

    # Gate ring, its bars grown outward, so every gate head is fed from both
    # ends. The generator's ring sides sit 0.2 um from the end strips, under the
    # 0.22 um that a long run beside a strip needs, so their inner part is erased.
    set side_in [expr {$x_last + 48}]
    set ring_out [expr {$side_in + $side_w}]
    set ring_in [expr {$side_in + $inner_w}]
    set bar_in [expr {$py2 - 32}]
    set bar_y [expr {$py2 + 70}]
    foreach sign {-1 1} {
        box values [expr {min($sign * $x_last, $sign * $side_in)}] -$bar_in [expr {max($sign * $x_last, $sign * $side_in)}] $bar_in
        erase m1
        rect m1 -$ring_out [expr {$sign * $bar_in}] $ring_in [expr {$sign * $bar_y}]
    }
    rect m1 -$ring_out -$bar_y -$side_in $bar_y
    rect m1 $side_in -$bar_y $ring_in $bar_y

    # guard ring of the instance's own
    set guard_out [expr {$ring_out + $guard_gap + $guard_w}]
    set guard_in [expr {$ring_in + $guard_gap + $guard_w}]
    set guard_y [expr {$bar_y + $guard_gap + $guard_w}]
    ring -$guard_out -$guard_y $guard_in $guard_y

    # Drain straps at a quarter and three quarters of the finger, on Metal5
    # alone, because Metal4 over the source strips added about 2 fF of coupling
    set length [expr {$cy2 - $cy1}]
    set drain_x2 [expr {-$guard_out - $bus_gap}]
    set drain_x1 [expr {$drain_x2 - $bus_w}]
    set strap_x2 [expr {[lindex $strips end-1] + 26}]
    set bands {}
    for {set j 0} {$j < $drain_straps} {incr j} {
        set yc [expr {$cy1 + int(round(($j + 0.5) * $length / $drain_straps))}]
        lappend bands [list [expr {$yc - $strap_h / 2}] [expr {$yc + $strap_h / 2}]]
    }
    set drain_low [lindex $bands 0 0]
    set drain_high [lindex $bands end 1]
    set pad_inset [expr {($strap_h - $pad_h) / 2}]
    foreach band $bands {
        lassign $band y1 y2
        rect m5 $drain_x1 $y1 $strap_x2 $y2
    }

    # Strips. A source strip runs over the gate bar and the guard ring into the
    # collectors. An inner one widens to 0.6 um outside the drain pads, where it
    # carries most of its current. The end strips carry half as much.
    set strip_end [expr {$bar_y + 40}]
    set wide_low [expr {$drain_low + $pad_inset - 48}]
    set wide_high [expr {$drain_high - $pad_inset + 48}]
    set k 0
    foreach sx $strips {
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 20}] [expr {$cy1 + 20}] [expr {$sx + 20}] [expr {$cy2 - 20}]
            rect via2 [expr {$sx - 20}] [expr {$cy1 + 20}] [expr {$sx + 20}] [expr {$cy2 - 20}]
            foreach metal {m2 m3} {
                rect $metal [expr {$sx - $source_w / 2}] -$strip_end [expr {$sx + $source_w / 2}] $strip_end
                if {$k > 0 && $k < $cascode_nf} {
                    rect $metal [expr {$sx - $source_wide / 2}] -$strip_end [expr {$sx + $source_wide / 2}] $wide_low
                    rect $metal [expr {$sx - $source_wide / 2}] $wide_high [expr {$sx + $source_wide / 2}] $strip_end
                }
            }

            # Metal3 and Via2 stop 0.5 um short of the strap bands, away from the
            # pads and the straps
            foreach band $bands {
                lassign $band y1 y2
                box values [expr {$sx - $source_wide / 2}] [expr {$y1 - $m3_setback}] [expr {$sx + $source_wide / 2}] [expr {$y2 + $m3_setback}]
                erase via2
                erase m3
            }
        } else {
            foreach band $bands {
                lassign $band y1 y2
                set y1 [expr {$y1 + $pad_inset}]
                set y2 [expr {$y2 - $pad_inset}]
                rect m2 [expr {$sx - $pad_w / 2}] $y1 [expr {$sx + $pad_w / 2}] $y2
                rect m3 [expr {$sx - $pad_w / 2}] $y1 [expr {$sx + $pad_w / 2}] $y2
                rect m4 [expr {$sx - $island_w / 2}] $y1 [expr {$sx + $island_w / 2}] $y2
                foreach via {via1 via2 via3 via4} {
                    rect $via [expr {$sx - 20}] [expr {$y1 + 10}] [expr {$sx + 20}] [expr {$y2 - 10}]
                }
            }
        }
        incr k
    }

    # MIM capacitor in its own cell with the origin at its centre
    start gain_stage_csec
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $csec_side l $csec_side guard 0 doports 0]]
    set cs_m5 [expr {[iu $csec_side] / 2 + 120}]
    set cs_top [expr {[iu $csec_side] / 2 - 40}]

    # Rdamp in its own cell, the body along y with a Metal2 head at each end
    start gain_stage_rdamp
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $rdamp_w l $rdamp_l nx 1 guard 0 bar 0 doports 0]]
    select top cell
    lassign [box values] rx1 ry1 rx2 ry2
    select clear
    select area m2
    lassign [select bbox] hx1 hy1 hx2 hy2
    select clear
    set head_in [expr {$hy2 - 74}]
    set head_out [expr {$hy2 + 80}]

    # Floor plan: a column of three instances either side of the centre line,
    # side n the mirror image of side p. Distances below are from the centre line.
    start gain_stage
    set xc $centre_offset
    set pitch [expr {2 * $bar_y + $collector_h}]
    set plate_y2 [expr {$block_bottom + 88 + 200}]
    set plate_y1 [expr {$plate_y2 + $source_plate_h}]
    set rows {}
    for {set k 0} {$k < $cascode_count} {incr k} {
        lappend rows [expr {$plate_y1 + $bar_y + $k * $pitch}]
    }
    foreach y $rows {
        place gain_stage_cascode -$xc $y
        place gain_stage_cascode $xc $y h
    }
    set x_drain_in [expr {$xc - $drain_x2}]
    set x_drain [expr {$xc - $drain_x1}]
    set x_bus_in 180
    set x_bus_m3 [expr {$xc - [lindex $strips end] - $source_w / 2 - 48}]
    set x_bus_out [expr {$xc - $side_in}]
    set x_collector [expr {$xc - [lindex $strips 0] + $source_w / 2}]
    set upper_y1 [expr {[lindex $rows end] + $bar_y}]
    set upper_y2 [expr {$upper_y1 + $upper_plate_h}]
    set drain_y1 [expr {$upper_y2 + $drain_gap}]
    set drain_y2 [expr {$drain_y1 + $drain_plate_h}]

    foreach sign {-1 1} {
        # Drain bus up the outer side from the lowest strap to the drain plate,
        # and the drain plate in over Rdamp's head
        lassign [span $sign $x_drain_in $x_drain] x1 x2
        set y1 [expr {[lindex $rows 0] + $drain_low}]
        rect m4 $x1 $y1 $x2 $drain_y2
        rect via4 [expr {$x1 + 10}] [expr {$y1 + 10}] [expr {$x2 - 10}] [expr {$drain_y2 - 10}]
        top_stack $x1 $y1 $x2 $drain_y2
        lassign [span $sign [expr {$head_in - 60}] $x_drain_in] x1 x2
        top_stack $x1 $drain_y1 $x2 $drain_y2

        # Source plate under the column, Metal2 to TopMetal1
        lassign [span $sign $x_bus_in $x_drain] x1 x2
        stack 2 5 $x1 $plate_y2 $x2 $plate_y1
        top_stack $x1 $plate_y2 $x2 $plate_y1

        # collectors between the instances
        lassign [span $sign $x_bus_in $x_collector] x1 x2
        lassign [span $sign $x_bus_in $xc] u1 u2
        foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
            set y1 [expr {$lower + $bar_y}]
            set y2 [expr {$upper - $bar_y}]
            stack 2 3 $x1 $y1 $x2 $y2
            stack 3 5 $u1 $y1 $u2 $y2
            top_stack $u1 $y1 $u2 $y2
        }

        # upper source plate over the column, Metal2 to Metal4
        stack 2 4 $x1 $upper_y1 $x2 $upper_y2

        # Source bus down the centre side over the gate rings and guard rings,
        # Metal3 to TopMetal1 with Metal2 only where it joins the plates and
        # collectors, so that the gate feeds pass under it. Its Metal3 keeps
        # 0.24 um from the end strip, and its TopMetal1 1.64 um from the drain plate.
        lassign [span $sign $x_bus_in $x_bus_m3] x1 x2
        stack 3 5 $x1 $plate_y2 $x2 $upper_y2
        lassign [span $sign $x_bus_in $x_bus_out] x1 x2
        top_stack $x1 $plate_y2 $x2 [expr {$drain_y1 - 360}]

        # guard rings tied out to the block's ring at each instance's centre
        lassign [span $sign [expr {$xc + $guard_out}] [expr {$x_drain + 200}]] x1 x2
        foreach y $rows {
            rect m1 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
        }
    }

    # Gate feeds: each row's inner ring sides joined across the centre line on
    # Metal2 under the source buses, and a Metal2 strap down the centre line
    # to the vdd port
    set x_feed [expr {$xc - $side_in - 12}]
    set x_cut [expr {$xc - $side_in - 20}]
    foreach y $rows {
        set y1 [expr {$y - $feed_h / 2}]
        set y2 [expr {$y + $feed_h / 2}]
        rect m2 -$x_feed $y1 $x_feed $y2
        foreach sign {-1 1} {
            lassign [span $sign [expr {$x_cut - $inner_w + 40}] $x_cut] x1 x2
            rect via1 $x1 [expr {$y1 + 10}] $x2 [expr {$y2 - 10}]
        }
    }

    # Rdamp turned across the block under the drain plates, each head taken up
    # to its own side's plate on Metal2 to Metal5. Nothing but the plates lies
    # over that band, and the cascodes' poly ends about 3 um below it.
    set rd_y [expr {($drain_y1 + $drain_y2) / 2}]
    if {$ry2 > $x_drain_in || $rx2 > ($drain_y2 - $drain_y1) / 2} {error "Rdamp does not fit under the drain plates"}
    place gain_stage_rdamp 0 $rd_y 90
    foreach sign {-1 1} {
        lassign [span $sign $head_in $head_out] x1 x2
        stack 2 5 $x1 [expr {$rd_y + $hx1}] $x2 [expr {$rd_y + $hx2}]
    }

    # Csec above the drain plates
    set cs_y [expr {$drain_y2 + 120 + $cs_m5}]
    place gain_stage_csec 0 $cs_y
    set y_top [expr {$cs_y + $cs_top + 740}]

    # secondary ports: top plate straight up, bottom plate up on Metal5 and over to TopMetal1
    set y_pad [expr {$cs_y + $cs_top + 340}]
    rect m6 -700 [expr {$cs_y + $cs_top - 40}] -300 $y_top
    rect m5 300 [expr {$cs_y + $cs_m5 - 40}] 700 $y_top
    top_stack 300 $y_pad 700 $y_top

    # substrate ring around the whole block
    set x_edge [expr {$x_drain + 200}]
    set yb $block_bottom
    ring [expr {-$x_edge - 88}] $yb [expr {$x_edge + 88}] [expr {$y_top + 88}]
    set xe [expr {$x_edge + 88}]
    set yt [expr {$y_top + 88}]

    # vdd strap from the top row's gate feed down to the bottom edge
    rect m2 -100 $yb 100 [expr {[lindex $rows end] + 50}]

    # ports on TopMetal1 out over the ring to the block's edge
    foreach sign {-1 1} {
        rect m6 [expr {$sign * $x_bus_in}] $yb [expr {$sign * $x_drain}] $plate_y2
        rect m6 [expr {$sign * $xe}] $drain_y1 [expr {$sign * $x_drain}] $drain_y2
    }
    rect m6 -700 $y_top -300 $yt
    rect m6 300 $y_top 700 $yt

    # ports in the schematic's order
    port_label dp 1 m6 -$x_drain $yb -$x_bus_in [expr {$yb + 200}]
    port_label dn 2 m6 $x_bus_in $yb $x_drain [expr {$yb + 200}]
    port_label xdp 3 m6 -$xe $drain_y1 [expr {200 - $xe}] $drain_y2
    port_label xdn 4 m6 [expr {$xe - 200}] $drain_y1 $xe $drain_y2
    port_label outp 5 m6 -700 [expr {$yt - 200}] -300 $yt
    port_label outn 6 m6 300 [expr {$yt - 200}] 700 $yt
    port_label vdd 7 m2 -100 $yb 100 [expr {$yb + 88}]
    port_label vss 8 m1 -$xe 0 [expr {88 - $xe}] 88

    finish gain_stage
} err]} {
    puts stderr "layout/gain_stage.tcl: $err"
    exit 1
}
quit -noprompt
