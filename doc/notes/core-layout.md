# Core layout

The core is drawn by `layout/core.tcl` (`make layout`), which places the kit's generated units (`sg13g2::sg13_lv_nmos_draw`) and wires them, and writes `build/layout/core.gds` and a LEF abstract, `build/layout/core.lef`. Magic writes the abstract with `lef write -hide`, so each pin is the labelled port's metal and the rest of the cell is one obstruction, and signoff's lef check holds it to the layout. The unit devices and the unit counts sit at the top of the script, so a re-sized pair or replica needs only those lines and a matching `circuits/core.sp`. The core holds two arrays, each with dummies on every edge inside a p+ substrate ring (0.44 um, with Metal1 over it). The pair and replica array sits on top, and the DAC unit array below it. `make layout-png` draws `doc/core-layout.png` from the GDS.

![core layout](../core-layout.png)

## Pair and replica array

Every slot holds one unit of 4 um in two fingers at L = 0.13 um, and no two units share diffusion. Slots are 1.6 um wide and 2.9 um tall. With the current counts (35 units a side, R1 12, R2 48, Mb 2) the array is 9 columns of units with a dummy on each end of every row, and 16 rows of units with a row of dummies at the top and bottom. With the gate spines and the substrate ring it is 20.2 um wide and 53.3 um tall.

Each row holds one kind of unit, so it has one gate line, one source rail and one drain rail. From the bottom the rows are:

| Row | Contents |
|---|---|
| 1 | dummies |
| 2 to 5 | M1a 9, M1b 9, M1b 9, M1a 8 |
| 6 | R1 3, Mb 1, R1 3 |
| 7 to 12 | R2 6, R2 9, R2 9, R2 9, R2 9, R2 6 |
| 13 | R1 3, Mb 1, R1 3 |
| 14 to 17 | M1b 8, M1a 9, M1a 9, M1b 9 |
| 18 | dummies |

The upper half is the lower half turned 180 degrees about the array centre, with M1a and M1b exchanged. M1b's units, gate comb, rails and trunks are therefore an exact copy of M1a's, turned about the centre, and the two gate nets extract to the same capacitance. The pair rows read ABBA outward from the centre in each half, so M1a and M1b are interleaved in one direction only and each side's gate comb has one line per row.

The units of every row are centred on the array's vertical centre line. A row with fewer units than columns is filled with dummies from its last unit out to the edge, and where the count is even against 9 columns (the pair rows of 8 and the R2 rows of 6) the whole row sits half a slot over. No slot inside a row is left empty, so every dummy is at a row end and is tied to vss. Mb's two units sit on the centre line, one in each R1 and Mb row, with three R1 units on each side. The script prints each group's centroid (`make layout`):

| Group | Units | Centroid from the array centre (um) |
|---|---|---|
| M1a | 35 | (0, +0.37) |
| M1b | 35 | (0, −0.37) |
| R1, R2, Mb | 12, 48, 2 | (0, 0) |

The mean of the two halves, which is what the match row compares with R1, has its centroid at the centre. 35 units in four rows of 9 leave the innermost pair row of each half one unit short, and its offset grows with the number of replica rows between the two halves (four a half now, three before), so M1a and M1b are 0.74 um apart against 0.58 um with 8 and 32 replica units. A pair count that divides by four rows, such as 24 or 28, puts M1a and M1b at the centre too.

Every dummy has its drains, source and gate shorted by one Metal1 bar across the top of the unit, which runs on to the substrate ring, so LVS drops it as a shorted dummy on vss. No dummy is tied to sp, sn or r2s (see the note on the free slots of the core layout).

## Wiring of the pair

| Net | Metal |
|---|---|
| gp, gn | one Metal2 gate line (0.29 um) over each row's poly contacts, one Metal3 spine (0.4 um) per side just outside the dummies, gp on the left and gn on the right, leaving the array at mid-height on Metal3 |
| sp, sn | a 0.72 um source rail in each pair row, Metal2 with Metal3 over it |
| dp, dn | a 0.43 um drain rail in each pair row, Metal2 with Metal3 over it |
| trunks | four Metal5 trunks of 4.5 um, in the order sp, dp, dn, sn from left to right and 0.5 um apart, over the full height of the array. Each one takes up its rails through Via3 and Via4 where it crosses them, and the ports are at the top end. |

