# Input network layout

The input network is drawn by `layout/input_network.tcl` (`make build/layout/input_network.gds`, which also runs `layout/extblock.py` for the rppd bodies) and signed off on its own by `signoff/input_network.toml`. It holds both R_zl (rppd, 10 um wide and 1.6 um long, drawn with `bar 0`), C_vb (cap_cmim 26 um square, drawn with `guard 0`) and the four lossy shunts of the input ladder, one at each pin and one at each of the ladder's middle nodes. Every coil stays in the analog top. The block is 115.96 by 36.39 um in its LEF. The substrate ring's pSD reaches 0.03 um beyond that on every side, so the bounding box of the GDS is 116.02 by 36.45 um, and the sign-off gives its area as 4228.9 um².

## Lossy shunts

From each pin to its gate the input is a ladder: the pin with a shunt to vss, a coil, the middle node with a second shunt, a coil to the R_zl node, and a coil from there to the gate. Each shunt is a MIM in series with an rppd resistor to vss. The pin shunt is a small, lossy first section that holds the match from 20 to 40 GHz. The middle shunt is the ladder's main shunt, and its resistance, near the coils' impedance at 30 GHz, dissipates the tones there. On the extracted block at tt the Q is 6.4 at a pin and 3.8 at a middle node at 8 GHz, and 1.4 and 0.82 at 40 GHz, so the shunts turn the tones above the band into heat and load the band far less. The sizes come from the sizing on the transistors at the five corners in the design note "Input ladder". Every size is a variable at the top of the layout script and sits beside its device in `circuits/input_network.sp`, so a new sizing changes both files together.

| Shunt | Sizing | MIM (w by l) | rppd (w by l) | Schematic at tt, 8 GHz |
|---|---|---|---|---|
| pin (XCinp, XRinp and the n side) | 40 fF with 79 ohm | 10.27 by 2.53 um, 40.00 fF | 2.53 by 0.5 um | 39.99 fF, 78.86 ohm |
| middle node (XCmp, XRmp and the n side) | 236 fF with 22.3 ohm | 17.35 by 8.99 um, 236.07 fF | 8.99 by 0.5 um | 236.03 fF, 22.28 ohm |

