# inabsorb comparator: StrongARM latch, SR latch and output buffer
source layout/draw.tcl

if {[catch {
    # The lower half is drawn twice, the second time turned 180 degrees about the
    # centre. Its tracks are named by role, so the n-side nets of the first pass
    # (inn, xn, outn, qb) become their p-side twins in the second.
    set flip 0
    rename rect rect_plain
    proc rect {layer x1 y1 x2 y2} {
        if {$::flip} {
            lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
        }
        rect_plain $layer $x1 $y1 $x2 $y2
    }

    # One kit device in its own cell, measured about the centre of its diffusion
    proc device {name kind w l nf topc botc} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list \
            w $w l $l nf $nf m 1 topc $topc botc $botc guard 0 conn_gates 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]]
        select top cell
        select clear
        select area [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        select area pc
        lassign [select bbox] px1 py1 px2 py2
        select clear
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        set pitch [expr {($x2 - $x1 - 32) / $nf}]
        set strips [strip_centres $x1 $x2 $nf $xc]
        return [dict create name $name origin [list $xc $yc] strips $strips \
            sy [expr {($y2 - $y1) / 2}] pad_w [expr {($px2 - $px1 - ($nf - 1) * $pitch) / 2 + 10}] \
            bottom [list [expr {$py1 - $yc}] [expr {$py1 + 32 - $yc}]] \
            top [list [expr {$py2 - 32 - $yc}] [expr {$py2 - $yc}]]]
    }

    # a device with the centre of its diffusion at a point
    proc put {geo x y} {
        lassign [dict get $geo origin] xc yc
        if {$::flip} {
            place [dict get $geo name] [expr {$xc - $x}] [expr {$yc - $y}] 180
        } else {
            place [dict get $geo name] [expr {$x - $xc}] [expr {$y - $yc}]
        }
    }

    # Gate pad joined on Metal1 to a via landing at x_via; returns the via's y
    proc landing {geo x y x_via side} {
        lassign [dict get $geo $side] p1 p2
        set p1 [expr {$y + $p1}]
        set p2 [expr {$y + $p2}]
        set w [dict get $geo pad_w]
        if {$side eq "bottom"} {
            lassign [list [expr {$p1 - 30}] [expr {$p2 + 2}]] l1 l2
        } else {
            lassign [list [expr {$p1 - 2}] [expr {$p2 + 30}]] l1 l2
        }
        rect m1 [expr {min($x - $w, $x_via - 30)}] $p1 [expr {max($x + $w, $x_via + 30)}] $p2
        rect m1 [expr {$x_via - 30}] $l1 [expr {$x_via + 30}] $l2
        return [expr {($l1 + $l2) / 2}]
    }

    # Via1 at a point and Metal2 from it to a track, with the Via2 there
    proc stub {x y track} {
        set yt [dict get $::track_y $track]
        set dir [expr {$yt < $y ? -1 : 1}]
        rect m2 [expr {$x - 20}] [expr {min($y - 30 * $dir, $yt + 30 * $dir)}] \
            [expr {$x + 20}] [expr {max($y - 30 * $dir, $yt + 30 * $dir)}]
        cut via1 $x $y
        cut via2 $x $yt
        dict lappend ::hits $track $x
    }

    # Metal2 between a row 1 via and a row 2 via, tapped at one track
    proc column {x y1 y2 track} {
        rect m2 [expr {$x - 20}] [expr {$y2 - 30}] [expr {$x + 20}] [expr {$y1 + 30}]
        cut via1 $x $y1
        cut via1 $x $y2
        set yt [dict get $::track_y $track]
        cut via2 $x $yt
        dict lappend ::hits $track $x
    }

    # Metal4 from a track of this half to one of the other half (at minus its twin's y)
    proc cross {x track twin} {
        set y1 [dict get $::track_y $track]
        set y2 [expr {-[dict get $::track_y $twin]}]
        rect m4 [expr {$x - 24}] [expr {$y1 - 30}] [expr {$x + 24}] [expr {$y2 + 30}]
        cut via3 $x $y1
        cut via3 $x $y2
        dict lappend ::hits $track $x
        dict lappend ::hits $twin [expr {-$x}]
    }

    # Metal4 between two tracks of this half
    proc strap {x track1 track2} {
        set y1 [dict get $::track_y $track1]
        set y2 [dict get $::track_y $track2]
        rect m4 [expr {$x - 24}] [expr {min($y1, $y2) - 30}] [expr {$x + 24}] [expr {max($y1, $y2) + 30}]
        cut via3 $x $y1
        cut via3 $x $y2
        dict lappend ::hits $track1 $x
        dict lappend ::hits $track2 $x
    }

    # Metal1 from a source strip up to the well tie or down to the ring
    proc to_vdd {x} {
        rect m1 [expr {$x - 26}] [expr {$::y_row1 + 60}] [expr {$x + 26}] [expr {[lindex $::ntap_y 0] + 20}]
    }
    proc to_vss {x} {
        rect m1 [expr {$x - 26}] [expr {$::ring_top - 20}] [expr {$x + 26}] $::y_row2
    }

    # Devices
    units internal
    # The pair is one row of 18 fingers of 3 um: a dummy, the groups, a dummy.
    set pair [device sa_pair pmos 3 0.5 18 1 1]
    set latch_p [device sa_latch_p pmos 1 0.3 1 0 1]
    set latch_p_dummy [device sa_latch_p_dummy pmos 1 0.3 1 1 0]
    set latch_n [device sa_latch_n nmos 0.5 0.3 1 1 0]
    set latch_n_dummy [device sa_latch_n_dummy nmos 0.5 0.3 1 0 1]
    set tail [device sa_tail pmos 1 0.5 1 0 1]
    set p_small [device sa_p_small pmos 1 0.13 1 0 1]
    set n_small [device sa_n_small nmos 0.5 0.13 1 1 0]
    set n_nor [device sa_n_nor nmos 0.3 0.13 1 1 0]

    start strongarm

    # Floor plan, lower half, in internal units of 5 nm
    set y_row1 -840
    set y_row2 -2200
    set x_edge 1970
    set y_edge 2490
    set ring_top [expr {-$y_edge + 88}]
    set ntap_y {-580 -492}
    set track_y [dict create \
        A:in -460 A:x -560 A:ox -660 A:tail -760 \
        B:ox -1100 B:tail -1200 B:x -1300 B:out -1400 B:clkb -1500 \
        B:oout -1600 B:clk -1700 B:os -1800 B:s -1900 B:dec -2000]

    # Pair groups from left to right, ABBA BAAB; x is this half's own side
    set groups {ox x x ox x ox ox x}
    # Latch columns: a unit of each latch device of this half's own side at both
    # ends, the other side's units inside them
    set columns {-800 dummy -480 own -160 other 160 other 480 own 800 dummy}

    foreach flip {0 1} {
        set hits [dict create]

        # Input pair: every source and drain strip goes down to its track here
        # and up in the other half, so both halves of each drain net meet on it.
        # The row is symmetric about the centre, so it is placed once and the
        # second half only wires it.
        if {!$flip} {
            put $pair 0 0
        }
        set strips [dict get $pair strips]
        set sy [dict get $pair sy]
        for {set j 0} {$j < [llength $strips]} {incr j} {
            set role tail
            if {$j > 0 && $j < 18 && $j % 2 == 0} {set role [lindex $groups [expr {($j - 2) / 2}]]}
            stub [lindex $strips $j] [expr {30 - $sy}] A:$role
        }
        # Dummy fingers sit on the tail with all three terminals
        for {set k 0} {$k < 18} {incr k} {
            set x [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2}]
            set yv [landing $pair $x 0 $x bottom]
            if {$k == 0 || $k == 17} {
                stub $x $yv A:tail
            } elseif {[lindex $groups [expr {($k - 1) / 2}]] eq "x"} {
                stub $x $yv A:in
            }
        }

        # Well tie between the pair and the PMOS row
        ntap [list -1760 [lindex $ntap_y 0] 1760 [lindex $ntap_y 1]]

        # Latch columns, PMOS unit over NMOS unit
        lassign [dict get $latch_p strips] s d
        set psy [dict get $latch_p sy]
        set nsy [dict get $latch_n sy]
        foreach {c kind} $columns {
            if {$kind eq "dummy"} {
                put $latch_p_dummy $c $y_row1
                lassign [dict get $latch_p_dummy top] p1 p2
                rect m1 [expr {$c + $s - 26}] [expr {$y_row1 + $psy - 20}] [expr {$c + $d + 26}] [expr {$y_row1 + $p2}]
                rect m1 [expr {$c - 26}] [expr {$y_row1 + $p1}] [expr {$c + 26}] [expr {[lindex $ntap_y 0] + 20}]
                put $latch_n_dummy $c $y_row2
                lassign [dict get $latch_n_dummy bottom] p1 p2
                rect m1 [expr {$c + $s - 26}] [expr {$y_row2 + $p1}] [expr {$c + $d + 26}] [expr {$y_row2 - $nsy + 20}]
                rect m1 [expr {$c + $s - 26}] [expr {$ring_top - 20}] [expr {$c + $d + 26}] [expr {$y_row2 + $p2}]
                continue
            }
            lassign [expr {$kind eq "own" ? {x out oout} : {ox oout out}}] source drain gate
            put $latch_p $c $y_row1
            put $latch_n $c $y_row2
            stub [expr {$c + $s}] [expr {$y_row1 + 30 - $psy}] B:$source
            column [expr {$c + $d}] [expr {$y_row1 + 30 - $psy}] $y_row2 B:$drain
            # gate via beside the source strip, clear of the two strip stubs
            set yg1 [landing $latch_p $c $y_row1 [expr {$c - 160}] bottom]
            set yg2 [landing $latch_n $c $y_row2 [expr {$c - 160}] top]
            column [expr {$c - 160}] $yg1 $yg2 B:$gate
            rect m1 [expr {$c + $s - 26}] [expr {$ring_top - 20}] [expr {$c + $s + 26}] [expr {$y_row2 - $nsy + 10}]
        }

        # Tail finger and clock inverter finger
        lassign [dict get $tail strips] s d
        put $tail -1400 $y_row1
        to_vdd [expr {-1400 + $s}]
        stub [expr {-1400 + $d}] [expr {$y_row1 - 56}] B:tail
        stub -1400 [landing $tail -1400 $y_row1 -1400 bottom] B:clkb

        lassign [dict get $p_small strips] s d
        put $p_small -1100 $y_row1
        put $n_small -1100 $y_row2
        to_vdd [expr {-1100 + $s}]
        to_vss [expr {-1100 + $s}]
        column [expr {-1100 + $d}] [expr {$y_row1 - 56}] $y_row2 B:clkb
        column -1190 [landing $p_small -1100 $y_row1 -1190 bottom] \
            [landing $n_small -1100 $y_row2 -1190 top] B:clk

        # Resets of this half's latch output and input pair drain
        lassign [dict get $n_small strips] s d
        foreach {x drain} {-1340 out -1620 x} {
            put $n_small $x $y_row2
            to_vss [expr {$x + $s}]
            stub [expr {$x + $d}] $y_row2 B:$drain
            stub [expr {$x - 90}] [landing $n_small $x $y_row2 [expr {$x - 90}] top] B:clkb
        }

        # SR latch NOR of this half: PMOS in series, NMOS sharing the output
        put $p_small 1100 $y_row1
        put $p_small 1400 $y_row1
        to_vdd [expr {1100 + $s}]
        rect m1 [expr {1100 + $d - 26}] [expr {$y_row1 - 30}] [expr {1400 + $s + 26}] [expr {$y_row1 + 30}]
        stub [expr {1400 + $d}] [expr {$y_row1 - 56}] B:s
        put $n_nor 1100 $y_row2
        put $n_nor 1310 $y_row2
        to_vss [expr {1100 + $s}]
        to_vss [expr {1310 + $d}]
        rect m1 [expr {1100 + $d - 26}] [expr {$y_row2 - 16}] [expr {1310 + $s + 26}] [expr {$y_row2 + 16}]
        rect m1 1175 [expr {$y_row2 - 30}] 1235 [expr {$y_row2 + 30}]
        stub 1205 $y_row2 B:s
        column 1100 [landing $p_small 1100 $y_row1 1100 bottom] [landing $n_nor 1100 $y_row2 1100 top] B:out
        column 1310 [landing $p_small 1400 $y_row1 1310 bottom] [landing $n_nor 1310 $y_row2 1310 top] B:os

        # Output buffer, on the qb side only
        if {!$flip} {
            put $p_small 1660 $y_row1
            put $n_small 1660 $y_row2
            to_vdd [expr {1660 + $s}]
            to_vss [expr {1660 + $s}]
            column [expr {1660 + $d}] [expr {$y_row1 - 56}] $y_row2 B:dec
            column 1570 [landing $p_small 1660 $y_row1 1570 bottom] \
                [landing $n_small 1660 $y_row2 1570 top] B:s
            dict lappend hits B:dec [expr {$x_edge - 30}]
            dict lappend hits B:clk [expr {30 - $x_edge}]
        }

        # Straps on Metal4: across the centre for the latch, SR and clock nets,
        # and from the pair's tracks down to the row tracks
        cross -420 B:out B:oout
        cross -180 B:s B:os
        cross -300 B:clkb B:clkb
        cross -60 B:clk B:clk
        strap -640 A:x B:x
        strap 640 A:ox B:ox
        strap -540 A:tail B:tail

        # Supply: well ties of both halves joined beside the pair, and the vdd pin
        rect m2 -1740 [expr {[lindex $ntap_y 0] + 20}] -1680 [expr {20 - [lindex $ntap_y 0]}]
        cut via1 -1710 [expr {[lindex $ntap_y 0] + 44}]
        cut via1 -1710 [expr {-[lindex $ntap_y 0] - 44}]
        rect m2 -$x_edge -30 -1680 30

        # Tracks, each from its first tap to its last, the gate line out to the edge
        dict lappend hits A:in [expr {30 - $x_edge}]
        dict for {track xs} $hits {
            set y [dict get $track_y $track]
            set xs [lsort -integer $xs]
            rect m3 [expr {[lindex $xs 0] - 30}] [expr {$y - 24}] [expr {[lindex $xs end] + 30}] [expr {$y + 24}]
        }
    }
    set flip 0

    # Well over the pair and both PMOS rows, substrate ring round the block
    rect nwell -1820 -1010 1820 1010
    ring -$x_edge -$y_edge $x_edge $y_edge

    # Ports, in the order of the schematic
    port_label inp 1 m3 [expr {$x_edge - 60}] 436 $x_edge 484
    port_label inn 2 m3 -$x_edge -484 [expr {60 - $x_edge}] -436
    port_label clk 3 m3 -$x_edge -1724 [expr {60 - $x_edge}] -1676
    port_label dec 4 m3 [expr {$x_edge - 60}] -2024 $x_edge -1976
    port_label vdd 5 m2 -$x_edge -30 [expr {60 - $x_edge}] 30
    port_label vss 6 m1 -$x_edge -$y_edge [expr {88 - $x_edge}] [expr {88 - $y_edge}]

    finish strongarm
} err]} {
    puts stderr "layout/strongarm.tcl: $err"
    exit 1
}
quit -noprompt
