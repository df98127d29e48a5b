# Input network layout

The input network is drawn by `layout/input_network.tcl` (`make build/layout/input_network.gds`, which also runs `layout/extblock.py` for the rppd bodies) and signed off on its own by `signoff/input_network.toml`. It holds both R_zl (rppd, 10 um wide and 1.6 um long, drawn with `bar 0`), C_vb (cap_cmim 26 um square, drawn with `guard 0`) and the four lossy shunts of the input ladder, one at each pin and one at each of the ladder's middle nodes. Every coil stays in the analog top. The block is 86.58 by 36.39 um.

## Lossy shunts

The 250 pH series section from each pin to the R_zl node becomes a ladder: the pin with a shunt to vss, a coil, the middle node with a second shunt, a coil to the R_zl node, and a coil from there to the gate. Each shunt is a MIM in series with an rppd resistor to vss. Its Q is about 10 at 8 GHz and about 2 at 40 GHz, so it turns the tones above the band into heat and hardly loads the band. The starting sizes per side come from the lumped sizing of the architecture's section "What the transistors showed, and the ladder", and a sizing on the transistors will move them, so every size is a variable at the top of the layout script and sits beside its device in `circuits/input_network.sp`.

| Shunt | Sizing | MIM (w by l) | rppd (w by l) | Schematic at tt, 8 GHz |
|---|---|---|---|---|
| pin (XCinp, XRinp and the n side) | 103 fF with 19 ohm | 6.42 by 10.55 um, 102.96 fF | 10.55 by 0.5 um, 18.95 ohm | 102.95 fF, 19.00 ohm |
| middle node (XCmp, XRmp and the n side) | 265 fF with 7.5 ohm | 6.51 by 26.85 um, 264.86 fF | 26.85 by 0.5 um, 7.45 ohm | 264.84 fF, 7.50 ohm |

Each resistance is the whole shunt's at 8 GHz: the rppd body (260 ohm/sq), its two heads (35 ohm·um each in the kit's process specification, a third of the total) and the 55 mohm that the kit's cap_cmim card puts in series with every MIM. The widths were found on the kit's model with a scratch AC run of each MIM and rppd pair at tt, which gave 19.00 ohm at w = 10.55 um and 7.50 ohm at w = 26.85 um. The rppd is at its least length (0.5 um, the SalBlock rule), because a longer body needs 35 um more width for every um at 7.5 ohm and adds body capacitance with it. The MIM's w must be a whole number of 10 nm, because the generator centres the plate on its cell.

The MIM's top plate takes the node and its bottom plate the resistor. At 8 GHz the node between them swings about a tenth as much as the pin, so the bottom plate's capacitance to the substrate (11.6 fF at a pin shunt and 23.9 fF at a middle shunt, with the metal stack under the plate) sits across the resistor and hardly moves the shunt. With the MIM the other way up, that capacitance would be lossless load on the pin, and with the resistor on the pin's side the body's capacitance would be, and the pin would need a via stack down to the resistor's head. Here the port's TopMetal1 is the MIM's top plate itself.

Over the corners the kit moves the MIM by 10% and the rppd sheet by 10% (234 to 286 ohm/sq). The heads follow temperature at −950 ppm/K against the body's 170 ppm/K, so the shunt's resistance moves by −8.2% to +8.0% on the schematic (17.45 to 20.52 ohm and 6.89 to 8.10 ohm).

## Floorplan

The four resistor bodies of the R_zl row sit across the top of the centre: a dummy 2 um wide, R_zlp, R_zln and another dummy, all 1.6 um long and 1 um apart. R_zlp and R_zln are mirror images about the centre line, and each has a dummy beside its outer edge, so both see the same neighbours. Each dummy has both heads tied together on Metal1, with a bar that runs up into the substrate ring. LVS drops them as shorted devices on vss. The upper head of each R_zl carries a strap of Metal2 to Metal5 over its whole width, 2 um tall, with a TopMetal1 pad on its middle that runs straight up to the port at the top edge. The two lower heads share one such strap across the centre line, which is vb. Its TopMetal1 runs down the centre line onto the top plate of C_vb below, and on down to the vb port at the bottom edge. The bottom plate of C_vb reaches the bottom of the ring at its two lower corners through Metal1 to Metal5 stacks.

