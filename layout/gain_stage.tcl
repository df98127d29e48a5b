# inabsorb gain stage: cascodes M2a and M2b, Ctune and Rdamp across the primary, Csec across the secondary

source layout/draw.tcl

# cascode per side, as in circuits/gain_stage.sp
set cascode_w 210.0
set cascode_l 0.13
set cascode_nf 10

# MIM sides in um
set ctune_side 3.56
set csec_side 9.0

# Rdamp, rppd in um, as in circuits/gain_stage.sp
set rdamp_w 2.0
set rdamp_l 10.0

# Source strips run the whole finger on Metal1 to Metal3 and leave at both ends,
# downward into the source plate and upward into a second plate that a source
# bus on the centre side takes down to the first. Drain strips are Metal1 only
# and are taken up at four Metal4 and Metal5 straps, so the drain and source
# metal meet only on Metal1 and in short Metal2 and Metal3 pads. At the 12.3 mA
# a side of code 31 at 105 C an inner strip carries 2.46 mA. The bus makes the
# upper path the longer one, so about 64% of it leaves at the lower end.
# Beside the drain pads a source strip is 0.38 um, the widest that still takes
# the 0.21 um spacing, and the pads are 0.22 um. The pads face the source strips
# on two levels and set most of the drain-to-source coupling, so they are only
# 0.8 um tall, with two cuts a level, in the middle of the 1.3 um straps.
set source_w 76
set pad_w 44
set source_wide 120
set drain_straps 4
set strap_h 260
set pad_h 160
set m3_setback 20
set bus_w 440
set bus_gap 60

# Source plate height, set by its via count. Its via levels drop about 0.5 mV
# at 8.6 mA a side.
set source_plate_h 1200
set upper_plate_h 320
set drain_plate_h 480

# Gap from the upper source plate to the drain plate, which keeps Ctune's
# bottom plate clear of the source bus
set drain_gap 160

# Half gap between the two cascodes' gate rings. It holds the gate feed, and
# the source bus over it is 3.1 um wide, because a narrower bus sends more of
# the source current out at the strips' lower ends.
set centre_gap 600

# Edge of the primary's plates nearest the centre line, clear of Ctune's top plate
set plate_inner 680

# TopMetal1 over Metal5 with TopVia1 between, for the plates and buses
proc top_stack {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 64}] [expr {$y1 + 64}] [expr {$x2 - 64}] [expr {$y2 - 64}]
}

