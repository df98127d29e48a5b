# inabsorb input network: R_zl of both sides with their dummies, and C_vb

source layout/draw.tcl

# R_zl per side and its dummies (um), as in circuits/input_network.sp
set rzl_w 10.0
set rzl_l 1.6
set dummy_w 2.0

# C_vb side (um)
set cvb_side 26.0

# one spacing between every pair of neighbouring resistor bodies
set body_gap 200

if {[catch {
    # resistor cells from the kit's generator, origin at the body centre
    foreach {cell w} [list input_network_rzl $rzl_w input_network_dummy $dummy_w] {
        start $cell
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $rzl_l nx 1 guard 0 bar 0 doports 0]]
    }
    start input_network_rzl
    select top cell
    lassign [box values] rx1 ry1 rx2 ry2
    select clear
    select area m2
    lassign [select bbox] hx1 hy1 hx2 hy2
    select clear
    start input_network_dummy
    select top cell
    lassign [box values] dx1 dy1 dx2 dy2
    set head_y1 [expr {$hy2 - 74}]

    start input_network_cvb
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cvb_side l $cvb_side guard 0 doports 0]]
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

    # substrate ring
    set x_edge [expr {max($xd + $dx2, $cvb_m5) + 300}]
    set y_top [expr {$pad_y2 + 100}]
    set y_bottom [expr {$cvb_y - $cvb_m5 - 300}]
    ring [expr {-$x_edge - 88}] [expr {$y_bottom - 88}] [expr {$x_edge + 88}] [expr {$y_top + 88}]
    set xe [expr {$x_edge + 88}]
    set yb [expr {$y_bottom - 88}]
    set yt [expr {$y_top + 88}]

    # dummies: both heads and the ring on one Metal1 bar down each outer side
    foreach sign {-1 1} {
        set x1 [expr {$sign * ($xd + $dx1)}]
        set x2 [expr {$sign * $xe}]
        rect m1 [expr {min($x1, $x2)}] $head_y1 [expr {max($x1, $x2)}] $hy2
        rect m1 [expr {min($x1, $x2)}] -$hy2 [expr {max($x1, $x2)}] -$head_y1
        rect m1 [expr {min($sign * ($xd + $dx2 + 60), $x2)}] -$hy2 [expr {max($sign * ($xd + $dx2 + 60), $x2)}] $hy2
    }

    # C_vb bottom plate to the ring on both sides
    foreach sign {-1 1} {
        set x1 [expr {$sign * ($cvb_m5 - 200)}]
        set x2 [expr {$sign * $xe}]
        rect m5 [expr {min($x1, $x2)}] [expr {$cvb_y - 200}] [expr {max($x1, $x2)}] [expr {$cvb_y + 200}]
        set xs1 [expr {$sign * ($x_edge + 88)}]
        set xs2 [expr {$sign * ($x_edge - 112)}]
        stack 1 5 [expr {min($xs1, $xs2)}] [expr {$cvb_y - 200}] [expr {max($xs1, $xs2)}] [expr {$cvb_y + 200}]
    }

    # ports in the schematic's order
    foreach sign {-1 1} {
        rect m6 [expr {$sign * $xr - 400}] $pad_y2 [expr {$sign * $xr + 400}] $yt
    }
    rect m6 -400 $yb 400 [expr {$cvb_y - $cvb_top + 40}]
    port_label xp 1 m6 [expr {-$xr - 400}] [expr {$yt - 200}] [expr {-$xr + 400}] $yt
    port_label xn 2 m6 [expr {$xr - 400}] [expr {$yt - 200}] [expr {$xr + 400}] $yt
    port_label vb 3 m6 -400 $yb 400 [expr {$yb + 200}]
    port_label vss 4 m1 -$xe 0 [expr {88 - $xe}] 88

    finish input_network
} err]} {
    puts stderr "layout/input_network.tcl: $err"
    exit 1
}
quit -noprompt
