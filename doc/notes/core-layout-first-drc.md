# First core layout: DRC errors and gate nets over budget

## Failure

The first GDS from `layout/core.tcl` passed LVS but failed the kit's DRC (`signoff run signoff/core.toml --only drc,lvs,pex`) on four rules:

| Rule | Count | Where |
|---|---|---|
| M1.b, Metal1 space 0.18 um | 112 | between the two gate pads of every unit with gate vias |
| M2.e, Metal2 space 0.24 um beside a wide line over 1 um of run | 26 | each row's source rail and gate line, and each drain rail and the next row's gate line, 0.215 um apart |
| M2.d and M3.d, area 0.144 um² | 2 each | the Metal2 and Metal3 pads of the vss drop to the ring, 0.12 um² |

Once DRC passed, the gate nets extracted to 42.73 fF each, against 30 to 40 fF in the budget. Of that, 15.8 fF was coupling to the source net and 15.3 fF to the drain rails and R2's drain rail of the neighbouring rows.

## Cause

The kit's generator draws one Metal1 pad over each finger's poly contact, and with two fingers at L = 0.13 um these pads end 0.08 um apart. The rails were first placed at the plain Metal2 spacing of 0.21 um from the gate lines, but rails and gate lines are both wide and long, so the 0.24 um rule applies. Rails at 0.25 um from the gate lines then cleared DRC, but every gate line still ran its full length 0.25 um from a source rail on one side and the next row's drain rail on the other.

## Fix

The script now joins the gate pads of each unit with one Metal1 bar as soon as the generator has drawn it. The rails keep 0.45 um from the gate lines on both sides. The vss drop pads are 0.4 by 0.4 um. To keep enough vias on the narrower rails, the source vias take two thirds of the strip, because a source strip carries two fingers and an outer drain strip one. That gives two cuts on every source strip and one on every drain strip. The gate nets then extracted to 32.68 fF each. DRC, LVS and extraction pass.
