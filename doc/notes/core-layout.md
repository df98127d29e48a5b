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
| 6 to 8 | R2 6, R2 9, R2 9 |
| 9, 10 | R1 3, Mb 1, R1 3 |
| 11 to 13 | R2 9, R2 9, R2 6 |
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

The replica nets run on Metal2 rails in their rows, with Metal3 verticals near the centre line that join the lower and upper halves. Metal4 straps take vb, r1d, r2d and r2s to the left edge, where the ports are, and to the right edge for symmetry. vss goes down to the ring.

## DAC unit array

The 37 DAC units (2 um / 4 um, one finger: 6 base units and 1, 2, 4, 8 and 16 for the bits) fill a 7 by 7 grid at 5.0 um by 4.125 um. dac0 takes the centre slot, and every other bit takes slots in pairs turned 180 degrees about the centre, so every bit's centroid is at the centre. The pairs are handed out in proportion to what each bit still lacks, so every bit spreads over the whole grid. The six pairs left over hold fillers tied to vss. A ring of dummies makes it 9 by 9. Each row has six Metal2 tracks over the units, one per output (dac_base, dac0 to dac4), which end at Metal3 collectors outside the right side of the ring. It also has a p+ substrate tie strip above the units, which takes the sources and holds every unit within the 20 um latch-up distance. The nbias gate lines run to a Metal3 spine on the left. The ports of the DAC are at the bottom ends of the spine and the collectors.

## Extracted figures

`signoff run signoff/core.toml` passes DRC, LVS and extraction, and gives `core.wiring_fF` = 889.6 fF and `core.area_um2` = 4671 (51.1 by 91.5 um), with the 4.5 um trunks and the 37 DAC units of the present sizes. The net capacitances below are the sums of the extracted capacitors on each net in `build/extracted/core.spice`, which is written by `signoff extract signoff/core.toml core`:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| gp | 30.55 | vss 10.47, sp 9.59, dp 4.63, dn 3.11, r2d 1.18, gn 0.50 |
| gn | 30.55 | vss 10.47, sn 9.59, dn 4.63, dp 3.11, r2d 1.18, gp 0.50 |
| dp, dn | 77.7 | sp or sn 50.7, the other drain 7.15, vss 6.6 |
| sp, sn | 71.4 | dp or dn 50.7, gp or gn 9.59, vss 5.6 |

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