The source rail lies next to the gate line because gate-to-source coupling adds only to Cgs, while gate-to-drain coupling is multiplied by the Miller effect. Each rail stays 0.6 um from the nearest gate line, its own and the next row's. Every source strip still takes two Via1 cuts and every drain strip one. On the highest seed at ss_hot_bcs (8.6 mA over 35 units a side) a source rail carries at most 2.0 mA (eight units) where it meets its trunk, 1.4 mA per um of Metal2 and Metal3 together, and a drain rail at most 1.1 mA, 1.3 mA per um. Each trunk carries a whole side's 8.6 mA, 1.9 mA per um, and all of them stay under the kit's 2 mA per um at 105 C.

The replica nets run on Metal2 rails in their rows, with Metal3 verticals near the centre line that join the lower and upper halves. Metal4 straps take vs, r1d, r2d and r2s to the left edge, where the ports are, and to the right edge for symmetry. vss goes down to the ring. In the R1 and Mb rows the source rail (vss) is at the bottom and the drain rail (r1d) above it, the other way up from every other row (see the next section).

## Shield between the replicas and the pair

At the analog top, Mb and the replicas sit on a node of their own, VS, and the pair's gate bias VB is tied to VS through 100 kohm. When the sensor is switched on, r1d and r2d rise from 0 to about 0.6 V and r2s to about 0.13 V within a nanosecond. Any capacitance from these nets to gp and gn puts charge on the pair's common-mode bias, which then leaks away only through the 100 kohm. With the first floor plan each gate net had 1.6 fF to the replica nets, which moves VB by about 0.9 mV at every switching, nearly the whole 1 mV budget of the kick. We therefore hold the sum from r1d, r2d and r2s to at most 0.25 fF per gate net, and vs to at most 0.3 fF.

Most of it came from the outermost R2 row, whose drain rail ended 0.6 um above the first pair row's gate line. The rest came from the replica rails' ends and the r2s vertical, which faced the gate spines on Metal3 across the empty space beside the dummies, and from the Metal4 exits where they cross the spines. The block keeps its size, and the fix has four parts:

- The R1 and Mb row now sits next to the pair, and the R2 rows are nearest the centre. Its bands are the other way up, so the rail that faces the pair's gate line at 0.6 um is vss. The source still takes the larger band and two Via1 cuts per strip, and the drain one.
- A vss Metal1 strip (0.16 um) runs 0.18 um below the R1 and Mb units, joined to each unit's source strip. It stops the R1 drain strips from coupling to the pair's gate pads in the row below.
- The vss vertical is the outermost of the replica verticals, so r2s no longer faces the spines.
- A grounded Metal3 vertical (0.4 um) on each side, halfway between the rails' ends and the spine, runs over the replica rows and is tied to each row's dummy bar.

The figures below are the coupling capacitors of the core subcircuit in `build/pex/core.spice` from `make pex`, for the floor plan before the change and for the working tree with the shield. gp and gn agree to 0.01 fF in both.

| gp (or gn) to | Before (fF) | After (fF) |
|---|---|---|
| r2d | 1.18 | 0.057 |
| r2s | 0.35 | 0.053 |
| r1d | 0.065 | 0.088 |
| r1d, r2d and r2s together | 1.60 | 0.20 |
| vs (vb before) | 0.28 | 0.13 |
| vss | 10.47 | 13.24 |
| total of the net | 30.55 | 31.46 |

About 0.15 fF of what is left is where the r1d, r2d and r2s exits cross the gate spine on their way to the ports. A trial that took the spine down to Metal2 under a grounded Metal3 patch at each crossing cut the sum to 0.13 fF but added another 0.6 fF to each gate net, so the crossings were left as they are. The R1 and Mb row's new place also adds about 10 fF to r1d, because its vertical now runs past every R2 row, which is small against the sensor's own load on r1d.

With the shield, `signoff run signoff/core.toml` on the working tree ends SIGNOFF PASS. Its match row gives a worst figure of 2.86% at ff_cold_wcs (mean plus 3σ of 10 samples) against the ±4% limit, and without mismatch the error stays below 1e-6 %, so moving R1 next to the pair leaves the ratio as it was.

