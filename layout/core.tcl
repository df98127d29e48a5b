# inabsorb core: gain pair, bias diode, replicas and DAC units

# unit devices (total width in um, as in circuits/core.sp)
set unit_w 4.0
set unit_l 0.13
set unit_ng 2
set dac_w 2.0
set dac_l 4.0
set dac_ng 1

# unit counts, the pair's for each side
set m1_units 35
set m1_rows 4
set mb_units 2
set r1_units 12
set r2_units 48
set dac_groups {dac_base 6 dac0 1 dac1 2 dac2 4 dac3 8 dac4 16}

set gds_out build/layout/core.gds

# A failed step must stop Magic with an error, not leave it at its prompt
if {[catch {
    # All coordinates are in Magic internal units of 5 nm. The shared helpers
    # paint through rect, which is redefined here to turn the upper half.
    source layout/draw.tcl
    units internal

    # 0 draws the lower half as it is, 1 turns it 180 degrees about the centre
    set flip 0

    proc rect {layer x1 y1 x2 y2} {
        if {$::flip} {
            lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
        }
        box values $x1 $y1 $x2 $y2
        paint $layer
    }

    proc place {cell x y} {
        if {$::flip} {
            box values [expr {-$x}] [expr {-$y}] [expr {-$x}] [expr {-$y}]
            getcell $cell 180 child 0 0 parent [expr {-$x}] [expr {-$y}]
        } else {
            box values $x $y $x $y
            getcell $cell child 0 0 parent $x $y
        }
    }

    # Rectangle over a band of y given relative to a row at y
    proc hrect {layer x1 x2 y band} {
        rect $layer $x1 [expr {$y + [lindex $band 0]}] $x2 [expr {$y + [lindex $band 1]}]
    }

    # Unit cells from the kit's generator, measured after drawing
    proc make_unit {name w l ng extra} {
        load $name -silent
        box values 0 0 0 0
        set p [dict merge [sg13g2::sg13_lv_nmos_defaults] \
            [list w [expr {$w / $ng}] l $l nf $ng m 1 viasrc 0 viadrn 0 doports 0] $extra]
        sg13g2::sg13_lv_nmos_draw $p

        lassign [join_gate_pads] x1 y1 x2 y2
        set geo [dict create cell [box values]]
        foreach type {ndc pc} {
            select clear
            select area $type
            dict set geo $type [select bbox]
        }
        select clear
        lassign [dict get $geo ndc] x1 y1 x2 y2
        set pitch [expr {($x2 - $x1 - 32) / $ng}]
        set strips {}
        for {set k 0} {$k <= $ng} {incr k} {
            lappend strips [expr {$x1 + 16 + $k * $pitch}]
        }
        dict set geo strips $strips
        dict set geo sy [list $y1 $y2]
        return $geo
    }

    set ugeo [make_unit core_unit $unit_w $unit_l $unit_ng {topc 1 botc 0 viagate 100}]
    make_unit core_blank $unit_w $unit_l $unit_ng {topc 1 botc 0 viagate 0}
    set dgeo [make_unit core_dac_unit $dac_w $dac_l $dac_ng {topc 0 botc 1 viagate 100}]
    make_unit core_dac_blank $dac_w $dac_l $dac_ng {topc 0 botc 1 viagate 0}

    load core -silent
    box values 0 0 0 0

    # Unit geometry, relative to the unit origin
    lassign [dict get $ugeo cell] ux1 uy1 ux2 uy2
    lassign [dict get $ugeo sy] sy1 sy2
    lassign [dict get $ugeo pc] px1 py1 px2 py2
    set strips [dict get $ugeo strips]
    set hw $ux2
    set gy1 [expr {$py1 - 13}]
    set gy2 [expr {$py2 + 13}]
    set pad_y2 [expr {$py2 + 5}]
    set pitch_x [expr {$ux2 - $ux1 + 56}]
    set pitch_y [expr {$uy2 - $uy1 + 70}]
    if {$pitch_x % 2} {incr pitch_x}

    # Source vias in the upper part of each strip, drain vias in the lower part. A source
    # strip carries two fingers and an outer drain strip one, so the source gets two thirds.
    # The rails stay 0.6 um from the gate lines, which keeps the gate nets near 30 fF.
    set gate_gap 120
    set via_top [expr {min($sy2 - 12, $gy1 - $gate_gap - 2)}]
    set via_bottom [expr {$sy1 + 12}]
    set split [expr {$via_top - 2 * ($via_top - $via_bottom - 56) / 3 - 28}]
    set src_via [list [expr {$split + 28}] $via_top]
    set drn_via [list $via_bottom [expr {$split - 28}]]
    set src_rail [list [expr {[lindex $src_via 0] - 2}] [expr {[lindex $src_via 1] + 2}]]
    set drn_rail [list [expr {$gy2 - $pitch_y + $gate_gap}] [expr {[lindex $drn_via 1] + 2}]]

    # R1 and Mb rows have the two bands the other way up, with the source (vss) rail at the
    # bottom. That row sits next to the pair, so the rail facing the pair's first gate line
    # is grounded and no replica drain rail reaches within 0.6 um of it.
    set low_split [expr {$via_bottom + 2 * ($via_top - $via_bottom - 56) / 3 + 28}]
    set src_via_low [list $via_bottom [expr {$low_split - 28}]]
    set drn_via_high [list [expr {$low_split + 28}] $via_top]
    set src_rail_low [list [lindex $drn_rail 0] [expr {[lindex $src_via_low 1] + 2}]]
    set drn_rail_high [list [expr {[lindex $drn_via_high 0] - 2}] [lindex $src_rail 1]]

    # Grounded Metal1 strip under the R1 and Mb units, 0.18 um below their strips, which keeps
    # the R1 drain strips off the pair's gate pads in the row below
    set pad_shield [list [expr {$sy1 - 68}] [expr {$sy1 - 36}]]

    # Vias on the drain (even) or source (odd) strips of a unit
    proc strip_vias {x y which range} {
        lassign $range v1 v2
        set k 0
        foreach sx $::strips {
            if {$k % 2 == ($which eq "s")} {
                rect via1 [expr {$x + $sx - 20}] [expr {$y + $v1}] [expr {$x + $sx + 20}] [expr {$y + $v2}]
            }
            incr k
        }
    }

    # Diode: Metal1 from the top of each drain strip up into the gate pads
    proc drain_to_gate {x y} {
        set k 0
        foreach sx $::strips {
            if {$k % 2 == 0} {
                rect m1 [expr {$x + $sx - 26}] [expr {$y + $::sy2 - 10}] [expr {$x + $sx + 26}] [expr {$y + $::pad_y2}]
            }
            incr k
        }
    }

    # Array plan, one half from the centre outward. Each row holds one kind of unit,
    # centred, with dummies from its last unit out to the edge of the array.
    if {$mb_units % 2 || $r1_units % 2 || $r2_units % 2} {
        error "Mb, R1 and R2 need even unit counts, half in each half of the array"
    }
    set cols [expr {($m1_units + $m1_rows - 1) / $m1_rows}]
    proc row_sizes {n} {
        set sizes {}
        for {} {$n > 0} {incr n -$::cols} {lappend sizes [expr {min($n, $::cols)}]}
        return $sizes
    }
    # R2 from the centre outward, then R1 and Mb next to the pair
    set plan {}
    foreach n [row_sizes [expr {$r2_units / 2}]] {
        lappend plan [list r2 [lrepeat $n unit]]
    }
    set diodes [expr {$mb_units / 2}]
    foreach n [row_sizes [expr {$diodes + $r1_units / 2}]] {
        if {$diodes && ($n - $diodes) % 2} {error "Mb does not sit on the centre line of its row"}
        set roles [lrepeat $n unit]
        for {set k 0} {$k < $diodes} {incr k} {lset roles [expr {($n - $diodes) / 2 + $k}] diode}
        lappend plan [list r1mb $roles]
        set diodes 0
    }
    # ABBA outward, the short rows nearest the centre
    set extra [expr {$m1_units % $m1_rows}]
    for {set r 0} {$r < $m1_rows} {incr r} {
        set n [expr {$m1_units / $m1_rows + ($r >= $m1_rows - $extra)}]
        lappend plan [list pair[expr {$r % 4 == 0 || $r % 4 == 3 ? "A" : "B"}] [lrepeat $n unit]]
    }
    lappend plan [list dummy [lrepeat [expr {$cols + 2}] dummy]]

    # Unit i of a centred row of n, in internal units from the centre line
    proc slot_x {n i} {expr {int(round(($i - ($n - 1) / 2.0) * $::pitch_x))}}

    set x_units [expr {[slot_x $cols [expr {$cols - 1}]] + $hw}]
    set x_spine [expr {[slot_x $cols $cols] + $hw + 60}]
    set x_ring [expr {$x_spine + 80 + 60}]
    set spine_x [dict create A [expr {-$x_spine - 40}] B [expr {$x_spine + 40}]]
    set y_ring [expr {$pitch_y / 2 + ([llength $plan] - 1) * $pitch_y - $uy1 + 60}]
    set x_out [expr {$x_ring + 88 + 200}]
    set bar_y [list [expr {$sy2 - 10}] $pad_y2]
    set gate_y [list $gy1 $gy2]

    # Drain and source trunks on Metal5: A source, A drain, B drain, B source
    # 4.5 um carries 9 mA at the kit's 2 mA/um for 105 C, above the 8.6 mA of the
    # highest calibrated seed at ss_hot_bcs
    set trunk_w [iu 4.5]
    set trunk_gap 100
    set trunks {}
    for {set k 0} {$k < 4} {incr k} {
        set t1 [expr {-(4 * $trunk_w + 3 * $trunk_gap) / 2 + $k * ($trunk_w + $trunk_gap)}]
        lappend trunks [list $t1 [expr {$t1 + $trunk_w}]]
    }
    set x_rails [expr {max($x_units, min(-[lindex $trunks 0 0] - $trunk_w / 2, $x_spine - 42))}]

    # Replica verticals on Metal3 near the centre line, with their exits on Metal4. vss is
    # the outermost, so it stands between the other verticals and the gate spines.
    set band_x {vs 0 r1d -120 r2d -240 r2s -360 vss -480}
    set x_shield [expr {($x_units + $x_spine) / 2}]
    set strap_y [dict create]
    set placed [dict create]

    # Pair and replica array: the upper half is the lower half turned 180 degrees
    # with the two sides swapped, so M1b's wiring is a copy of M1a's
    foreach flip {0 1} nets {
        {gA gp sA sp dA dp gB gn sB sn dB dn}
        {gA gn sA sn dA dn gB gp sB sp dB dp}
    } {
        set sign [expr {$flip ? -1 : 1}]
        set band_rails {}
        set replica_y {}
        set spine_low {A 0 B 0}
        # the first row half a pitch below the centre line
        set y [expr {$pitch_y / 2}]
        foreach row $plan {
            lassign $row kind roles
            incr y -$pitch_y
            set n [llength $roles]
            set side [string index $kind end]
            switch $kind {
                r1mb {lassign {vs vss r1d} gate src drn}
                r2 {lassign {vs r2s r2d} gate src drn}
                dummy {}
                default {foreach net {gate src drn} key {g s d} {set $net [dict get $nets $key$side]}}
            }
            if {$kind eq "r1mb"} {
                lassign [list $src_via_low $drn_via_high $src_rail_low $drn_rail_high] row_src_via row_drn_via row_src_rail row_drn_rail
            } else {
                lassign [list $src_via $drn_via $src_rail $drn_rail] row_src_via row_drn_via row_src_rail row_drn_rail
            }

            # units
            for {set i 0} {$i < $n} {incr i} {
                set x [slot_x $n $i]
                set role [lindex $roles $i]
                if {$role eq "dummy"} {
                    place core_blank $x $y
                    continue
                }
                place core_unit $x $y
                strip_vias $x $y s $row_src_via
                if {$role eq "diode"} {drain_to_gate $x $y} else {strip_vias $x $y d $row_drn_via}
                if {$kind eq "r1mb"} {
                    # source strip down to the pad shield
                    rect m1 [expr {$x - 26}] [expr {$y + [lindex $pad_shield 1]}] [expr {$x + 26}] [expr {$y + $sy1}]
                }
                switch $kind {
                    r1mb {set group [expr {$role eq "diode" ? "Mb" : "R1"}]}
                    r2 {set group R2}
                    default {set group [expr {$gate eq "gp" ? "M1a" : "M1b"}]}
                }
                dict lappend placed $group [list [expr {$sign * $x}] [expr {$sign * $y}]]
            }

            # Dummies on from the last unit, every terminal and the ring joined by one Metal1 bar a side
            set x_dummy [slot_x $n $n]
            for {set i $n} {[slot_x $n $i] <= [slot_x $cols $cols]} {incr i} {
                place core_blank [slot_x $n $i] $y
                place core_blank [expr {-[slot_x $n $i]}] $y
            }
            if {$kind eq "dummy"} {
                hrect m1 [expr {-$x_ring - 20}] [expr {$x_ring + 20}] $y $bar_y
                continue
            }
            hrect m1 [expr {$x_dummy + [lindex $strips 0] - 26}] [expr {$x_ring + 20}] $y $bar_y
            hrect m1 [expr {-$x_ring - 20}] [expr {-$x_dummy + [lindex $strips end] + 26}] $y $bar_y

            # replica rails and gate line, joined later by the verticals
            if {$kind in {r1mb r2}} {
                lappend replica_y $y
                if {$kind eq "r1mb"} {
                    set x_far [expr {[slot_x $n [expr {$n - 1}]] + $hw}]
                    hrect m1 -$x_far $x_far $y $pad_shield
                }
                foreach net [list $src $drn $gate] band [list $row_src_rail $row_drn_rail $gate_y] {
                    hrect m2 -$x_units $x_units $y $band
                    dict lappend band_rails $net [list [expr {$y + [lindex $band 0]}] [expr {$y + [lindex $band 1]}]]
                }
                continue
            }

            # pair rails on Metal2 and Metal3, each up to its trunk
            foreach band [list $src_rail $drn_rail] t [expr {$side eq "A" ? {0 1} : {3 2}}] {
                hrect m2 -$x_rails $x_rails $y $band
                hrect m3 -$x_rails $x_rails $y $band
                hrect via2 [expr {-$x_rails + 10}] [expr {$x_rails - 10}] $y [list [expr {[lindex $band 0] + 10}] [expr {[lindex $band 1] - 10}]]
                lassign [lindex $trunks $t] t1 t2
                set o1 [expr {max($t1, -$x_rails)}]
                set o2 [expr {min($t2, $x_rails)}]
                if {$o2 - $o1 < 200} {error "a rail of row $kind reaches trunk $t over [expr {$o2 - $o1}] units only"}
                stack 3 5 $o1 [expr {$y + [lindex $band 0]}] $o2 [expr {$y + [lindex $band 1]}]
            }

            # gate line from the far unit to this side's spine
            set x_far [expr {[slot_x $n [expr {$n - 1}]] + $hw}]
            set xs [dict get $spine_x $side]
            hrect m2 [expr {min($xs - 40, -$x_far)}] [expr {max($xs + 40, $x_far)}] $y $gate_y
            set gc [expr {$y + ($gy1 + $gy2) / 2}]
            cut via2 $xs $gc
            dict set spine_low $side [expr {min([dict get $spine_low $side], $y + $gy1)}]
        }

        # gate spines from the lowest row of each side up to the centre, gate exit at the centre
        dict for {side xs} $spine_x {
            rect m3 [expr {$xs - 40}] [dict get $spine_low $side] [expr {$xs + 40}] 0
        }
        rect m3 [expr {-$x_out}] -30 [expr {-$x_spine - 40}] 30

        # Grounded verticals between the replica rails' ends and the gate spines, tied to the
        # dummy bar of every replica row. Without them the rail ends couple to gp and gn.
        set y_low [expr {[lindex [lsort -integer $replica_y] 0] + [lindex $drn_rail 0]}]
        foreach xc [list [expr {-$x_shield}] $x_shield] {
            rect m3 [expr {$xc - 40}] $y_low [expr {$xc + 40}] 0
            foreach yr $replica_y {
                stack 1 3 [expr {$xc - 40}] [expr {$yr + [lindex $bar_y 0]}] [expr {$xc + 40}] [expr {$yr + [lindex $bar_y 1]}]
            }
        }

        # replica verticals join the lower rails and their turned copies above; exits to the left edge
        foreach {net xv} $band_x {
            set low 0
            foreach r [dict get $band_rails $net] {
                set rc [expr {([lindex $r 0] + [lindex $r 1]) / 2}]
                foreach yc [list $rc [expr {-$rc}]] {
                    cut via2 $xv $yc
                }
                set low [expr {min($low, [lindex $r 0])}]
            }
            rect m3 [expr {$xv - 30}] $low [expr {$xv + 30}] [expr {-$low}]
            set ys [expr {[tcl::mathop::+ {*}[lindex [dict get $band_rails $net] 0]] / 2}]
            set x_end [expr {$net eq "vss" ? -$x_ring - 44 : -$x_out}]
            rect m4 $x_end [expr {$ys - 30}] [expr {$xv + 30}] [expr {$ys + 30}]
            cut via3 $xv $ys
            if {!$flip} {dict set strap_y $net $ys}
        }
        # vss exit down to the ring
        set ys [dict get $strap_y vss]
        stack 1 4 [expr {-$x_ring - 84}] [expr {$ys - 40}] [expr {-$x_ring - 4}] [expr {$ys + 40}]

        # trunks from the edge to the centre
        foreach t $trunks {
            rect m5 [lindex $t 0] [expr {-$y_ring - 88}] [lindex $t 1] 0
        }
    }
    set flip 0
    ring [expr {-$x_ring - 88}] [expr {-$y_ring - 88}] [expr {$x_ring + 88}] [expr {$y_ring + 88}]

    # DAC unit array, below the pair
    lassign [dict get $dgeo cell] dx1 dy1 dx2 dy2
    lassign [dict get $dgeo sy] dsy1 dsy2
    lassign [dict get $dgeo pc] dpx1 dpy1 dpx2 dpy2
    set dd0 [lindex [dict get $dgeo strips] 0]
    set dd1 [lindex [dict get $dgeo strips] end]
    set dhw $dx2
    set dgy2 [expr {$dpy2 + 13}]
    set dac_nets [dict keys $dac_groups]
    set dac_total [tcl::mathop::+ {*}[dict values $dac_groups]]
    set grid 1
    while {$grid * $grid < $dac_total} {incr grid 2}
    set dpitch_x [expr {$dx2 - $dx1 + 64}]
    set track_pitch 92
    set track0 [expr {$dgy2 + 44}]
    set ntracks [llength $dac_nets]
    set track_top [expr {$track0 + ($ntracks - 1) * $track_pitch + 48}]
    set tap_y1 [expr {$track_top + 46}]
    set tap_y2 [expr {$tap_y1 + 88}]
    set dpitch_y [expr {$tap_y2 - $dy1 + 80}]

    # DAC slots: the centre and point-symmetric pairs, handed out in proportion to what each bit still lacks
    set centre [expr {($grid - 1) / 2}]
    set pairs {}
    for {set i 0} {$i < $grid} {incr i} {
        for {set c 0} {$c < $grid} {incr c} {
            set di [expr {$i - $centre}]
            set dc [expr {$c - $centre}]
            if {$di < 0 || ($di == 0 && $dc < 0)} {
                lappend pairs [list [expr {$di * $di + $dc * $dc}] $i $c]
            }
        }
    }
    set assign [dict create "$centre $centre" fill]
    set need [dict create]
    foreach {net n} $dac_groups {
        if {$n % 2} {dict set assign "$centre $centre" $net}
        dict set need $net [expr {$n - $n % 2}]
    }
    foreach p [lsort -integer -index 0 $pairs] {
        lassign $p d i c
        set best fill
        set best_score 0
        foreach {net n} $dac_groups {
            set score [expr {double([dict get $need $net]) / $n}]
            if {$score > $best_score} {
                set best $net
                set best_score $score
            }
        }
        if {$best ne "fill"} {dict incr need $best -2}
        dict set assign "$i $c" $best
        dict set assign "[expr {2 * $centre - $i}] [expr {2 * $centre - $c}]" $best
    }

    set dy0 [expr {-$y_ring - $tap_y2 - int(($grid + 1) / 2.0 * $dpitch_y)}]
    proc dac_x {c} {expr {int(($c - $::centre) * $::dpitch_x)}}
    proc dac_y {i} {expr {$::dy0 + int(($i - $::centre) * $::dpitch_y)}}
    set dx_ring [expr {[dac_x $grid] + $dhw + 80}]
    set dy_ring_low [expr {[dac_y -1] + $dy1 - 80}]
    set x_col0 [expr {$dx_ring + 88 + 100}]
    set x_bias [expr {-$dx_ring - 88 - 160}]
    set y_dac_out [expr {$dy_ring_low - 88 - 200}]

    for {set i -1} {$i <= $grid} {incr i} {
        set y [dac_y $i]
        set active [expr {$i >= 0 && $i < $grid}]
        for {set c -1} {$c <= $grid} {incr c} {
            set x [dac_x $c]
            set net fill
            if {$active && $c >= 0 && $c < $grid} {set net [dict get $assign "$i $c"]}
            # source strip up to this row's substrate tie
            rect m1 [expr {$x + $dd1 - 26}] [expr {$y + $dsy2 - 10}] [expr {$x + $dd1 + 26}] [expr {$y + $tap_y1 + 10}]
            if {$net eq "fill"} {
                place core_dac_blank $x $y
                rect m1 [expr {$x + $dd0 - 26}] [expr {$y + $dpy1 - 5}] [expr {$x + $dd1 + 26}] [expr {$y + $dsy1 + 10}]
                continue
            }
            place core_dac_unit $x $y
            dict lappend placed $net [list $x [expr {$y - $dy0}]]
            set t1 [expr {$y + $track0 + [lsearch $dac_nets $net] * $track_pitch}]
            rect m1 [expr {$x + $dd0 - 26}] [expr {$y + $dsy2 - 10}] [expr {$x + $dd0 + 26}] [expr {max($y + $dsy2, $t1 + 54)}]
            rect via1 [expr {$x + $dd0 - 20}] [expr {$t1 + 4}] [expr {$x + $dd0 + 20}] [expr {$t1 + 44}]
        }

        # substrate tie across the row
        tap [list [expr {-$dx_ring}] [expr {$y + $tap_y1}] $dx_ring [expr {$y + $tap_y2}]]
        if {!$active} continue

        # tracks to the collectors, gate line to the bias spine
        for {set k 0} {$k < $ntracks} {incr k} {
            set t1 [expr {$y + $track0 + $k * $track_pitch}]
            set xc [expr {$x_col0 + $k * 120}]
            rect m2 [expr {[dac_x 0] - $dhw}] $t1 [expr {$xc + 40}] [expr {$t1 + 48}]
            rect via2 [expr {$xc - 20}] [expr {$t1 + 4}] [expr {$xc + 20}] [expr {$t1 + 44}]
        }
        rect m2 [expr {$x_bias - 40}] [expr {$y + $dpy1 - 13}] [expr {[dac_x [expr {$grid - 1}]] + $dpx2}] [expr {$y + $dgy2}]
        set gc [expr {$y + ($dpy1 + $dpy2) / 2}]
        cut via2 $x_bias $gc
    }
    set y_top_track [expr {[dac_y [expr {$grid - 1}]] + $track_top}]
    for {set k 0} {$k < $ntracks} {incr k} {
        set xc [expr {$x_col0 + $k * 120}]
        rect m3 [expr {$xc - 30}] $y_dac_out [expr {$xc + 30}] $y_top_track
    }
    rect m3 [expr {$x_bias - 40}] $y_dac_out [expr {$x_bias + 40}] [expr {[dac_y [expr {$grid - 1}]] + $dgy2}]
    ring [expr {-$dx_ring - 88}] [expr {$dy_ring_low - 88}] [expr {$dx_ring + 88}] [expr {[dac_y $grid] + $tap_y2}]

    # Ports, in the order of the schematic
    set x_label [expr {$x_out - 60}]
    port_label gp 1 m3 [expr {-$x_out}] -30 [expr {-$x_label}] 30
    port_label gn 2 m3 $x_label -30 $x_out 30
    set y_top [expr {$y_ring + 88}]
    set index 3
    foreach {net k} {dp 1 dn 2 sp 0 sn 3} {
        lassign [lindex $trunks $k] t1 t2
        port_label $net $index m5 $t1 [expr {$y_top - 60}] $t2 $y_top
        incr index
    }
    foreach net {vs r1d r2d r2s} {
        set ys [dict get $strap_y $net]
        port_label $net $index m4 [expr {-$x_out}] [expr {$ys - 30}] [expr {-$x_label}] [expr {$ys + 30}]
        incr index
    }
    port_label nbias $index m3 [expr {$x_bias - 40}] $y_dac_out [expr {$x_bias + 40}] [expr {$y_dac_out + 60}]
    incr index
    set xc $x_col0
    foreach net $dac_nets {
        port_label $net $index m3 [expr {$xc - 30}] $y_dac_out [expr {$xc + 30}] [expr {$y_dac_out + 60}]
        incr xc 120
        incr index
    }
    port_label vss $index m1 [expr {-$x_ring - 88}] $y_ring [expr {-$x_ring}] [expr {$y_ring + 88}]

    # Summary: size, pitches and each group's centroid from the array centre
    proc um {v} {format %.2f [expr {$v / 200.0}]}
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts "core: [um [expr {$bx2 - $bx1}]] x [um [expr {$by2 - $by1}]] um"
    puts "pair array: $cols columns, [llength $plan] rows a half, dummies included"
    puts "DAC array: $grid x $grid units, dummies around"
    puts "pitch [um $pitch_x] x [um $pitch_y] um, DAC [um $dpitch_x] x [um $dpitch_y] um"
    puts "pair rails: source [um [expr {[lindex $src_rail 1] - [lindex $src_rail 0]}]] um,\
        drain [um [expr {[lindex $drn_rail 1] - [lindex $drn_rail 0]}]] um, Metal2 and Metal3,\
        trunks [um $trunk_w] um on Metal5"
    dict for {group points} $placed {
        set n [llength $points]
        set sx [tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]]
        set sy [tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]]
        puts "$group: $n units, centroid ([um [expr {double($sx) / $n}]], [um [expr {double($sy) / $n}]]) um"
    }

    file mkdir [file dirname $gds_out]
    gds write $gds_out

    # abstract for placing the core, pins from the labelled ports
    lef write [file rootname $gds_out].lef -hide
} err]} {
    puts stderr "layout/core.tcl: $err"
    exit 1
}
quit -noprompt