Each side has a column of shunts outside its dummy, the two sides mirror images. From the centre outwards they are the middle shunt's MIM and resistor, a vss bus 5 um wide, and the pin shunt's resistor and MIM. The resistors are turned by 90 degrees, so their heads face the MIM on one side and the bus on the other, and each MIM's l equals its resistor's width. Plates and resistors hang from the top of the xp pads, so each port strip to the top edge is only 1.7 um long. The middle shunt's plate starts 2.7 um outside C_vb's bottom plate.

Every MIM's bottom plate stands on Metal1 to Metal5 over its whole area, and a Metal1 and Metal2 bridge joins it to the resistor's head over the head's whole length. The bus side is the same: both resistors' outer heads reach the bus on Metal1 and Metal2, and the bus is Metal1 to Metal5 with TopMetal1 from ring to ring. The generator's head has a single row of Via1, which must keep 0.29 um from the via arrays of the plate and the bus (V1.b1), so the bridges are 0.5 um long and carry no vias.

| Port | Metal | Where |
|---|---|---|
| inp, inn | TopMetal1 | top edge, the outermost strips, over the pin shunts' MIMs, mirror images |
| mp, mn | TopMetal1 | top edge, over the middle shunts' MIMs, mirror images |
| xp, xn | TopMetal1 | top edge, above the middle of R_zlp and R_zln, mirror images |
| vb | TopMetal1 | bottom edge, on the centre line |
| vss | TopMetal1 | top edge, the left vss bus (the right bus, the ring and every tie are the same net) |

From left to right the top edge carries inp, vss, mp, xp, xn, mn, the right bus and inn. The ports stay on TopMetal1, as xp and xn do, because the coils land on the macro's TopMetal2 pins at the macro's edge (architecture, "The IP macro"), and the macro's straps make that step. The vss port moved from the ring's Metal1 to the bus, so that the shunts' return meets the macro's vss strap at the edge that faces the pads.

## Metal resistance

The extraction is capacitance only, so no bench sees the metal in series with a shunt. It was computed for one shunt alone from the GDS (cut counts) and the kit's typical figures: Metal1 110, Metal2 to Metal5 88 and TopMetal1 18 mohm/sq, 9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1 cut. A sheet carrying current that leaves it evenly along its length counts a third of its end-to-end resistance. The path runs from the port's top edge to the vss port at the top of the bus, and the MIM's own vias into its top plate are part of the card's 55 mohm.

| Part | Middle shunt | mohm | Pin shunt | mohm |
|---|---|---|---|---|
| Port strip | TopMetal1, 1.74 um long and 6.11 um wide | 5 | 1.74 by 6.02 um | 5 |
| Top plate | TopMetal1, 26.45 by 6.11 um, 18 · 26.45 / (3 · 6.11) | 26 | 10.15 by 6.02 um | 10 |
| Bottom plate to the head | 928 cuts on each of Via1 to Via4 under the plate (39), Metal1 alone across its 7.71 um (11) | 50 | 384 cuts a level (94), 7.62 um of Metal1 (26) | 120 |
| Heads | Metal1 from the contacts to the plate and to the bus, 0.65 um over 26.71 um at each end | 5 | over 10.41 um | 14 |
| vss bus | 560 cuts a level beside the resistor (64), 160 TopVia1 cuts (14), TopMetal1 5 um wide to the top edge (38) | 116 | 220 cuts (164), 60 TopVia1 cuts (37), TopMetal1 (18) | 219 |
| Total | | about 200, 2.7% of 7.5 ohm | | about 370, 1.9% of 19 ohm |