## Trunks in the macro

In the macro (`layout/macro.tcl`) each trunk has TopMetal1 over its whole length, joined to the Metal5 below by three columns of TopVia1 every 0.84 um, and the two source bars have TopMetal2 over them as well. The bars are 3.2 um (drains) and 2.7 um (sources) wide, with 1.8 um between neighbours. The source bars stop 0.36 um short of the gate spines' edge, because a first draw with 3.2 um bars over the spines' edge added 3 fF from each gate to its source. The drain bars run on down onto the cascodes' source buses, and a 14 um TopMetal2 strap takes each source out to its Ls pin at the macro's edge.

The macro's `[spice]` netlist has no resistance, so the drop along these paths is computed here from the kit's sheet resistances (the technology LEF: 0.103 ohm/sq for Metal5, 0.021 for TopMetal1 and 0.0145 for TopMetal2). The bench sees none of it.

| Path, side p at 8.6 mA (the highest calibrated current) | Resistance | Drop (mV) |
|---|---|---|
| drain trunk, Metal5 4.5 um and TopMetal1 3.2 um in parallel, 5.1 mohm/um, the four rows of 9, 8, 9 and 9 units 48.4, 39.7, 10.7 and 7.8 um from the exit | 226 mA um x 5.1 mohm/um | 1.15 |
| drain bar from the trunk's end to the cascodes' source bus, 4.2 um of TopMetal1 3.2 um wide | 28 mohm | 0.24 |
| source trunk, Metal5 with TopMetal1 and TopMetal2 2.7 um over it, 2.8 mohm/um | 226 mA um x 2.8 mohm/um | 0.63 |
| source strap to the Ls pin, 87 um of TopMetal2 14 um wide | 91 mohm | 0.78 |
| total from the cascode gates' VDD tie (which carries no current) to the Ls pin | | 2.80 |

Side n has its rows 45.5, 42.6, 13.6 and 4.9 um from the exit (233 mA um), for 2.85 mV. The table ends at the gain stage's dp and dn pins, though, and the cascodes' own source metal from their fingers to those pins drops 2.2 to 2.5 mV more (design note "Gain stage layout", section "IR drop"). The whole source path therefore drops about 5.30 mV on side n, over the 3 mV that the route table allows. It was about 4.95 mV with the single cascode instance a side, which the table did not count. The drop lies in the pair's drain and source paths, so a row of the pair's own headroom (headroom_pair) adds the whole 5.30 mV to its 50 mV target (55.30 mV) and is met at 78.5 mV over the seeds at ss_hot_bcs, while the row over every device keeps 52.85 mV. `signoff/pending` lists the route table's line as missed (routes:source_ir_drop).

At code 31 with IREF at 55 uA and 105 C (12.3 mA a side) every path stays within the kit's figures for 105 C (2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 1.4 mA a TopVia1 cut):

| Path at 12.3 mA | Current (mA) | Density |
|---|---|---|
| drain trunk's Metal5 at its exit, 22% of the side's current | 2.7 | 0.61 mA/um |
| drain bar, TopMetal1, 78% at the exit and the whole current below it | 12.3 | 3.8 mA/um |
| TopVia1 between trunk and bar, 186 cuts a trunk | 9.6 | under 0.1 mA a cut on average |
| source trunk's Metal5 and TopMetal1 at the exit (12% and 36%) | 1.5 and 4.4 | 0.33 and 1.6 mA/um |
| source strap, TopMetal2 14 um | 12.3 | 0.88 mA/um |
| primary ends, TopMetal1 2.4 um out of the cascodes, nine TopVia2 cuts, TopMetal2 6.5 um | 12.3 | 5.1 mA/um, 1.4 mA a cut |

The table holds TopMetal2 and TopVia2 to TopMetal1's 15 mA/um and TopVia1's 1.4 mA a cut. The kit's process specification (section "Maximum Current Densities", 11 years at 105 C) gives 16 mA/um for TopMetal2 and 10 mA a TopVia2 cut, so the primary ends' nine cuts carry a seventh of their rating. Override is limited in the logic to eight codes either side of the search's result, which keeps every code that the pins can set within 12.3 mA a side at the point of the search (design note "Current at code 31"), so the table's current is the highest that the routes carry.