if {[catch {
    # Cascode with its strips, straps and plates, origin at the device centre.
    # The drain bus is on the left, the outer side once placed, and the source
    # bus on the right.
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

    # Gate ring, its bars grown outward and its sides 1 um wide, so every gate head
    # is fed from both ends at low resistance. The ring is Metal1 only, because the
    # source strips cross both bars and the source bus runs over the inner side,
    # and Metal2 on the sides added 9 fF from dp to vdd for 0.3 ohm of gate
    # resistance. The generator's ring sides sit 0.2 um from the end strips, under
    # the 0.22 um that a long run beside a strip needs, so their inner part is erased.
    set side_in [expr {$x_last + 48}]
    set ring_out [expr {$side_in + 200}]
    set bar_in [expr {$py2 - 32}]
    set bar_y [expr {$py2 + 70}]
    foreach sign {-1 1} {
        box values [expr {min($sign * $x_last, $sign * $side_in)}] -$bar_in [expr {max($sign * $x_last, $sign * $side_in)}] $bar_in
        erase m1
        rect m1 -$ring_out [expr {$sign * $bar_in}] $ring_out [expr {$sign * $bar_y}]
    }
    rect m1 -$ring_out -$bar_y -$side_in $bar_y
    rect m1 $side_in -$bar_y $ring_out $bar_y

    # drain straps at an eighth, three eighths, five eighths and seven eighths of the finger
    set length [expr {$cy2 - $cy1}]
    set drain_x2 [expr {-$ring_out - $bus_gap}]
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
        rect m4 $drain_x1 $y1 $strap_x2 $y2
        rect m5 $drain_x1 $y1 $strap_x2 $y2
        rect via4 [expr {$drain_x1 + 10}] [expr {$y1 + 10}] [expr {$strap_x2 - 10}] [expr {$y2 - 10}]
    }

    # Strips. An inner source strip widens to 0.6 um outside the outermost drain
    # pads, where no pad sits beside it, because that is where it carries most of
    # its current. The end strips carry half as much and stay narrow.
    set plate_y1 [expr {-$bar_y - 40}]
    set upper_y1 [expr {$bar_y + 40}]
    set wide_low [expr {$drain_low + $pad_inset - 48}]
    set wide_high [expr {$drain_high - $pad_inset + 48}]
    set k 0
    foreach sx $strips {
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 20}] [expr {$cy1 + 20}] [expr {$sx + 20}] [expr {$cy2 - 20}]
            rect via2 [expr {$sx - 20}] [expr {$cy1 + 20}] [expr {$sx + 20}] [expr {$cy2 - 20}]
            foreach metal {m2 m3} {
                rect $metal [expr {$sx - $source_w / 2}] $plate_y1 [expr {$sx + $source_w / 2}] $upper_y1
                if {$k > 0 && $k < $cascode_nf} {
                    rect $metal [expr {$sx - $source_wide / 2}] $plate_y1 [expr {$sx + $source_wide / 2}] $wide_low
                    rect $metal [expr {$sx - $source_wide / 2}] $wide_high [expr {$sx + $source_wide / 2}] $upper_y1
                }
            }

            # Metal3 and Via2 stop short of the upper three drain bands. The strip
            # carries at most about 0.7 mA there, which Metal1 and Metal2 take alone,
            # and the Metal3 beside the pads added about 3 fF of drain-to-source
            # coupling a band.
            foreach band [lrange $bands 1 end] {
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
                foreach via {via1 via2 via3} {
                    rect $via [expr {$sx - 20}] [expr {$y1 + 10}] [expr {$sx + 20}] [expr {$y2 - 10}]
                }
            }
        }
        incr k
    }

    # drain bus up the outer side to the drain plate above the device
    set upper_y2 [expr {$upper_y1 + $upper_plate_h}]
    set drain_y1 [expr {$upper_y2 + $drain_gap}]
    set drain_y2 [expr {$drain_y1 + $drain_plate_h}]
    rect m4 $drain_x1 $drain_low $drain_x2 $drain_y2
    rect via4 [expr {$drain_x1 + 10}] [expr {$drain_low + 10}] [expr {$drain_x2 - 10}] [expr {$drain_y2 - 10}]
    top_stack $drain_x1 $drain_low $drain_x2 $drain_y2

    # Source plate under the device, Metal2 to TopMetal1, the upper source plate
    # on Metal2 to Metal4, and the source bus between them down the centre side
    # over the gate ring. The bus's Metal2 and Metal3 keep 0.24 um from the end
    # strip and its TopMetal1 keeps 1.64 um from the drain plate and Ctune.
    set bus_x1 $side_in
    set bus_x2 [expr {$ring_out + $centre_gap - 180}]
    set plate_y2 [expr {$plate_y1 - $source_plate_h}]
    stack 2 5 $drain_x1 $plate_y2 $bus_x2 $plate_y1
    top_stack $drain_x1 $plate_y2 $bus_x2 $plate_y1
    stack 2 4 -$ring_out $upper_y1 $bus_x2 $upper_y2
    stack 2 5 [expr {[lindex $strips end] + $source_w / 2 + 48}] $plate_y1 $bus_x2 $upper_y2
    stack 4 5 $bus_x1 $plate_y2 $bus_x2 $upper_y2
    top_stack $bus_x1 $plate_y2 $bus_x2 [expr {$drain_y1 - 360}]

    # MIM capacitors, each in its own cell with the origin at its centre
    foreach {cell side} [list gain_stage_ctune $ctune_side gain_stage_csec $csec_side] {
        start $cell
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0 doports 0]]
    }
    set ct_m5 [expr {[iu $ctune_side] / 2 + 120}]
    set ct_top [expr {[iu $ctune_side] / 2 - 40}]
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

    # Floor plan: the cascodes either side of the centre line, Ctune between the
    # drain plates, Csec above them on the centre line
    start gain_stage
    set xc [expr {$ring_out + $centre_gap}]
    place gain_stage_cascode -$xc 0
    place gain_stage_cascode $xc 0 h
    set x_drain [expr {$xc - $drain_x1}]
    set x_drain_in [expr {$xc - $drain_x2}]
    set x_source [expr {$xc - $ring_out}]

    # Drain plates to the centre, then Ctune: top plate to xdp on TopMetal1, bottom
    # plate to xdn on Metal5. Ctune's bottom plate is taller than the drain plates
    # and starts just below them, so it clears the source buses.
    foreach sign {-1 1} {
        set x1 [expr {$sign * $x_drain_in}]
        set x2 [expr {$sign * $plate_inner}]
        top_stack [expr {min($x1, $x2)}] $drain_y1 [expr {max($x1, $x2)}] $drain_y2
    }
    set ct_y [expr {$drain_y1 - 60 + $ct_m5}]
    place gain_stage_ctune 0 $ct_y
    rect m6 -$plate_inner $drain_y1 [expr {40 - $ct_top}] $drain_y2
    rect m5 [expr {$ct_m5 - 40}] $drain_y1 $plate_inner $drain_y2
    if {$plate_inner - 120 < $ct_m5} {error "Ctune's bottom plate is too close to the xdp plate"}
    if {$ct_y - $ct_top > $drain_y2 - 200} {error "Ctune's top plate overlaps the xdp plate by less than 1 um"}

    # Rdamp turned across the block under the drain plates and Ctune, each head
    # taken up to its own side's plate on Metal2 to Metal5. Nothing but the plates
    # and Ctune lies over that band, and the cascodes' poly ends about 3 um below it.
    set rd_y [expr {($drain_y1 + $drain_y2) / 2}]
    if {$ry2 > $x_drain_in || $rx2 > ($drain_y2 - $drain_y1) / 2} {error "Rdamp does not fit under the drain plates"}
    place gain_stage_rdamp 0 $rd_y 90
    set head_in [expr {$hy2 - 74}]
    foreach sign {-1 1} {
        set x1 [expr {$sign * $head_in}]
        set x2 [expr {$sign * ($hy2 + 80)}]
        stack 2 5 [expr {min($x1, $x2)}] [expr {$rd_y + $hx1}] [expr {max($x1, $x2)}] [expr {$rd_y + $hx2}]
    }

    # Gate feed: the inner ring sides joined across the centre on Metal1, and a
    # Metal2 strap down. The feed's Metal2 stays on the centre line, clear of the
    # source buses.
    rect m1 -$x_source -100 $x_source 100
    rect m2 -120 -100 120 100
    rect via1 -100 -80 100 80

    # Csec above Ctune and the drain plates
    set cs_y [expr {max($drain_y2, $ct_y + $ct_m5) + 120 + $cs_m5}]
    place gain_stage_csec 0 $cs_y
    set y_top [expr {$cs_y + $cs_top + 740}]

    # secondary ports: top plate straight up, bottom plate up on Metal5 and over to TopMetal1
    set y_pad [expr {$cs_y + $cs_top + 340}]
    rect m6 -700 [expr {$cs_y + $cs_top - 40}] -300 $y_top
    rect m5 300 [expr {$cs_y + $cs_m5 - 40}] 700 $y_top
    top_stack 300 $y_pad 700 $y_top

    # substrate ring around the whole block
    set x_edge [expr {$x_drain + 200}]
    set y_bottom [expr {$plate_y2 - 200}]
    ring [expr {-$x_edge - 88}] [expr {$y_bottom - 88}] [expr {$x_edge + 88}] [expr {$y_top + 88}]
    set xe [expr {$x_edge + 88}]
    set yb [expr {$y_bottom - 88}]
    set yt [expr {$y_top + 88}]

    # vdd strap from the gate feed down to the bottom edge
    rect m2 -100 $yb 100 100

    # ports on TopMetal1 out over the ring to the block's edge
    foreach sign {-1 1} {
        rect m6 [expr {$sign * $x_source}] $yb [expr {$sign * $x_drain}] $plate_y2
        rect m6 [expr {$sign * $xe}] $drain_y1 [expr {$sign * $x_drain}] $drain_y2
    }
    rect m6 -700 $y_top -300 $yt
    rect m6 300 $y_top 700 $yt

    # ports in the schematic's order
    port_label dp 1 m6 -$x_drain $yb -$x_source [expr {$yb + 200}]
    port_label dn 2 m6 $x_source $yb $x_drain [expr {$yb + 200}]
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
