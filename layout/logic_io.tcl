# inabsorb logic interface: inverters and the comparator clock NOR in one row
source layout/draw.tcl

# Cells from left to right: name, kind, input, output. A kind is the PMOS and NMOS
# widths in um of a one-finger inverter, quad for the pin drivers' four fingers,
# or nor with the inputs a and b.
set cells {
    Xclk1 {2 1} CLK clk_b
    Xclk2 {4 2} clk_b clk_d
    Xcmp2 nor {cmp_en_b clk_d} cmp_clk
    Xcmp1 {2 1} cmp_en_d cmp_en_b
    Xen1 {2 1} EN en_b
    Xen2 {1 0.5} en_b en_d
    Xen3 {4 2} en_b en_a
    Xen4 {4 2} en_a en_a_b
    Xdec1 {1 0.5} dec dec_b
    Xdec2 {1 0.5} dec_b dec_d
    Xsense1 quad sense_en_d sense_en_b
    Xsense2 {4 2} sense_en_b sense_en
    Xdone1 {2 1} done_d done_b
    Xdone2 quad done_b DONE
}
foreach n {0 1 2 3 4} {
    lappend cells Xc${n}b {4 2} code${n}_d code${n}_a_b Xc${n}a {4 2} code${n}_a_b code${n}_a \
        Xc${n}p quad code${n}_a_b CODE$n
}
foreach {pin net} {TRACK track OVR ovr CODE_IN0 code_in0 CODE_IN1 code_in1 CODE_IN2 code_in2
    CODE_IN3 code_in3 CODE_IN4 code_in4} {
    lappend cells X${net}_1 {1 0.5} $pin ${net}_b X${net}_2 {1 0.5} ${net}_b ${net}_d
}

set ports {CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 DONE
    TRACK OVR CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
    clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
    track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
    dec code0_a code0_a_b code1_a code1_a_b code2_a code2_a_b code3_a code3_a_b
    code4_a code4_a_b en_a en_a_b sense_en sense_en_b cmp_clk vdd vss}