The MIM column is the kit's cap_cmim card at tt (1.5 fF/um² and 0.04 fF/um of perimeter). Each resistance is the whole shunt's at 8 GHz: the rppd body (260 ohm/sq), its two heads (35 ohm·um each in the kit's process specification, about a third of the total) and the 55 mohm that the card puts in series with every MIM. The rppd widths were found on the kit's model with a scratch AC run of each MIM and rppd pair at tt, and the last column is the network_shunts bench on the schematic (see the shunt rows). The rppd is at its least length (0.5 um, the SalBlock rule), because every um more of body needs 11.7 um more width at 22.3 ohm (3.3 um at 79 ohm) and adds body capacitance with it. The MIM's w must be a whole number of 10 nm, because the generator centres the plate on its cell.

The MIM's top plate takes the node and its bottom plate the resistor. The node between them swings 1/√(1 + Q²) as much as the pin, about a sixth at a pin shunt and a quarter at a middle shunt at 8 GHz. The bottom plate's capacitance to the substrate (3.17 fF at a pin shunt and 7.83 fF at a middle shunt in the extracted netlist) therefore sits across the resistor and hardly moves the shunt in band. At 40 GHz it adds ω²R²C_b to the shunt's 1/C, which takes about 5% off the series capacitance, and that is why only a narrow strip of each plate comes down to Metal1 (see the floorplan). With the MIM the other way up, that capacitance would be lossless load on the pin, and with the resistor on the pin's side the body's capacitance would be, and the pin would need a via stack down to the resistor's head. Here the port's TopMetal1 is the MIM's top plate itself.

Over the corners the kit moves the MIM by 10% and the rppd sheet by 10% (234 to 286 ohm/sq). The heads follow temperature at −950 ppm/K against the body's 170 ppm/K, so the shunt's resistance moves by −8.2% to +8.0% on the schematic (72.42 to 85.20 ohm at a pin and 20.47 to 24.07 ohm at a middle node).

## Floorplan

The four resistor bodies of the R_zl row sit across the top of the centre: a dummy 2 um wide, R_zlp, R_zln and another dummy, all 1.6 um long and 1 um apart. R_zlp and R_zln are mirror images about the centre line, and each has a dummy beside its outer edge, so both see the same neighbours. Each dummy has both heads tied together on Metal1, with a bar that runs up into the substrate ring. LVS drops them as shorted devices on vss. The upper head of each R_zl carries a strap of Metal2 to Metal5 over its whole width, 2 um tall, with a TopMetal1 pad on its middle that runs straight up to the port at the top edge. The two lower heads share one such strap across the centre line, which is vb. Its TopMetal1 runs down the centre line onto the top plate of C_vb below, and on down to the vb port at the bottom edge. The bottom plate of C_vb reaches the bottom of the ring at its two lower corners through Metal1 to Metal5 stacks.

Each side has a column of shunts outside its dummy, the two sides mirror images. From the centre outwards they are the middle shunt's MIM and resistor, a vss bus 5 um wide, and the pin shunt's resistor and MIM. The resistors are turned by 90 degrees, so their heads face the MIM on one side and the bus on the other, and each MIM's l equals its resistor's width. Plates and resistors hang from the top of the xp pads, so each port strip to the top edge is only 1.7 um long. The middle shunt's plate starts 2.7 um outside C_vb's bottom plate.

Each MIM's bottom plate (Metal5) comes down to Metal1 only in a strip 1 um wide along its edge next to the resistor (`strip_w`, 200 units of 5 nm), over the plate's whole height. The strip is Metal1 to Metal5 with Via1 to Via4, which gives two columns of cuts, 48 a level at a middle shunt and 18 at a pin. The via rectangles sit 0.1 um inside the strip, twice the inset of the `stack` procedure, so that the cuts at the strip's corners keep their endcap enclosure (V1.c1 to V4.c1, M2.c1 to M5.c1). The rest of the plate has no metal under it, to keep its capacitance to vss small. A Metal1 and Metal2 bridge joins the strip to the resistor's head over the head's whole length. On the other side both resistors' outer heads reach the bus on Metal1 and Metal2, and the bus is Metal1 to Metal5 with TopMetal1 from ring to ring. The generator's head has a single row of Via1, which must keep 0.29 um from the via arrays beside it (V1.b1), so the bridges are 0.5 um long and carry no vias.

| Port | Metal | Where |
|---|---|---|
| inp, inn | TopMetal1 | top edge, the outermost strips, over the pin shunts' MIMs, mirror images |
| mp, mn | TopMetal1 | top edge, over the middle shunts' MIMs, mirror images |
| xp, xn | TopMetal1 | top edge, above the middle of R_zlp and R_zln, mirror images |
| vb | TopMetal1 | bottom edge, on the centre line |
| vss | TopMetal1 | top edge, the left vss bus (the right bus, the ring and every tie are the same net) |

From left to right the top edge carries inp, vss, mp, xp, xn, mn, the right bus and inn. The ports are on TopMetal1, as xp and xn are, because the coils land on the macro's TopMetal2 pins at the macro's edge (architecture, "The IP macro"), and the macro's straps make that step. The vss port is on the bus rather than on the ring's Metal1, so that the shunts' return meets the macro's vss strap at the edge that faces the pads.

## Metal resistance

The extraction is capacitance only, so no bench sees the metal in series with a shunt. It was computed for one shunt alone from the cut counts of the GDS (`build/layout/input_network.gds`, built from the layout of commit b5fd5a4) and the kit's typical figures: Metal1 110, Metal2 to Metal5 88 and TopMetal1 18 mohm/sq, 9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1 cut. A sheet carrying current that leaves it evenly along its length counts a third of its end-to-end resistance. The path runs from the port's top edge to the vss port at the top of the bus, and the MIM's own vias into its top plate are part of the card's 55 mohm. The bottom plate carries the current across the plate in its own Metal5 to the strip.

| Part | Middle shunt | mohm | Pin shunt | mohm |
|---|---|---|---|---|
| Port strip | TopMetal1, 1.74 um long and 16.95 um wide | 2 | 1.74 by 9.87 um | 3 |
| Top plate | TopMetal1, 8.59 by 16.95 um, 18 · 8.59 / (3 · 16.95) | 3 | 2.13 by 9.87 um | 1 |
| Bottom plate | Metal5, 16.95 um from the far edge of the MIM to the strip over its 8.99 um, 88 · 16.95 / (3 · 8.99) | 55 | 9.87 um over 2.53 um | 114 |
| Strip | 48 cuts on each of Via1 to Via4 (750), Metal1 across its 1 um to the bridge (4) | 754 | 18 cuts a level (2000), Metal1 (15) | 2015 |
| Heads | Metal1 from the contacts to the strip and to the bus, 0.65 um over 8.85 um at each end | 16 | over 2.39 um | 60 |
| vss bus | 190 cuts a level beside the resistor (189), 55 TopVia1 cuts (40), TopMetal1 5 um wide to the top edge (16) | 246 | 50 cuts (720), 15 TopVia1 cuts (147), TopMetal1 (9) | 875 |
| Total | | about 1080, 4.8% of 22.3 ohm | | about 3070, 3.9% of 79 ohm |

The strip's two columns of cuts are the largest part at both shunts. The head's own row of Via1 (22 cuts at a middle shunt's head and 6 at a pin's) sits in parallel with the Via1 of the strip and of the bus, and takes about 60 and 140 mohm off these totals. The bus's cut counts are those of the right side. Magic places cuts on one grid for the whole cell, so the left bus, the mirror image, gets about 10% more (209 and 55 cuts a level). Where the macro's vss strap covers the whole bus, the bus's TopMetal1 run drops out. Added at these typical values to the extracted figures at ff_cold_wcs, the metal would give 84.0 ohm at inp and 24.7 ohm at mp at 8 GHz, within the shunt rows' limits of 90.85 and 25.645 ohm.

The R_zl straps keep the sheet resistance in series with each R_zl well under 0.1 ohm, but its cuts add more. Each head has the generator's single row of 24 Via1 cuts, and each xp pad reaches its strap through 80 cuts a level of Via2 to Via4 and only 4 TopVia1 cuts, about 1.26 ohm at the xp end. With the 24 Via1 cuts at the vb end, that is about 1.6 ohm a side, 3.4% of R_zl, which no bench sees either. A wider TopMetal1 pad and Via1 beside the heads would bring it under 0.5 ohm, and that redraw is not done yet.

## Capacitance rows

The network_cap bench holds every node at 0.75 V and drives 1 V of AC on one node at a time, with every other node at AC ground, and takes C = Im(I)/ω. It sweeps 1 to 8 GHz in 1 GHz steps, because ngspice 45 gives a single point for `lin 2`. The coil ports are judged at 8 GHz and VB at 1 GHz. The port rows allow 11.2 fF, the least schematic figure (1.20 fF) plus the 10 fF budget, and the match row 2 fF. The VB row allows 1200 fF.

Every figure of this note outside the table of failed runs comes from the tree of commit 1316ec9, whose circuit and layout are those of b5fd5a4. The schematic columns come from `signoff sim -j 1 signoff/input_network.toml BENCH --schematic --corner CORNER` at each of the five corners, and the extracted ones from `signoff run -j 1 signoff/input_network.toml`, which ends SIGNOFF PASS.

| Corner | xp, xn, schematic (fF) | xp, xn, extracted (fF) | Port mismatch (fF) | VB, schematic (fF) | VB, extracted (fF) |
|---|---|---|---|---|---|
| tt | 1.229 | 7.125 | 0 | 1020.6 | 1038.8 |
| ss_hot | 1.255 | 7.151 | 0 | 1122.4 | 1140.5 |
| ss_hot_bcs | 1.227 | 7.123 | 0 | 919.5 | 937.6 |
| ss_cold_hv | 1.201 | 7.097 | 0 | 918.9 | 937.1 |
| ff_cold_wcs | 1.232 | 7.128 | 0 | 1121.8 | 1139.9 |

Each coil port's extracted figure is the schematic's plus 5.9 fF of wiring, most of it from xp to vss (3.46 fF), to vb (1.45 fF) and to xn (0.42 fF). The shunts hardly reach the coil ports or VB. The netlist puts 2.6 aF from mp to xp, 25 aF from mp's bottom plate to xp and 82 aF from mp to vb.

## Shunt rows

The network_shunts bench drives each shunt port in turn with every other node at AC ground, sweeps 1 to 40 GHz in 1 GHz steps, and reads each shunt as the series resistance and capacitance of the port's impedance, Z = 1/Y, at 8 and 40 GHz. The port's wiring therefore counts in both. Each row holds the figure within 15% of the sizing at every corner, since the kit's own spread is 10% on C and about 8% on R, which leaves about 5% for the layout. The difference between the two sides is held to 1% of the sizing, and port_wiring sums every extracted capacitor on each shunt port's net (the MIM itself left out), which may be at most 5% of its shunt's capacitance. The extracted figures are:

| Corner | inp C at 8 / 40 GHz (fF) | inp R at 8 / 40 GHz (ohm) | mp C at 8 / 40 GHz (fF) | mp R at 8 / 40 GHz (ohm) |
|---|---|---|---|---|
| tt | 41.75 / 39.13 | 74.56 / 73.99 | 239.0 / 222.0 | 21.854 / 21.775 |
| ss_hot | 45.62 / 42.20 | 78.66 / 78.00 | 262.2 / 239.9 | 22.988 / 22.897 |
| ss_hot_bcs | 37.90 / 36.06 | 68.07 / 67.63 | 215.9 / 204.0 | 20.030 / 19.970 |
| ss_cold_hv | 37.87 / 35.91 | 70.56 / 70.07 | 215.8 / 203.1 | 20.758 / 20.691 |
| ff_cold_wcs | 45.59 / 42.00 | 80.93 / 80.21 | 262.0 / 238.6 | 23.647 / 23.548 |
| limits | 34 to 46 | 67.15 to 90.85 | 200.6 to 271.4 | 18.955 to 25.645 |

On the schematic the same rows give:

| Corner | inp C at 8 / 40 GHz (fF) | inp R at 8 / 40 GHz (ohm) | mp C at 8 / 40 GHz (fF) | mp R at 8 / 40 GHz (ohm) |
|---|---|---|---|---|
| tt | 39.994 / 39.886 | 78.864 / 78.863 | 236.03 / 235.08 | 22.283 / 22.282 |
| ss_hot | 43.903 / 43.754 | 82.811 / 82.809 | 259.49 / 258.17 | 23.399 / 23.399 |
| ss_hot_bcs | 36.109 / 36.035 | 72.422 / 72.421 | 212.71 / 212.06 | 20.465 / 20.465 |
| ss_cold_hv | 36.090 / 36.013 | 75.069 / 75.068 | 212.60 / 211.92 | 21.209 / 21.209 |
| ff_cold_wcs | 43.880 / 43.728 | 85.199 / 85.198 | 259.35 / 258.00 | 24.070 / 24.070 |

The Q at tt is 6.3 at 8 GHz and 1.3 at 40 GHz at inp on the schematic and 6.4 and 1.4 on the extracted block, and 3.8 and 0.76 at mp on the schematic and 3.8 and 0.82 extracted. The part of the port's wiring that goes to vss (1.15 fF at inp, 2.19 fF at mp) sits across the whole shunt, which adds it to C and takes about twice its share of C off R. The top plate's fringe to its own bottom plate adds to C alone. At 8 GHz the two lift C by 4.4% at inp and 1.3% at mp, and lower R by 5.5% and 1.9%. At 40 GHz the bottom plate's capacitance across the resistor takes 4.7% off C at inp and 5.5% at mp, so the extracted C at 40 GHz is 1.9% under the schematic's at inp and 5.6% at mp. The metal's own resistance, computed above, would add about 4% to R at a pin and 5% at a middle node. The least margins are 0.6% of the sizing on inp's R at 40 GHz at ss_hot_bcs (0.48 ohm), 1.0% on inp's C at 8 GHz at ss_hot (0.38 fF) and 1.0% on mp's C at 40 GHz at ss_cold_hv (2.5 fF).

The n side differs from the p side by at most 0.0028 fF and 0.0035 ohm at the pins and 0.022 fF and 0.0003 ohm at the middle nodes, against limits of 0.4 fF and 0.79 ohm and of 2.36 fF and 0.223 ohm. The wiring sums are 1.8645 fF at inp, 1.8639 fF at inn, 3.6941 fF at mp and 3.6934 fF at mn, against 2 fF and 11.8 fF. Of that, 0.71 fF at a pin and 1.39 fF at a middle node is the top plate's fringe to its own bottom plate, and nearly all the rest is to vss, with 0.08 fF from mp to vb.

The largest extracted parts (the post-layout netlist of `make pex`, 67.4 fF of wiring in all) are:

| Between | fF |
|---|---|
| vb and vss, besides C_vb | 13.9 |
| mp_bottom and vss, mn_bottom and vss | 7.83, 7.82 |
| xp and vss, xn and vss | 3.46 |
| inp_bottom and vss, inn_bottom and vss | 3.17, 3.17 |
| mp and vss, mn and vss | 2.19 |
| R_zlp's body and vss, R_zln's body and vss | 1.50 |
| xp and vb, xn and vb | 1.45 |
| mp and mp_bottom, mn and mn_bottom | 1.39 |
| inp and vss, inn and vss | 1.15 |

Magic gives each resistor body a node of its own, which floats in the netlist and carries its coupling to each end of its resistor and to vss. The kit's rppd card already holds the body's capacitance, so that part is counted through the card.

## Design runs that failed

| Run | Failure | Cause | Fix |
|---|---|---|---|
| First bench run of network_cap | No figure, "an AC sweep did not give its two points" | `ac lin 2 1e9 8e9` gives a single point in ngspice 45 | The sweep is `lin 8`, with 1 and 8 GHz on its grid |
| First signoff run of the capacitance rows | SIGNOFF ERROR, the deck never uses {vdd} | The network has no supply, and every corner sets one | Each row says so in its `reason` |
| First DRC with the shunts | 236 V1.b1 and 169 V2.b1 to V4.b1 errors along a middle shunt's bus-side head | The head's row of Via1, and the Via2 to Via4 of a strap over the head, lay within 0.29 um of the bus's via array, so KLayout took them as part of that array | The heads reach the plate and the bus on Metal1 and Metal2 alone, 0.5 um from the arrays |
| First run of network_shunts | ngspice error "ambiguous output redirect" | A `let` with `>` in it is read as an output redirect | The comparisons moved into `if` lines |
| Second run of network_shunts | "RHS invalid" for every difference | Each `ac` opens a plot of its own, which does not hold the vectors of the earlier sweeps | The figures are carried from sweep to sweep in variables, as network_cap does |
| Sign-off of the present sizes with Metal1 to Metal5 under each whole MIM bottom plate | Rows shunt_mp_c40 and shunt_mn_c40 at ss_cold_hv (192.2 fF against at least 200.6), and the pin shunts' R at 40 GHz at ss_hot_bcs (66.37 ohm against at least 67.15) | With Metal1 under the whole plate the extraction gave 18.06 fF from mn_bottom to vss, which across 22 ohm took about 13% off the series capacitance at 40 GHz (238 fF at 8 GHz and 208 fF at 40 GHz at mp at tt). The pin shunts' bottom plates lowered their R at 40 GHz in the same way | Each plate comes down to Metal1 only in a strip 1 um wide beside its resistor, which brings mp_bottom to vss to 7.83 fF and inp_bottom to vss to 3.17 fF |
| DRC with the present sizes and the whole plate on Metal1 to Metal5 | M1.f at (±25.575, 3.105) | The middle shunt's Metal1 under the whole plate, 18.55 by 10.19 um, is a wide line, and it ran 0.5 um below the substrate ring's Metal1 for 18.55 um, where M1.f asks 0.6 um of a line wider than 5 um with more than 10 um of parallel run | The strip above, whose Metal1 is 1 um wide |
| DRC of the first GDS with the strips | V1.c1 to V4.c1 and M2.c1 to M5.c1 at (33.94, 2.68), (33.94, −7.16), (34.76, 2.68) and more | The strip was drawn by the `stack` procedure, whose via rectangles sit 0.05 um inside the metal, and the cuts at the strip's corners lacked the endcap enclosure | The strip's via rectangles sit 0.1 um inside it |

LVS and extraction passed on every GDS of the runs above.

## CPU time

A full `signoff run -j 1 signoff/input_network.toml` (DRC, LVS, extraction, LEF and the 32 rows, 28 of them at five corners) took 13.8 s of user and 1.4 s of system CPU, and 16 s of wall time, under `/usr/bin/time`.