The bus's cut counts are those of the right side. Magic places cuts on one grid for the whole cell, so the left bus, the mirror image, gets about 10% more. Where the macro's vss strap covers the whole bus, the bus's TopMetal1 run drops out.

The R_zl straps keep the sheet resistance in series with each R_zl well under 0.1 ohm, but its cuts add more. Each head has the generator's single row of 24 Via1 cuts, and each xp pad reaches its strap through 80 cuts a level of Via2 to Via4 and only 4 TopVia1 cuts, about 1.26 ohm at the xp end. With the 24 Via1 cuts at the vb end, that is about 1.6 ohm a side, 3.4% of R_zl, which no bench sees either. A wider TopMetal1 pad and Via1 beside the heads would bring it under 0.5 ohm, and that redraw is not done yet.

## Capacitance rows

The network_cap bench holds every node at 0.75 V and drives 1 V of AC on one node at a time, with every other node at AC ground, and takes C = Im(I)/ω. It sweeps 1 to 8 GHz in 1 GHz steps, because ngspice 45 gives a single point for `lin 2`. The coil ports are judged at 8 GHz and VB at 1 GHz. The port rows allow 11.2 fF, the least schematic figure (1.20 fF) plus the 10 fF budget, and the match row 2 fF. The VB row allows 1200 fF.

Every figure of this note comes from the tree of commit fd40ea9. The schematic columns come from `signoff sim -j 1 signoff/input_network.toml BENCH --schematic` at the five corners, and the extracted ones from `signoff run -j 1 signoff/input_network.toml`, which ends SIGNOFF PASS.

| Corner | xp, xn, schematic (fF) | xp, xn, extracted (fF) | Port mismatch (fF) | VB, schematic (fF) | VB, extracted (fF) |
|---|---|---|---|---|---|
| tt | 1.229 | 7.092 | 0.00003 | 1020.6 | 1039.0 |
| ss_hot | 1.255 | 7.118 | 0.00004 | 1122.4 | 1140.8 |
| ss_hot_bcs | 1.227 | 7.090 | 0.00003 | 919.5 | 937.9 |
| ss_cold_hv | 1.201 | 7.064 | 0.00003 | 918.9 | 937.3 |
| ff_cold_wcs | 1.232 | 7.095 | 0.00003 | 1121.8 | 1140.2 |

The shunt columns leave xp and xn alone (3 aF from mp to xp) and add 0.7 fF from each middle shunt's top plate to C_vb's, which the two sides share equally. The coil ports are 0.03 fF lower than before the shunts, because the dummies' ties and C_vb's ties moved.

## Shunt rows

The network_shunts bench drives each shunt port in turn with every other node at AC ground, sweeps 1 to 40 GHz in 1 GHz steps, and reads each shunt as the series resistance and capacitance of the port's impedance, Z = 1/Y, at 8 and 40 GHz. The port's wiring therefore counts in both. Each row holds the figure within 15% of the sizing at every corner, since the kit's own spread is 10% on C and about 8% on R, which leaves about 5% for the layout. The difference between the two sides is held to 1% of the sizing, and port_wiring sums every extracted capacitor on each shunt port's net (the MIM itself left out), which may be at most 5% of its shunt's capacitance. The extracted figures are:

| Corner | inp C at 8 / 40 GHz (fF) | inp R at 8 / 40 GHz (ohm) | mp C at 8 / 40 GHz (fF) | mp R at 8 / 40 GHz (ohm) |
|---|---|---|---|---|
| tt | 105.26 / 102.08 | 18.44 / 18.36 | 269.31 / 262.46 | 7.326 / 7.305 |
| ss_hot | 115.40 / 111.21 | 19.41 / 19.32 | 295.52 / 286.44 | 7.708 / 7.683 |
| ss_hot_bcs | 95.17 / 92.97 | 16.88 / 16.82 | 243.26 / 238.53 | 6.714 / 6.698 |
| ss_cold_hv | 95.11 / 92.76 | 17.50 / 17.43 | 243.12 / 238.06 | 6.957 / 6.938 |
| ff_cold_wcs | 115.33 / 110.92 | 19.97 / 19.87 | 295.34 / 285.78 | 7.927 / 7.900 |
| limits | 87.55 to 118.45 | 16.15 to 21.85 | 225.25 to 304.75 | 6.375 to 8.625 |