if {[catch {
    units internal

    # One kit device in its own cell, measured about the centre of its diffusion
    proc device {name kind w nf topc botc} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list \
            w $w l 0.13 nf $nf m 1 topc $topc botc $botc guard 0 conn_gates 0 \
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
        set strips [strip_centres $x1 $x2 $nf $xc]
        return [dict create name $name origin [list $xc $yc] strips $strips sy [expr {($y2 - $y1) / 2}] \
            pad [list [expr {$py1 - $yc}] [expr {$py2 - $yc}]]]
    }
    proc put {geo x y} {
        lassign [dict get $geo origin] xc yc
        place [dict get $geo name] [expr {$x - $xc}] [expr {$y - $yc}]
    }

    # PMOS above the centre line and NMOS below it, gate pads facing the line and
    # both diffusions 0.8 um from it
    set gap 160
    set devices [dict create]
    foreach {w nf} {1 1 2 1 4 1 3 4} {
        dict set devices p$w [device io_p[string map {. {}} $w] pmos $w $nf 0 1]
    }
    foreach {w nf} {0.5 1 1 1 2 1 1.5 4} {
        dict set devices n$w [device io_n[string map {. {}} $w] nmos $w $nf 1 0]
    }
    dict set devices nor_n [device io_nor_n nmos 0.5 4 1 0]

    start logic_io

    set y_vdd 1040
    set y_vss -640
    set y_jumper 1300
    set y_top 1400
    set pins [dict create]

    # Metal1 from a source strip up to the well tie or down to the substrate tie
    proc to_rail {x y_strip_end rail} {
        if {$rail eq "vdd"} {
            rect m1 [expr {$x - 26}] [expr {$y_strip_end - 20}] [expr {$x + 26}] [expr {$::y_vdd + 20}]
        } else {
            rect m1 [expr {$x - 26}] [expr {$::y_vss - 20}] [expr {$x + 26}] [expr {$y_strip_end + 20}]
        }
    }

    # A device on its row; returns the strips' x and the y of the via near the gap
    proc row_device {geo x side} {
        set sy [dict get $geo sy]
        if {$side eq "p"} {
            set y [expr {$::gap + $sy + 14}]
            set y_via [expr {$y - $sy + 30}]
            set y_end [expr {$y + $sy}]
        } else {
            set y [expr {-$::gap - $sy - 14}]
            set y_via [expr {$sy < 60 ? $y : $y + $sy - 30}]
            set y_end [expr {$y - $sy}]
        }
        put $geo $x $y
        set xs [lmap s [dict get $geo strips] {expr {$x + $s}}]
        lassign [dict get $geo pad] p1 p2
        return [dict create y $y xs $xs y_via $y_via y_end $y_end pad [list [expr {$y + $p1}] [expr {$y + $p2}]]]
    }

    # Gate pads of both devices joined on Metal1, with a via landing at x_via on the centre line
    proc gate {p n x_link x_via} {
        lassign [dict get $p pad] p1 p2
        lassign [dict get $n pad] n1 n2
        set fp [lmap a [lrange [dict get $p xs] 0 end-1] b [lrange [dict get $p xs] 1 end] {expr {($a + $b) / 2}}]
        rect m1 [expr {[lindex $fp 0] - 26}] $p1 [expr {[lindex $fp end] + 26}] $p2
        rect m1 [expr {[lindex $fp 0] - 26}] $n1 [expr {[lindex $fp end] + 26}] $n2
        rect m1 [expr {$x_link - 26}] $n1 [expr {$x_link + 26}] $p2
        rect m1 [expr {min($x_via, $x_link) - 30}] -30 [expr {max($x_via, $x_link) + 30}] 30
        cut via1 $x_via 0
    }

    proc pin {net x y} {dict lappend ::pins $net [list $x $y]}

    # Cells
    set x 400
    foreach {name kind input output} $cells {
        if {$kind eq "nor"} {
            # b on the left column, next to the output; a on the right, next to VDD
            lassign $input in_a in_b
            set cb [expr {$x + 324}]
            set ca [expr {$cb + 528}]
            set pb [row_device [dict get $devices p3] $cb p]
            set nb [row_device [dict get $devices nor_n] $cb n]
            set pa [row_device [dict get $devices p3] $ca p]
            set na [row_device [dict get $devices nor_n] $ca n]
            foreach k {0 2 4} {
                to_rail [lindex [dict get $pa xs] $k] [dict get $pa y_end] vdd
                to_rail [lindex [dict get $nb xs] $k] [dict get $nb y_end] vss
                to_rail [lindex [dict get $na xs] $k] [dict get $na y_end] vss
            }
            gate $pb $nb [expr {$cb - 153}] [expr {$cb - 294}]
            gate $pa $na [expr {$ca + 153}] [expr {$ca + 294}]
            pin $in_b [expr {$cb - 294}] 0
            pin $in_a [expr {$ca + 294}] 0

            # output: drains of the upper PMOS and of both NMOS
            foreach k {1 3} {
                set xd [lindex [dict get $pb xs] $k]
                rect m2 [expr {$xd - 20}] [expr {[dict get $nb y_via] - 30}] [expr {$xd + 20}] [expr {[dict get $pb y_via] + 30}]
                cut via1 $xd [dict get $pb y_via]
                cut via1 $xd [dict get $nb y_via]
                set xd [lindex [dict get $na xs] $k]
                rect m2 [expr {$xd - 20}] [expr {[dict get $na y_via] - 30}] [expr {$xd + 20}] 20
                cut via1 $xd [dict get $na y_via]
            }
            rect m2 [expr {$cb - 122}] -20 [expr {$ca + 122}] 20
            pin $output [expr {$cb + 102}] [dict get $nb y_via]

            # node between the series PMOS, on Metal3 over the upper ends of the strips
            set ys [expr {[dict get $pb y_end] - 30}]
            foreach xs [list [lindex [dict get $pb xs] 0] [lindex [dict get $pb xs] 2] \
                [lindex [dict get $pb xs] 4] [lindex [dict get $pa xs] 1] [lindex [dict get $pa xs] 3]] {
                rect m2 [expr {$xs - 20}] [expr {$ys - 150}] [expr {$xs + 20}] [expr {$ys + 30}]
                cut via1 $xs $ys
                cut via2 $xs $ys
            }
            rect m3 [expr {$cb - 234}] [expr {$ys - 24}] [expr {$ca + 132}] [expr {$ys + 24}]
            set x [expr {$ca + 324 + 60}]
            continue
        }

        if {$kind eq "quad"} {
            set c [expr {$x + 324}]
            set p [row_device [dict get $devices p3] $c p]
            set n [row_device [dict get $devices n1.5] $c n]
            set x_in [expr {$c - 294}]
            gate $p $n [expr {$c - 153}] $x_in
            set drains {1 3}
            set right [expr {$c + 234}]
        } else {
            lassign $kind wp wn
            set c [expr {$x + 90}]
            set p [row_device [dict get $devices p$wp] $c p]
            set n [row_device [dict get $devices n$wn] $c n]
            set x_in [expr {$c - 60}]
            gate $p $n $c $x_in
            set drains {1}
            set right [expr {$c + 81}]
        }
        for {set k 0} {$k < [llength [dict get $p xs]]} {incr k} {
            if {$k in $drains} continue
            to_rail [lindex [dict get $p xs] $k] [dict get $p y_end] vdd
            to_rail [lindex [dict get $n xs] $k] [dict get $n y_end] vss
        }
        foreach k $drains {
            set xd [lindex [dict get $p xs] $k]
            rect m2 [expr {$xd - 20}] [expr {[dict get $n y_via] - 30}] [expr {$xd + 20}] [expr {[dict get $p y_via] + 30}]
            cut via1 $xd [dict get $p y_via]
            cut via1 $xd [dict get $n y_via]
        }
        if {[llength $drains] > 1} {
            rect m2 [expr {[lindex [dict get $p xs] 1] - 20}] -20 [expr {[lindex [dict get $p xs] 3] + 20}] 20
        }
        pin $input $x_in 0
        pin $output [lindex [dict get $p xs] [lindex $drains end]] [dict get $n y_via]
        set x [expr {$right + 60}]
    }
    set x_right [expr {$x + 340}]

    # Every pin rises on Metal2: a port's first pin to the top edge, every other
    # pin to the jumper line, where a Metal3 jumper joins the pins of one net
    dict for {net points} $pins {
        set first 1
        foreach point $points {
            lassign $point xp yp
            set y2 [expr {$net in $ports && $first ? $y_top : $y_jumper + 30}]
            rect m2 [expr {$xp - 20}] [expr {$yp - 30}] [expr {$xp + 20}] $y2
            if {[llength $points] > 1} {cut via2 $xp $y_jumper}
            if {$net in $ports && $first} {dict set tops $net $xp}
            set first 0
        }
        if {[llength $points] > 1} {
            set xs [lsort -integer [lmap point $points {lindex $point 0}]]
            rect m3 [expr {[lindex $xs 0] - 30}] [expr {$y_jumper - 24}] [expr {[lindex $xs end] + 30}] [expr {$y_jumper + 24}]
        }
    }

    # Supply ties along the row, and the well over the PMOS
    rect nsd 200 $y_vdd [expr {$x_right - 200}] [expr {$y_vdd + 88}]
    rect m1 200 $y_vdd [expr {$x_right - 200}] [expr {$y_vdd + 88}]
    rect nsc 228 [expr {$y_vdd + 28}] [expr {$x_right - 228}] [expr {$y_vdd + 60}]
    rect nwell 140 90 [expr {$x_right - 140}] [expr {$y_vdd + 140}]
    tap [list 200 [expr {$y_vss - 88}] [expr {$x_right - 200}] $y_vss]

    # Ports, in the order of the schematic
    set index 1
    foreach net $ports {
        switch $net {
            vdd {port_label vdd $index m1 200 $y_vdd 288 [expr {$y_vdd + 88}]}
            vss {port_label vss $index m1 200 [expr {$y_vss - 88}] 288 $y_vss}
            default {
                set xp [dict get $tops $net]
                port_label $net $index m2 [expr {$xp - 20}] [expr {$y_top - 60}] [expr {$xp + 20}] $y_top
            }
        }
        incr index
    }

    finish logic_io
} err]} {
    puts stderr "layout/logic_io.tcl: $err"
    exit 1
}
quit -noprompt
