# inabsorb passive mixer: switch ring, sense resistors, well capacitor and gate bias follower
source layout/draw.tcl

# Switch units of the lower half, bottom row first, read from the left. A to D
# are Xsw1 to Xsw4 as the lower half sees them: A (ra, lo_p, if_sw_p),
# B (rb, lo_p, if_sw_n), C (ra, lo_n, if_sw_n) and D (rb, lo_n, if_sw_p).
set unit_rows {ACBDCADB DBCABDAC}

if {[catch {
    # The ring is drawn twice, the second time turned 180 degrees about the
    # array centre. Its nets are named by role, so the turn takes ra to rb and
    # lo_p to lo_n and keeps both IF nets, and the A, B, C and D of the lower
    # half become D, C, B and A above.
    set flip 0
    rename rect rect_plain
    proc rect {layer x1 y1 x2 y2} {
        if {$::flip} {
            lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
        }
        rect_plain $layer $x1 $y1 $x2 $y2
    }
    proc put {cell x y} {
        if {$::flip} {
            place $cell [expr {-$x}] [expr {-$y}] 180
        } else {
            place $cell $x $y
        }
    }

    # Metal5 to TopMetal1 over an area, TopVia1 inset by 64 units
    proc top_stack {x1 y1 x2 y2} {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 $x1 $y1 $x2 $y2
        rect via5 [expr {$x1 + 64}] [expr {$y1 + 64}] [expr {$x2 - 64}] [expr {$y2 - 64}]
    }

    # Metal3 (or Metal2) at a point up to a TopMetal1 pad of 2.4 um, which runs on to x_to or y_to
    proc pin_stack {from x y {x_to ""} {y_to ""}} {
        stack $from 5 [expr {$x - 60}] [expr {$y - 60}] [expr {$x + 60}] [expr {$y + 60}]
        top_stack [expr {$x - 240}] [expr {$y - 240}] [expr {$x + 240}] [expr {$y + 240}]
        if {$x_to ne ""} {
            rect m6 [expr {min($x - 240, $x_to)}] [expr {$y - 240}] [expr {max($x + 240, $x_to)}] [expr {$y + 240}]
        }
        if {$y_to ne ""} {
            rect m6 [expr {$x - 240}] [expr {min($y - 240, $y_to)}] [expr {$x + 240}] [expr {max($y + 240, $y_to)}]
        }
    }

    # MOS subcell from the kit's generator with its gate pads joined on Metal1,
    # measured about the generator's origin
    proc mos {name kind params} {
        load $name -silent
        box values 0 0 0 0
        set p [dict merge [sg13g2::${kind}_defaults] \
            {m 1 topc 1 botc 0 guard 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0} $params]
        sg13g2::${kind}_draw $p
        lassign [join_gate_pads] px1 py1 px2 py2
        select clear
        select area [expr {$kind eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        return [dict create strips [strip_centres $x1 $x2 [dict get $p nf]] sy [list $y1 $y2] \
            gate [list [expr {$py1 - 5}] [expr {$py2 + 5}]]]
    }

    # Resistor and capacitor subcells, origin at the body's centre
    proc rhigh {name w l} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
        select top cell
        select clear
        select area m2
        lassign [select bbox] x1 y1 x2 y2
        select clear
        # the upper of the two Metal2 heads, 0.37 um long
        return [list [expr {$y2 - 74}] $y2]
    }
    proc mim {name side} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0 doports 0]]
        # half sides of the Metal5 plate and of the TopMetal1 contact area
        return [list [expr {[iu $side] / 2 + 120}] [expr {[iu $side] / 2 - 40}]]
    }

    # Devices
    units internal
    set unit [mos mixer_switch_unit sg13_lv_pmos {w 4 l 0.13 nf 3}]
    set follower [mos mixer_follower sg13_lv_nmos {w 5 l 1 nf 1}]
    set head [rhigh mixer_rhigh 0.5 2]
    lassign [mim mixer_cwell 20] cwell_m5 cwell_top
    lassign [mim mixer_cbias 30] cbias_m5 cbias_top

    start mixer

    # Floor plan, in internal units of 5 nm about the array centre
    set pitch_x 460
    set row_y {-1880 -720}
    # Metal2 rails across the unit strips, bottom first: the half's own RF
    # node, if_sw_p, if_sw_n, the other RF node
    set slots {rf_own {-385 -265} if_p {-181 -61} if_n {23 143} rf_other {227 347}}
    # gate lines over the gate pads, nearer first: the half's own LO phase, the other
    set lines {lo_own {500 560} lo_other {620 680}}
    set x_array 1850
    set x_if {if_p 1380 if_n 460}
    set x_rf 2300
    set x_lo 2580
    set x_edge 3400
    set y_top 3710
    set y_pin 800
    # n-tap ring inside the well round the array
    set tap_x 1900
    set tap_y 2420
    set well_x 2040
    set well_y 2556

    lassign [dict get $unit strips] s0 s1 s2 s3

    foreach flip {0 1} {
        # Units, their strips on the rails and their gates on the lines
        foreach row $unit_rows y $row_y {
            for {set c 0} {$c < 8} {incr c} {
                set x [expr {int(round(($c - 3.5) * $pitch_x))}]
                set kind [string index $row $c]
                lassign [dict get {A {rf_own if_p lo_own} B {rf_other if_n lo_own}
                    C {rf_own if_n lo_other} D {rf_other if_p lo_other}} $kind] rf_net if_net lo_net
                put mixer_switch_unit $x $y
                foreach strip [list $s1 $s3] {
                    lassign [dict get $slots $rf_net] r1 r2
                    rect via1 [expr {$x + $strip - 20}] [expr {$y + $r1 + 10}] [expr {$x + $strip + 20}] [expr {$y + $r2 - 10}]
                }
                foreach strip [list $s0 $s2] {
                    lassign [dict get $slots $if_net] r1 r2
                    rect via1 [expr {$x + $strip - 20}] [expr {$y + $r1 + 10}] [expr {$x + $strip + 20}] [expr {$y + $r2 - 10}]
                }
                lassign [dict get $lines $lo_net] g1 g2
                rect m1 [expr {$x - 30}] [expr {$y + [lindex [dict get $unit gate] 0]}] [expr {$x + 30}] [expr {$y + $g2}]
                cut via1 $x [expr {$y + ($g1 + $g2) / 2}]
            }

            # Rails and lines: the own RF rail and LO line run out to the left
            # trunks, the other ones to the right, where the turned half's own
            # trunks are; the IF rails span the array
            dict for {net band} $slots {
                lassign $band r1 r2
                set x1 [expr {$net eq "rf_own" ? -$x_rf - 60 : -$x_array}]
                set x2 [expr {$net eq "rf_other" ? $x_rf + 60 : $x_array}]
                rect m2 $x1 [expr {$y + $r1}] $x2 [expr {$y + $r2}]
            }
            rect via2 [expr {-$x_rf - 20}] [expr {$y + [lindex [dict get $slots rf_own] 0] + 10}] \
                [expr {-$x_rf + 20}] [expr {$y + [lindex [dict get $slots rf_own] 1] - 10}]
            rect via2 [expr {$x_rf - 20}] [expr {$y + [lindex [dict get $slots rf_other] 0] + 10}] \
                [expr {$x_rf + 20}] [expr {$y + [lindex [dict get $slots rf_other] 1] - 10}]
            lassign [dict get $lines lo_own] g1 g2
            rect m2 [expr {-$x_lo - 60}] [expr {$y + $g1}] $x_array [expr {$y + $g2}]
            cut via2 -$x_lo [expr {$y + ($g1 + $g2) / 2}]
            lassign [dict get $lines lo_other] g1 g2
            rect m2 -$x_array [expr {$y + $g1}] [expr {$x_lo + 60}] [expr {$y + $g2}]
            cut via2 $x_lo [expr {$y + ($g1 + $g2) / 2}]

            # IF stripes onto their rails
            dict for {net xs} $x_if {
                lassign [dict get $slots $net] r1 r2
                foreach xv [list -$xs $xs] {
                    rect via2 [expr {$xv - 20}] [expr {$y + $r1 + 10}] [expr {$xv + 20}] [expr {$y + $r2 - 10}]
                }
            }
        }

        # IF stripes on Metal3 over this half, up to the centre. They start
        # below the own RF rail, so that they cross the lowest ra rail as they
        # cross the highest rb rail on their way up to the straps.
        set y0 [lindex $row_y 0]
        set y1 [expr {$y0 + [lindex [dict get $slots rf_own] 0] - 20}]
        dict for {net xs} $x_if {
            foreach xv [list -$xs $xs] {
                rect m3 [expr {$xv - 60}] $y1 [expr {$xv + 60}] 40
            }
        }

        # Trunks on Metal3: the own RF node and LO phase on the left, from this
        # half's lowest rail or line to the highest one of the turned half
        set rf_low [expr {$y0 + [lindex [dict get $slots rf_own] 0]}]
        set rf_high [expr {-($y0 + [lindex [dict get $slots rf_other] 0])}]
        rect m3 [expr {-$x_rf - 60}] $rf_low [expr {-$x_rf + 60}] $rf_high
        set lo_low [expr {$y0 + [lindex [dict get $lines lo_own] 0]}]
        set lo_high [expr {-($y0 + [lindex [dict get $lines lo_other] 0])}]
        rect m3 [expr {-$x_lo - 60}] $lo_low [expr {-$x_lo + 60}] $lo_high

        # RF above the centre and LO below it, out to the left edge on TopMetal1
        pin_stack 3 -$x_rf $y_pin -$x_edge
        pin_stack 3 -$x_lo -$y_pin -$x_edge
    }
    set flip 0

    # Well over the array and the n-tap ring inside it
    rect nwell -$well_x -$well_y $well_x $well_y
    ntap [list -$tap_x -[expr {$tap_y + 88}] $tap_x -$tap_y \
              -$tap_x $tap_y $tap_x [expr {$tap_y + 88}] \
              -[expr {$tap_x + 88}] -[expr {$tap_y + 88}] -$tap_x [expr {$tap_y + 88}] \
              $tap_x -[expr {$tap_y + 88}] [expr {$tap_x + 88}] [expr {$tap_y + 88}]]
    set ring_top [expr {$tap_y + 44}]
    set ring_bottom [expr {-$tap_y - 44}]

    # IF above the array: both stripes of a net up to a Metal4 strap, and the
    # straps up to their pins
    set strap_n 2760
    set strap_p 3000
    set x_if_pin 700
    foreach {net y_strap x1 x2} [list if_n $strap_n -[dict get $x_if if_n] $x_if_pin \
                                     if_p $strap_p -[dict get $x_if if_p] [dict get $x_if if_p]] {
        set xs [dict get $x_if $net]
        foreach xv [list -$xs $xs] {
            rect m3 [expr {$xv - 60}] 0 [expr {$xv + 60}] [expr {$y_strap + 60}]
            rect via3 [expr {$xv - 50}] [expr {$y_strap - 50}] [expr {$xv + 50}] [expr {$y_strap + 50}]
        }
        rect m4 [expr {$x1 - 60}] [expr {$y_strap - 60}] [expr {$x2 + 60}] [expr {$y_strap + 60}]
    }
    stack 4 5 [expr {$x_if_pin - 60}] [expr {$strap_n - 60}] [expr {$x_if_pin + 60}] [expr {$strap_n + 60}]
    top_stack [expr {$x_if_pin - 240}] [expr {$strap_n - 240}] [expr {$x_if_pin + 240}] [expr {$strap_n + 240}]
    rect m6 [expr {$x_if_pin - 240}] $strap_n [expr {$x_if_pin + 240}] $y_top
    stack 4 5 [expr {-$x_if_pin - 60}] [expr {$strap_p - 60}] [expr {-$x_if_pin + 60}] [expr {$strap_p + 60}]
    top_stack [expr {-$x_if_pin - 240}] [expr {$strap_p - 240}] [expr {-$x_if_pin + 240}] [expr {$strap_p + 240}]
    rect m6 [expr {-$x_if_pin - 240}] $strap_p [expr {-$x_if_pin + 240}] $y_top

    # Sense resistors above the straps, clear of the well: the lower head down to
    # the ring on Metal2, the upper head up to its pin
    lassign $head head_y1 head_y2
    set x_sense 1800
    set y_sense 3100
    foreach side {-1 1} {
        set xr [expr {$side * $x_sense}]
        place mixer_rhigh $xr $y_sense
        rect m2 [expr {$xr - 40}] [expr {$ring_top - 30}] [expr {$xr + 40}] [expr {$y_sense - $head_y1}]
        cut via1 $xr $ring_top
        pin_stack 2 $xr [expr {$y_sense + ($head_y1 + $head_y2) / 2}] "" $y_top
    }

    # Below the array: the well capacitor on the left, the follower and its
    # resistor on the right, the bias capacitor under both
    set x_cwell [expr {-$x_edge + 88 + 150 + $cwell_m5}]
    set y_cwell [expr {-$well_y - 300 - $cwell_m5}]
    place mixer_cwell $x_cwell $y_cwell
    # top plate up to the ring, bottom plate out to the substrate ring on the left
    stack 1 5 [expr {$x_cwell - 80}] [expr {$ring_bottom - 40}] [expr {$x_cwell + 80}] [expr {$ring_bottom + 40}]
    top_stack [expr {$x_cwell - 240}] [expr {$ring_bottom - 240}] [expr {$x_cwell + 240}] [expr {$ring_bottom + 240}]
    rect m6 [expr {$x_cwell - 240}] [expr {$y_cwell + $cwell_top - 200}] [expr {$x_cwell + 240}] $ring_bottom
    set cwell_left [expr {$x_cwell - $cwell_m5}]
    rect m5 -$x_edge [expr {$y_cwell - 500}] $cwell_left [expr {$y_cwell + 500}]
    stack 1 5 -$x_edge [expr {$y_cwell - 500}] [expr {88 - $x_edge}] [expr {$y_cwell + 500}]

    # Follower: gate up to the ring on Metal1, drain to vdd at the right edge,
    # source down to Rfollow and to the bias capacitor
    set x_follow 1700
    set y_follow -3700
    place mixer_follower $x_follow $y_follow
    lassign [dict get $follower strips] follow_drain follow_source
    lassign [dict get $follower sy] follow_y1 follow_y2
    rect m1 [expr {$x_follow - 30}] [expr {$y_follow + [lindex [dict get $follower gate] 0]}] [expr {$x_follow + 30}] [expr {$ring_bottom + 44}]
    set y_vdd [expr {$y_follow - 200}]
    rect m2 [expr {$x_follow + $follow_drain - 40}] [expr {$y_vdd - 40}] [expr {$x_edge - 200}] [expr {$y_vdd + 40}]
    cut via1 [expr {$x_follow + $follow_drain}] $y_vdd
    pin_stack 2 [expr {$x_edge - 360}] $y_vdd $x_edge

    # the follower's substrate tie, joined to the ring on Metal1
    set x_tie [expr {$x_follow + 400}]
    tap [list $x_tie [expr {$y_follow + $follow_y1}] [expr {$x_tie + 88}] [expr {$y_follow + $follow_y2}]]
    rect m1 $x_tie [expr {$y_follow + $follow_y2 - 80}] $x_edge [expr {$y_follow + $follow_y2}]

    # Rfollow under the source strip
    set x_rfollow [expr {$x_follow + $follow_source}]
    set y_rfollow [expr {$y_follow - 1200}]
    place mixer_rhigh $x_rfollow $y_rfollow
    set y_source [expr {$y_follow + $follow_y1 + 60}]
    rect m2 [expr {$x_rfollow - 40}] [expr {$y_rfollow + $head_y1}] [expr {$x_rfollow + 40}] [expr {$y_source + 40}]
    cut via1 $x_rfollow $y_source
    set y_low [expr {$y_rfollow - ($head_y1 + $head_y2) / 2}]
    rect m2 [expr {$x_rfollow - 40}] [expr {$y_low - 40}] [expr {$x_edge - 20}] [expr {$y_low + 40}]
    cut via1 [expr {$x_edge - 50}] $y_low

    # gate_bias from the source line up to TopMetal1 and down to the bias capacitor
    set y_gate_bias [expr {$y_source - 400}]
    pin_stack 2 $x_rfollow $y_gate_bias

    set y_cbias [expr {$y_cwell - $cwell_m5 - 200 - $cbias_m5}]
    place mixer_cbias 0 $y_cbias
    rect m6 [expr {$x_rfollow - 240}] [expr {$y_cbias + $cbias_top - 200}] [expr {$x_rfollow + 240}] $y_gate_bias
    set y_bottom [expr {$y_cbias - $cbias_m5 - 192 - 88}]
    set x_gate_bias -1000
    rect m6 [expr {$x_gate_bias - 240}] $y_bottom [expr {$x_gate_bias + 240}] [expr {$y_cbias - $cbias_top + 200}]
    # bottom plate down to the substrate ring
    rect m5 1000 $y_bottom 2000 [expr {$y_cbias - $cbias_m5}]
    stack 1 5 1000 $y_bottom 2000 [expr {$y_bottom + 88}]

    # Substrate ring round the block, and the vss pin on the right edge
    ring -$x_edge $y_bottom $x_edge $y_top
    set y_vss [expr {$y_cwell - 1000}]
    rect m1 [expr {$x_edge - 300}] [expr {$y_vss - 240}] $x_edge [expr {$y_vss + 240}]
    stack 1 5 [expr {$x_edge - 300}] [expr {$y_vss - 240}] $x_edge [expr {$y_vss + 240}]
    top_stack [expr {$x_edge - 480}] [expr {$y_vss - 240}] $x_edge [expr {$y_vss + 240}]

    # Ports, in the order of the schematic
    port_label ra 1 m6 -$x_edge [expr {$y_pin - 240}] [expr {200 - $x_edge}] [expr {$y_pin + 240}]
    port_label rb 2 m6 [expr {$x_edge - 200}] [expr {-$y_pin - 240}] $x_edge [expr {-$y_pin + 240}]
    port_label lo_p 3 m6 -$x_edge [expr {-$y_pin - 240}] [expr {200 - $x_edge}] [expr {-$y_pin + 240}]
    port_label lo_n 4 m6 [expr {$x_edge - 200}] [expr {$y_pin - 240}] $x_edge [expr {$y_pin + 240}]
    port_label gate_bias 5 m6 [expr {$x_gate_bias - 240}] $y_bottom [expr {$x_gate_bias + 240}] [expr {$y_bottom + 200}]
    port_label if_sw_p 6 m6 [expr {-$x_if_pin - 240}] [expr {$y_top - 200}] [expr {-$x_if_pin + 240}] $y_top
    port_label if_sw_n 7 m6 [expr {$x_if_pin - 240}] [expr {$y_top - 200}] [expr {$x_if_pin + 240}] $y_top
    port_label ifp 8 m6 [expr {-$x_sense - 240}] [expr {$y_top - 200}] [expr {-$x_sense + 240}] $y_top
    port_label ifn 9 m6 [expr {$x_sense - 240}] [expr {$y_top - 200}] [expr {$x_sense + 240}] $y_top
    port_label vdd 10 m6 [expr {$x_edge - 200}] [expr {$y_vdd - 240}] $x_edge [expr {$y_vdd + 240}]
    port_label vss 11 m6 [expr {$x_edge - 200}] [expr {$y_vss - 240}] $x_edge [expr {$y_vss + 240}]

    finish mixer
} err]} {
    puts stderr "layout/mixer.tcl: $err"
    exit 1
}
quit -noprompt
