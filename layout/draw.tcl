# Drawing helpers shared by the block scripts: rectangles, vias, taps, labels,
# and the GDS and LEF at the end. Coordinates are in Magic's internal units of
# 5 nm once `units internal` is set, which `start` does.

# start a block's top cell
proc start {cell} {
    units internal
    load $cell -silent
    box values 0 0 0 0
}

proc iu {um} {expr {int(round($um * 200.0))}}
proc um {v} {format %.2f [expr {$v / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# The kit's MOS generator leaves the fingers' gate pads 0.08 um apart on
# Metal1, so one Metal1 box joins them; returns the poly's bounding box
proc join_gate_pads {} {
    select top cell
    select clear
    select area pc
    lassign [select bbox] x1 y1 x2 y2
    box values [expr {$x1 - 27}] [expr {$y1 - 5}] [expr {$x2 + 27}] [expr {$y2 + 5}]
    paint m1
    select top cell
    return [list $x1 $y1 $x2 $y2]
}

# one via of 0.2 um (Via1 to Via4) centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# metal stack between two of Metal1 to Metal5 over one area, each via inset by 10 units
proc stack {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set k [expr {$from - 1}]} {$k < $to - 1} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
        rect [lindex $metals [expr {$k + 1}]] $x1 $y1 $x2 $y2
        rect [lindex $vias $k] [expr {$x1 + 10}] [expr {$y1 + 10}] [expr {$x2 - 10}] [expr {$y2 - 10}]
    }
}

# Diffusion tie with Metal1 over it, contacts last so that no later paint covers them
proc tie {diffusion contact boxes} {
    foreach {x1 y1 x2 y2} $boxes {
        rect $diffusion $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} $boxes {
        rect $contact [expr {$x1 + 28}] [expr {$y1 + 28}] [expr {$x2 - 28}] [expr {$y2 - 28}]
    }
}

# p+ substrate tie and n+ well tie
proc tap {boxes} { tie psd psc $boxes }
proc ntap {boxes} { tie nsd nsc $boxes }

# Centres of the source and drain strips of a device of nf fingers whose
# contacts span x1 to x2, less an offset (one strip where nf is 0)
proc strip_centres {x1 x2 nf {offset 0}} {
    set pitch [expr {$nf ? ($x2 - $x1 - 32) / $nf : 0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x1 + 16 + $k * $pitch - $offset}]
    }
    return $strips
}

# substrate ring of 0.44 um inside the given outline
proc ring {x1 y1 x2 y2} {
    tap [list $x1 $y1 $x2 [expr {$y1 + 88}] $x1 [expr {$y2 - 88}] $x2 $y2 \
             $x1 $y1 [expr {$x1 + 88}] $y2 [expr {$x2 - 88}] $y1 $x2 $y2]
}

# a port label on metal, numbered in the schematic's order
proc port_label {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

# a subcell placed with its origin at a point, optionally turned
proc place {cell x y {orient 0}} {
    box values $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# GDS and LEF of the top cell into build/layout, and its size on stdout
proc finish {cell} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$cell: [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um"
    file mkdir build/layout
    gds write build/layout/$cell.gds
    lef write build/layout/$cell.lef -hide
}