## DAC unit array

The 37 DAC units (2 um / 4 um, one finger: 6 base units and 1, 2, 4, 8 and 16 for the bits) fill a 7 by 7 grid at 5.0 um by 4.125 um. dac0 takes the centre slot, and every other bit takes slots in pairs turned 180 degrees about the centre, so every bit's centroid is at the centre. The pairs are handed out in proportion to what each bit still lacks, so every bit spreads over the whole grid. The six pairs left over hold fillers tied to vss. A ring of dummies makes it 9 by 9. Each row has six Metal2 tracks over the units, one per output (dac_base, dac0 to dac4), which end at Metal3 collectors outside the right side of the ring. It also has a p+ substrate tie strip above the units, which takes the sources and holds every unit within the 20 um latch-up distance. The nbias gate lines run to a Metal3 spine on the left. The ports of the DAC are at the bottom ends of the spine and the collectors.

## Extracted figures

`signoff run signoff/core.toml` passes DRC, LVS and extraction, and gives `core.wiring_fF` = 905.8 fF and `core.area_um2` = 4671 (51.1 by 91.5 um), with the 4.5 um trunks and the 37 DAC units of the present sizes. The net capacitances below are the sums of the extracted capacitors on each net in `build/extracted/core.spice`, which is written by `signoff extract signoff/core.toml core`:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| gp | 31.46 | vss 13.24, sp 9.35, dp 4.57, dn 3.11, gn 0.50 |
| gn | 31.46 | vss 13.24, sn 9.35, dn 4.57, dp 3.11, gp 0.50 |
| dp, dn | 77.9 | sp or sn 50.7, vss 7.3, the other drain 7.15 |
| sp, sn | 71.8 | dp or dn 50.7, gp or gn 9.35, vss 6.5 |

The two gate nets agree to better than 0.01 fF, and so do dp with dn and sp with sn. Every unit is extracted as one device per finger (w=2u, l=0.13u, no ng), so the pair is 70 devices a side. Where the schematic's pair units carry `rfmode=1`, the extracted pair devices carry it as well, so they are simulated as one-finger RF devices.

With the earlier floor plan (R1 8, R2 32, rails 0.45 um from the gate lines), scratch copies with other pair counts and a schematic to match passed DRC and LVS, and their gate nets came out at 26.97 fF (24 units, 6 columns), 29.32 fF (28 units), 29.93 fF (30 units) and 32.78 fF (24 units of 6 um in three fingers).

## Match row

`signoff run signoff/core.toml` passes, with the fault below caught. The match bench (`benches/match.sp`) ties the gates of the pair, the replicas and Mb to one node and feeds Mb 0.40 mA, the calibrated Mb current at tt. It holds every drain at VDD − 0.7 V and the sources sp and sn at VSS, and takes gm from a central difference of ±10 uA in that current. The pair's gm is compared with 35/12 times R1's. Over the 10 fixed seeds of the CI run named in the README, the pair-to-replica gm ratio error was:

| Corner | Mean (%) | σ (%) | Mean − 3σ to mean + 3σ (%) |
|---|---|---|---|
| tt | 0.02 | 0.85 | −2.52 to 2.56 |
| ss_hot | 0.01 | 0.68 | −2.03 to 2.05 |
| ss_hot_bcs | 0.01 | 0.68 | −2.03 to 2.05 |
| ss_cold_hv | 0.02 | 0.86 | −2.55 to 2.59 |
| ff_cold_wcs | 0.02 | 0.96 | −2.86 to 2.90 |

The bench holds the gates' currents and the drains' voltages, so the passives' corner does not reach it, and ss_hot and ss_hot_bcs give the same figures.

The limit is ±4%. Without mismatch (`signoff sim signoff/core.toml match --corner tt --samples 0`) the error is below 1e-6 %, so the spread is all mismatch, and most of it is R1's.

## Planted fault

`tests/faults/dac_unit_open.patch` leaves out the drain via of the DAC unit in the bottom-left corner of the active grid. LVS then finds one device group and one net more in the layout than in the schematic, with an unmatched source/drain net at (−17.34, −58.455) um.
