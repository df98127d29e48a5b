# Mixer layout

The passive mixer's devices are drawn by `layout/mixer.tcl` (`make build/layout/mixer.gds`) from the kit's generators, and `signoff/mixer.toml` judges the drawn cell on its own. The cell `mixer` holds the four switches of the ring, the two sense resistors, the well capacitor, the gate bias follower, its resistor and the bias capacitor. The RF transformer, the LO balun and the two IF coils stay lumped, and every terminal that they share with the devices is a pin of the cell. `circuits/mixer.sp` is the drawn cell's schematic and its LVS reference, and `circuits/mixer_top.sp` holds the subcircuit `mixer_top`, which puts the lumped parts around it with the port order `rfp rfn lop lon ifp ifn vdd vss` of the first schematic. Every bench instantiates `mixer_top` (`mixer::instance_line`), so the benches that read the schematic give the same figures as before the split. `mixer::files` gives a deck both files, or only `circuits/mixer_top.sp` where the configuration's netlist already holds the cell `mixer`, as `signoff/mixer.toml`'s does.

The cell is 34.00 by 87.63 um in its LEF. The substrate ring's pSD reaches 0.03 um beyond that on every side, so the bounding box of the GDS is 34.06 by 87.69 um, and signoff gives `mixer.area_um2` = 2986.7 and `mixer.wiring_fF` = 205.4. The two MIM capacitors take about half of the area.

## Pins

Every pin is a TopMetal1 pad 2.4 um wide at the cell's edge.

| Pin | Edge | Joins |
|---|---|---|
| ra, rb | left, 4 um above the array centre; right, 4 um below it | RF transformer's secondary |
| lo_p, lo_n | left, 4 um below the array centre; right, 4 um above it | LO balun's secondary |
| gate_bias | bottom | LO balun's centre tap, the follower's source, Rfollow and Cbias |
| if_sw_p, if_sw_n | top | the IF coils' switch ends |
| ifp, ifn | top | the IF coils' far ends, with Rsense_p and Rsense_n |
| vdd | right | the follower's drain |
| vss | right | the substrate ring, the capacitors' bottom plates, Rfollow and the follower's body |