The schematic gives 102.95 / 102.79 fF and 19.00 / 19.00 ohm at inp and 264.84 / 264.45 fF and 7.50 / 7.50 ohm at mp at tt. On the extracted block the Q at tt is 10.3 at 8 GHz and 2.1 at 40 GHz at inp, and 10.1 and 2.1 at mp. The port's wiring (2.44 fF at inp, 4.75 fF at mp) lifts C by about 2% at 8 GHz and lowers the series R by about 3%. The bottom plate's capacitance across the resistor lowers C at 40 GHz by about 3%. The metal's own resistance, computed above, would put back about 2% of R. The least margins are 3.0% of the sizing on inp's C at ss_hot and 3.8% on inp's R at ss_hot_bcs.

The n side differs from the p side by at most 0.022 fF and 0.001 ohm at the pins and 0.055 fF and 0.0002 ohm at the middle nodes, against limits of 1.03 fF and 0.19 ohm and of 2.65 fF and 0.075 ohm. The wiring sums are 2.439 fF at inp, 2.416 fF at inn, 4.747 fF at mp and 4.691 fF at mn, against 5.15 fF and 13.25 fF. About 0.9 fF at a pin and 1.6 fF at a middle node of that is the top plate's fringe to its own bottom plate, which adds to the shunt's capacitance, and the rest is to vss, C_vb and the bodies of the resistors.

The largest extracted parts (the post-layout netlist of `make pex`, 124.0 fF of wiring in all) are:

| Between | fF |
|---|---|
| mp_bottom and vss, mn_bottom and vss | 23.9, 23.8 |
| vb and vss, besides C_vb | 12.8 |
| inp_bottom and vss, inn_bottom and vss | 11.6, 11.5 |
| xp and vss, xn and vss | 3.39 |
| mp and vss, mn and vss | 2.40 |
| inp and vss, inn and vss | 1.54 |
| xp and vb, xn and vb | 1.45 |

Magic gives each resistor body a node of its own, which floats in the netlist and carries its coupling to each end of its resistor and to vss. The kit's rppd card already holds the body's capacitance, so that part is counted through the card.

## Design runs that failed

| Run | Failure | Cause | Fix |
|---|---|---|---|
| First bench run of network_cap | No figure, "an AC sweep did not give its two points" | `ac lin 2 1e9 8e9` gives a single point in ngspice 45 | The sweep is `lin 8`, with 1 and 8 GHz on its grid |
| First signoff run of the capacitance rows | SIGNOFF ERROR, the deck never uses {vdd} | The network has no supply, and every corner sets one | Each row says so in its `reason` |
| First DRC with the shunts | 236 V1.b1 and 169 V2.b1 to V4.b1 errors along a middle shunt's bus-side head | The head's row of Via1, and the Via2 to Via4 of a strap over the head, lay within 0.29 um of the bus's via array, so KLayout took them as part of that array | The heads reach the plate and the bus on Metal1 and Metal2 alone, 0.5 um from the arrays |
| First run of network_shunts | ngspice error "ambiguous output redirect" | A `let` with `>` in it is read as an output redirect | The comparisons moved into `if` lines |
| Second run of network_shunts | "RHS invalid" for every difference | Each `ac` opens a plot of its own, which does not hold the vectors of the earlier sweeps | The figures are carried from sweep to sweep in variables, as network_cap does |

LVS and extraction passed on the first GDS with the shunts.

## CPU time

A full `signoff run -j 1 signoff/input_network.toml` (DRC, LVS, extraction, LEF and the 32 rows, 28 of them at five corners) took 43.7 s of user and 2.7 s of system CPU, and 48 s of wall time. `tclsh tests/all.tcl` took 55.8 s of user CPU.
