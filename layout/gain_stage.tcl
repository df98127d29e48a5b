# inabsorb gain stage: cascodes M2a and M2b, Ctune across the primary, Csec across the secondary

source layout/draw.tcl

# cascode per side, as in circuits/gain_stage.sp
set cascode_w 210.0
set cascode_l 0.13
set cascode_nf 20

# MIM sides in um
set ctune_side 3.48
set csec_side 9.0

# Source strips run the whole finger on Metal1 to Metal3 and leave downward into
# the source plate. Drain strips are Metal1 only and are taken up at three
# Metal4 and Metal5 straps, so the drain and source metal meet only on Metal1
# and in short Metal2 and Metal3 pads. At the 12.3 mA a side of code 31 at 105 C
# an inner source strip carries 1.23 mA, 0.32 mA of it on Metal1, and a drain
# strap 4.1 mA.
set source_w 60
set drain_straps 3
set strap_h 260
set bus_w 440
set bus_gap 60

# Source plate height, set by its via count. Its three via levels drop about
# 0.8 mV at 8.6 mA a side at 6 um, and 0.4 mV less at 12 um.
set source_plate_h 1200
set drain_plate_h 480

# Edge of the primary's plates nearest the centre line, clear of Ctune's top plate
set plate_inner 680

if {[catch {
    # Cascode with its strips, straps and plates, origin at the device centre.
    # The drain bus is on the left, the outer side once placed.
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
    set pitch [expr {($cx2 - $cx1 - 32) / $cascode_nf}]
    set strips {}
    for {set k 0} {$k <= $cascode_nf} {incr k} {
        lappend strips [expr {$cx1 + 16 + $k * $pitch}]
    }
    set x_last [expr {[lindex $strips end] + 26}]

    # Gate ring, its bars grown outward and its sides 1 um wide, so every gate head
    # is fed from both ends at low resistance. The lower bar is Metal1 only, because
    # the source strips cross it. The generator's ring sides sit 0.2 um from the end
    # strips, under the 0.22 um that a long run beside a strip needs, so their inner
    # part is erased.
    set side_in [expr {$x_last + 48}]
    set ring_out [expr {$side_in + 200}]
    set bar_in [expr {$py2 - 32}]
    set bar_y [expr {$py2 + 70}]
    foreach sign {-1 1} {
        box values [expr {min($sign * $x_last, $sign * $side_in)}] -$bar_in [expr {max($sign * $x_last, $sign * $side_in)}] $bar_in
        erase m1
    }
    rect m1 -$ring_out $bar_in $ring_out $bar_y
    rect m2 -$ring_out $bar_in $ring_out $bar_y
    rect via1 [expr {20 - $ring_out}] [expr {$py2 + 10}] [expr {$ring_out - 20}] [expr {$bar_y - 20}]
    rect m1 -$ring_out -$bar_y $ring_out -$bar_in

    # drain straps at a sixth, a half and five sixths of the finger
    set length [expr {$cy2 - $cy1}]
    set drain_x2 [expr {-$ring_out - $bus_gap}]
    set drain_x1 [expr {$drain_x2 - $bus_w}]
    set bands {}
    for {set j 0} {$j < $drain_straps} {incr j} {
        set yc [expr {$cy1 + int(round(($j + 0.5) * $length / $drain_straps))}]
        lappend bands [list [expr {$yc - $strap_h / 2}] [expr {$yc + $strap_h / 2}]]
    }
    set drain_low [lindex $bands 0 0]
    foreach band $bands {
        lassign $band y1 y2
        rect m4 $drain_x1 $y1 [expr {[lindex $strips end-1] + 26}] $y2
        rect m5 $drain_x1 $y1 [expr {[lindex $strips end-1] + 26}] $y2
        rect via4 [expr {$drain_x1 + 10}] [expr {$y1 + 10}] [expr {[lindex $strips end-1] + 16}] [expr {$y2 - 10}]
    }

    # Strips. A source strip widens to 0.6 um below the lowest drain strap, where
    # no drain pad sits beside it, for the current that it takes out of the device.
    set plate_y1 [expr {-$bar_y - 40}]
    set wide_y [expr {$drain_low - 48}]
    set k 0
    foreach sx $strips {
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 20}] [expr {$cy1 + 20}] [expr {$sx + 20}] [expr {$cy2 - 20}]
            rect via2 [expr {$sx - 20}] [expr {$cy1 + 20}] [expr {$sx + 20}] [expr {$cy2 - 20}]
            foreach metal {m2 m3} {
                rect $metal [expr {$sx - $source_w / 2}] $plate_y1 [expr {$sx + $source_w / 2}] $cy2
                rect $metal [expr {$sx - 60}] $plate_y1 [expr {$sx + 60}] $wide_y
            }
        } else {
            foreach band $bands {
                lassign $band y1 y2
                rect m2 [expr {$sx - 26}] $y1 [expr {$sx + 26}] $y2
                rect m3 [expr {$sx - 26}] $y1 [expr {$sx + 26}] $y2
                foreach via {via1 via2 via3} {
                    rect $via [expr {$sx - 20}] [expr {$y1 + 10}] [expr {$sx + 20}] [expr {$y2 - 10}]
                }
            }
        }
        incr k
    }

    # ring sides on Metal1 and Metal2, the Metal2 clear of the widened source strips
    set side_low [expr {$wide_y + 60}]
    foreach sign {-1 1} {
        set xa [expr {$sign * $side_in}]
        set xb [expr {$sign * $ring_out}]
        set xm [expr {$sign * ($side_in + 10)}]
        rect m1 $xa -$bar_y $xb $bar_y
        rect m2 $xm $side_low $xb $bar_y
        rect via1 [expr {min($xm, $xb) + 20}] [expr {$side_low + 20}] [expr {max($xm, $xb) - 20}] [expr {$bar_y - 20}]
    }

    # TopMetal1 over Metal5 with TopVia1 between, for the plates and buses
    proc top_stack {x1 y1 x2 y2} {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 $x1 $y1 $x2 $y2
        rect via5 [expr {$x1 + 64}] [expr {$y1 + 64}] [expr {$x2 - 64}] [expr {$y2 - 64}]
    }

    # drain bus up the outer side to the drain plate above the device
    set drain_y1 [expr {$bar_y + 40}]
    set drain_y2 [expr {$drain_y1 + $drain_plate_h}]
    rect m4 $drain_x1 $drain_low $drain_x2 $drain_y2
    rect via4 [expr {$drain_x1 + 10}] [expr {$drain_low + 10}] [expr {$drain_x2 - 10}] [expr {$drain_y2 - 10}]
    top_stack $drain_x1 $drain_low $drain_x2 $drain_y2

    # source plate under the device, Metal2 to TopMetal1
    set plate_y2 [expr {$plate_y1 - $source_plate_h}]
    stack 2 5 $drain_x1 $plate_y2 $ring_out $plate_y1
    top_stack $drain_x1 $plate_y2 $ring_out $plate_y1

    # MIM capacitors, each in its own cell with the origin at its centre
    foreach {cell side} [list gain_stage_ctune $ctune_side gain_stage_csec $csec_side] {
        start $cell
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0 doports 0]]
    }
    set ct_m5 [expr {[iu $ctune_side] / 2 + 120}]
    set ct_top [expr {[iu $ctune_side] / 2 - 40}]
    set cs_m5 [expr {[iu $csec_side] / 2 + 120}]
    set cs_top [expr {[iu $csec_side] / 2 - 40}]

    # Floor plan: the cascodes either side of the centre line, Ctune between the
    # drain plates, Csec above them on the centre line
    start gain_stage
    set xc [expr {$ring_out + 300}]
    place gain_stage_cascode -$xc 0
    place gain_stage_cascode $xc 0 h
    set x_drain [expr {$xc - $drain_x1}]
    set x_drain_in [expr {$xc - $drain_x2}]
    set x_source [expr {$xc - $ring_out}]
    set drain_mid [expr {($drain_y1 + $drain_y2) / 2}]

    # drain plates to the centre, then Ctune: top plate to xdp on TopMetal1, bottom plate to xdn on Metal5
    foreach sign {-1 1} {
        set x1 [expr {$sign * $x_drain_in}]
        set x2 [expr {$sign * $plate_inner}]
        top_stack [expr {min($x1, $x2)}] $drain_y1 [expr {max($x1, $x2)}] $drain_y2
    }
    place gain_stage_ctune 0 $drain_mid
    rect m6 -$plate_inner $drain_y1 [expr {40 - $ct_top}] $drain_y2
    rect m5 [expr {$ct_m5 - 40}] $drain_y1 $plate_inner $drain_y2
    if {$plate_inner - 120 < $ct_m5} {error "Ctune's bottom plate is too close to the xdp plate"}

    # gate feed: the inner ring sides joined across the centre, and a Metal2 strap down
    rect m1 -$x_source -100 $x_source 100
    rect m2 -$x_source -100 $x_source 100
    rect via1 [expr {20 - $x_source}] -80 [expr {$x_source - 20}] 80

    # Csec above Ctune and the drain plates
    set cs_y [expr {max($drain_y2, $drain_mid + $ct_m5) + 120 + $cs_m5}]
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