The well node (the switches' bodies, both sense resistors, Cwell's top plate and the follower's gate) stays inside the cell.

## Floor plan

From the top, the cell holds:

| Band | Contents |
|---|---|
| top | the IF pins, Rsense_p and Rsense_n on the left and right, and the two IF straps on Metal4 |
| array | the 32 switch units in an n-well with an n-tap ring 0.44 um wide, the RF and LO trunks beside it |
| middle | Cwell (20 by 20 um) on the left, the follower, its substrate tie and Rfollow on the right |
| bottom | Cbias (30 by 30 um) across the cell |

A substrate ring runs round the cell. The rhigh resistors keep 0.97 um or more from any other pSD, because the nSD that the kit needs over an rhigh is a copy of its pSD (see below).

## Switch array

Each switch is eight units of 3 fingers of 4 um at L = 0.13 um, as in the schematic, and each unit is an instance of the one cell `mixer_switch_unit`. The 32 units fill four rows of eight. A to D are Xsw1 (ra, lo_p, if_sw_p), Xsw2 (rb, lo_p, if_sw_n), Xsw3 (ra, lo_n, if_sw_n) and Xsw4 (rb, lo_n, if_sw_p), and the rows read, bottom row first:

| Row | Units |
|---|---|
| 4 | C A D B A C B D |
| 3 | B D A C D B C A |
| 2 | D B C A B D A C |
| 1 | A C B D C A D B |

Every row holds two units of each switch and every column one, so all four centroids lie at the array centre. Each switch also has exactly two units at the row ends. The upper two rows are the lower two turned 180 degrees about the centre with A and D, and B and C, exchanged. Under that turn ra becomes rb and lo_p becomes lo_n, so the script draws the lower half and then the same code turned, with its nets named by role (the half's own RF node and LO phase and the other ones), as the comparator's script does. The turn also keeps each IF net, so the two RF nodes are exact images of each other, and so are the two LO phases. The placement alone is also mirrored about the vertical centre line with A and B, and C and D, exchanged, which is the exchange of the RF and IF sides.

Each row has four Metal2 rails across the unit strips, 0.6 um wide. From the bottom of a lower row they carry the half's own RF node, if_sw_p, if_sw_n and the other RF node. A unit's two RF strips land on its RF rail and its two IF strips on its IF rail. Two Metal2 gate lines run above the gate pads of each lower row (below them in the upper rows), the half's own LO phase nearer, and each unit's gate bar rises on Metal1 to its own line. Each LO phase therefore has 8 units on the nearer line and 8 on the farther one. The own RF rail and the own LO line run out to Metal3 trunks on the left, the other ones to the right, so ra and lo_p have their trunks on the left and rb and lo_n on the right. Each IF net has two Metal3 stripes over the array (if_sw_p at ±6.9 um, if_sw_n at ±2.3 um) that land on its rails in every row and rise to a Metal4 strap above the array, which carries the net to its pin.

The twin nets extract to the following capacitances (`build/pex/mixer.spice`, sums of the capacitors on each net):

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| ra | 59.99 | if_sw_n 22.29, if_sw_p 21.96, lo_n 5.46, lo_p 3.29 |
| rb | 59.96 | if_sw_n 22.35, if_sw_p 22.04, lo_p 5.46, lo_n 3.29 |
| lo_p | 37.83 | lo_n 15.24, well 7.71, rb 5.46, ra 3.29 |
| lo_n | 37.84 | lo_p 15.24, well 7.71, ra 5.46, rb 3.29 |
| if_sw_p | 66.17 | rb 22.04, ra 21.96, if_sw_n 13.02, well 3.07 |
| if_sw_n | 64.87 | rb 22.35, ra 22.29, if_sw_p 13.02, lo_n 2.11 |

Each coupling of ra has its twin on rb with the LO phases exchanged (ra to lo_n equals rb to lo_p). The IF stripes start below the lowest ra rail, because on their way up to the straps they cross the highest rb rail. Before they did, ra had 0.28 fF less than rb, and now the two differ by 0.03 fF. The IF nets are not images of each other under the turn, and they differ by 1.3 fF, mostly in the straps and stripes above the array. Most of the RF to IF coupling lies inside the units: neighbouring strips of a unit are an RF and an IF strip, 0.57 fF a pair, so each switch has 13.7 fF of its 22 fF there.

## Bias devices

The follower (5 by 1 um, one finger) has its gate on Metal1 straight up to the n-tap ring, its drain on a Metal2 line to the vdd pin and its source down to Rfollow's upper head, where a stack takes gate_bias up to TopMetal1 and down into Cbias's top plate. Its substrate tie joins the ring on Metal1. Rsense_p and Rsense_n each have the lower head on Metal2 down to the n-tap ring and the upper head stacked up to ifp or ifn. Cwell's top plate reaches the ring through a stack at the ring's lower side, and both capacitors' bottom plates go down to the substrate ring on Metal5.

## Resistors

Magic writes neither EXTBlock (111/0) nor nSD (7/0) over an rhigh, and LVS then finds no resistor at all ("the resistor has no EXTBlock"), as a run on a GDS straight from Magic showed. `layout/extblock.py` now takes the resistor kind as a second argument: for an rhigh block it adds EXTBlock as for rppd and copies the pSD over each body onto nSD, since the kit requires the two to be identical over an rhigh (rule Rhi.b). The copy stops the build if the pSD over a body reaches any active area, which the nSD would then cover too. The Makefile lists mixer under RESISTOR_BLOCKS and RHIGH_BLOCKS.

Magic gives each rhigh body a net of its own with 0.34 fF to its surroundings, which signoff ties to ground through 1e15 ohm (Rfloat0 to Rfloat2 in the post-layout netlist).

## Results

`signoff run signoff/mixer.toml` ended SIGNOFF PASS: DRC with no errors in the kit's deck, LVS, the extraction, the LEF, the row at all five corners and the planted fault. The post-layout netlist holds 33 devices (the 32 units and the follower) from 97 fingers of Magic's netlist, with the three resistors, the two capacitors and 59 wiring capacitors. `tests/pex_dc.test` finds the port currents of Magic's netlist and of the post-layout netlist within 1e-8 of each other, relative.

The row takes `mixer_alone.gain_db` from `benches/mixer_alone.tcl` as a command bench with cell = "mixer": RF at 28 GHz and −40 dBm, the LO at 20 GHz and 3 dBm, the IF at 8 GHz into 100 ohm with the lumped parts of `mixer_top`, the worse of VB at 0.65 and 0.85 V. The bar is −12 dB.

| Netlist | tt | ss_hot | ss_hot_bcs | ss_cold_hv | ff_cold_wcs |
|---|---|---|---|---|---|
| post-layout, 1 ps step (dB) | −8.377 | −8.808 | −9.010 | −8.069 | −7.817 |
| schematic, 1 ps step (dB) | −9.546 | −9.953 | −10.191 | −9.169 | −9.006 |
| schematic, 1.5 ps step, `signoff/inabsorb.toml` (dB) | −9.545 | −9.956 | −10.198 | −9.134 | −9.002 |

The first two rows come from `signoff sim signoff/mixer.toml mixer_alone`, without and with `--schematic`, the third from `signoff sim signoff/inabsorb.toml mixer_alone`, which runs the bench as before. The worst corner is ss_hot_bcs on both netlists, 3.0 dB inside the bar on the drawn cell. The drawn cell gains 1.1 to 1.2 dB over its schematic. The schematic's devices take the RF card's default pre_layout=1, which adds an estimate of the overlap and outer fringe capacitance of a drawn device, and the extracted devices take pre_layout=0 with the wiring extracted instead. At tt and VB of 0.65 V the post-layout netlist gives −8.13 dB, the same netlist without its capacitors −8.82 dB, as the schematic's devices at pre_layout=0 do, and the schematic −9.37 dB. Leaving out only the capacitors on the LO nets gave −8.36 dB, and only those on the IF nets −8.23 dB. These were scratch decks of the tt run folder at the 1 ps step, run by hand with ngspice.

## CPU time

Each run is one corner of the bench with both VB points, as the bench's `bench.cpu` gives it. The runs went one at a time (`signoff sim ... -j 1`) on a machine with a load near 1, twice a few minutes apart where two figures are given, and the same run differed by up to 40% between the two. ngspice's own counts of transient iterations (`rusage traniter`, tt, VB at 0.65 and 0.85 V) do not vary.

| Run | tt (s) | Five corners (s) | Iterations at tt |
|---|---|---|---|
| post-layout, 1 ps | 27.3, 30.1 | 124.8, 141.0 | 12097, 11918 |
| schematic, 1 ps | 12.2 | 60.3 | 7221, 7509 |
| schematic, 1.5 ps (`signoff/inabsorb.toml`) | 10.5, 13.6 | 50.5, 70.2 | 5441, 5361 |

The post-layout run takes about 1.6 times the iterations of the schematic's at the same step and 2.2 times those of the whole circuit's run of the schematic, and 2 to 2.5 times its CPU time. The 1 ps step alone holds it to at least 2500 time points in the 2.5 ns, against about 1700 for the schematic at 1.5 ps, and the extracted netlist's run kept about 3300. A whole `signoff run -j 3 signoff/mixer.toml` took 176 and 162 s of user time in two runs, with 3 s of system time and 70 and 69 s of wall time, which `make signoff` now adds. The whole circuit's configuration still runs the mixer from its schematic at 1.5 ps, and `signoff/inabsorb.toml` does not list the cell, so its own cost does not change.

## Planted fault

`tests/faults/mixer_unit_gate_swapped.patch` takes the gate of the lower left unit, a unit of Xsw1, to the lo_n line, so that unit joins ra to if_sw_p in the wrong LO phase. The fault's build is `make layout`, which redraws the mixer and removes both of its netlists. LVS catches it: it finds five kinds of PMOS in the layout against the schematic's four, with one more gate on lo_n and one more channel from ra to if_sw_p.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| DRC Act.d, pSD.a, Cnt.c, V1.c and M1.d around the follower, and LVS with ra, rb and both IF nets shorted together and gate_bias shorted to vdd | the script measured the strips with `select area pdc` while the box still lay on the gate bar, so it found no contacts, put every strip via near the device's centre, where the vias' Metal1 joined the middle strips, and drew the follower's tie 5 nm tall | `select top cell` before measuring the contacts |
| LVS: "the resistor has no EXTBlock", no rhigh in the layout | the GDS came from Magic alone, without the rhigh step of `layout/extblock.py`, because Magic writes an rhigh without EXTBlock and nSD | the layout rule runs the step after Magic, as it did for every later run |
| DRC M2.c1 where Rfollow's lower head meets the substrate ring | the Metal2 line ended at the via's centre | the line ends 0.05 um past the via |
| Row on the post-layout netlist: "Timestep too small" at tt, ss_cold_hv and ff_cold_wcs (VB 0.65 V) | the trapezoidal rule at the bench's 1.5 ps step limit and reltol 3e-3 stops on the RF card at pre_layout=0 with a floating capacitor across the LO (the 15 fF between lo_p and lo_n alone stopped it, 5 fF did not, and the card at pre_layout=1 or the plain card ran); gear at reltol 3e-3 stopped at VB 0.85 V, and 1.25 ps stopped at ss_cold_hv | the row asks for a 1 ps step (`at = {mixer_step = "1p"}`), which ran at every corner and agrees with gear at reltol 1e-4 within 0.01 dB at tt, and the schematic within 0.04 dB of its figure at 1.5 ps |
