# Core layout

The core is drawn by `layout/core.tcl` (`make layout`), which places the kit's generated units (`sg13g2::sg13_lv_nmos_draw`) and wires them, and writes `build/layout/core.gds`. The unit devices and the unit counts sit at the top of the script, so a re-sized pair needs only those lines and a matching `circuits/core.sp`. The core holds two arrays, each with a ring of dummies inside a p+ substrate ring (0.44 um, with Metal1 over it). The pair and replica array sits on top, and the DAC unit array below it. `make layout-png` draws `doc/core-layout.png` from the GDS.

![core layout](../core-layout.png)

## Pair and replica array

Every slot holds one unit of 4 um in two fingers at L = 0.13 um, and no two units share diffusion. Slots are 1.6 um wide and 2.9 um tall. With the current counts (35 units a side) the array is 11 columns by 16 rows, which is 9 columns of units with a dummy column on each side, and 14 rows with a dummy row at the top and bottom. With its substrate ring it is 20.2 um wide and 47.5 um tall.

Each row holds one kind of unit, so it has one gate line, one source rail and one drain rail. From the bottom the rows are:

| Rows | Contents |
|---|---|
| 1 | dummies |
| 2 to 5 | pair rows M1a, M1b, M1b, M1a |
| 6, 7 | R2 |
| 8, 9 | R1 and Mb |
| 10, 11 | R2 |
| 12 to 15 | pair rows M1b, M1a, M1a, M1b |
| 16 | dummies |

The upper half is the lower half turned 180 degrees about the array centre, with M1a and M1b exchanged. M1b's units, gate comb, rails and trunks are therefore an exact copy of M1a's, turned about the centre, and the two gate nets extract to the same capacitance. The pair rows read ABBA outward from the centre in each half. M1a and M1b are interleaved in one direction only, so each side's gate comb has one line per row.

Mb's two units sit on the centre line, one in each R1 and Mb row. R1's eight units sit two on each side of Mb in the same rows, and the other four slots of those rows hold fillers. R2's 32 units fill the four R2 rows, leaving one slot free at each end of the outer R2 rows. 35 units a side do not fill four rows of 9, so the innermost pair row of each half has 8 units and a free slot on the centre line. The script prints each group's centroid (`make layout`):

| Group | Units | Centroid from the array centre (um) |
|---|---|---|
| M1a | 35 | (0, +0.29) |
| M1b | 35 | (0, −0.29) |
| R1, R2, Mb | 8, 32, 2 | (0, 0) |

The mean of the two halves, which is what the match row compares with R1, has its centroid at the centre. A count that divides by four rows, such as 24 or 28, puts M1a and M1b at the centre too.

Every edge dummy has its drains, source and gate shorted on Metal1 and tied to the substrate ring, which is vss. A free slot inside the array holds a filler unit whose terminals are shorted to the source rail of its row (sp, sn, r2s or vss), so LVS drops it as a shorted dummy.

## Wiring of the pair

| Net | Metal |
|---|---|
| gp, gn | one Metal2 gate line (0.29 um) over each row's poly contacts, one Metal3 spine (0.4 um) per side just outside the dummy column, gp on the left and gn on the right, leaving the array at mid-height on Metal3 |
| sp, sn | a 0.82 um source rail in each pair row, Metal2 with Metal3 over it |
| dp, dn | a 0.63 um drain rail in each pair row, Metal2 with Metal3 over it |
| trunks | four Metal5 trunks of 4.2 um, in the order sp, dp, dn, sn from left to right and 0.5 um apart, over the full height of the array. Each one takes up its rails through Via3 and Via4 where it crosses them, and the ports are at the top end. |

The source rail lies next to the gate line because gate-to-source coupling adds only to Cgs, while gate-to-drain coupling is multiplied by the Miller effect. Each rail stays 0.45 um from the nearest gate line, its own and the next row's. At 0.25 um, just above the kit's 0.24 um for wide Metal2, the gate nets came out at 42.7 fF each. At ss_hot (8.4 mA over 35 units a side) the source rail of a pair row carries at most 1.7 mA on its way to the trunk, about 1 mA per um of Metal2 and Metal3 together. Each trunk carries a whole side's 8.4 mA, or 2 mA per um.

The replica nets run on Metal2 rails in their rows, with Metal3 verticals near the centre line that join the lower and upper halves. Metal4 straps take vb, r1d, r2d and r2s to the left edge, where the ports are, and to the right edge for symmetry. vss goes down to the ring.

## DAC unit array

The 47 DAC units (2 um / 4 um, one finger) fill a 7 by 7 grid at 5.0 um by 4.125 um. dac0 takes the centre slot, and every other bit takes slots in pairs turned 180 degrees about the centre, so every bit's centroid is at the centre. The pairs are handed out in proportion to what each bit still lacks, so every bit spreads over the whole grid. The last pair (two opposite corners) holds fillers tied to vss. A ring of dummies makes it 9 by 9. Each row has six Metal2 tracks over the units, one per output (dac_base, dac0 to dac4), which end at Metal3 collectors outside the right side of the ring. It also has a p+ substrate tie strip above the units, which takes the sources and holds every unit within the 20 um latch-up distance. The nbias gate lines run to a Metal3 spine on the left. The ports of the DAC are at the bottom ends of the spine and the collectors.

## Extracted figures

`signoff run signoff/core.toml --only drc,lvs,pex` passes DRC, LVS and extraction, and gives `core.wiring_fF` = 875.9 fF and `core.area_um2` = 4375 (51.1 by 85.7 um). The gate net capacitances below are the sums of the extracted capacitors on each net in `build/extracted/core.spice`, which is written by `signoff extract signoff/core.toml core`:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| gp | 32.68 | sp 10.79, vss 9.76, dp 4.88, dn 3.56, r2d 1.62, gn 0.81 |
| gn | 32.68 | sn 10.79, vss 9.76, dn 4.88, dp 3.56, r2d 1.62, gp 0.81 |
| dp, dn | 76.0 | sp or sn 49.6, the other drain 6.75, vss 6.3 |
| sp, sn | 70.8 | dp or dn 49.6, gp or gn 10.79 |

The two gate nets agree to better than 0.01 fF. Every unit is extracted as one device per finger (w=2u, l=0.13u, no ng), so the pair is 70 devices a side. Where the schematic's pair units carry `rfmode=1`, the extracted pair devices carry it as well, so they are simulated as one-finger RF devices.

On scratch copies with other pair counts, and a schematic to match, DRC and LVS passed, and the gate nets came out at 26.97 fF (24 units, 6 columns), 29.32 fF (28 units), 29.93 fF (30 units) and 32.78 fF (24 units of 6 um in three fingers). With 7 or fewer columns the R2 rows need one more row in each half.

## Match row

`signoff run signoff/core.toml` passes, with the fault below caught. The match bench (`benches/match.sp`) ties the gates of the pair, the replicas and Mb to one node and feeds Mb 0.462 mA, the calibrated Mb current at tt. It holds every drain at VDD − 0.7 V and the sources sp and sn at VSS, and takes gm from a central difference of ±10 uA in that current. Over the 10 fixed seeds of that run, the pair-to-replica gm ratio error was:

| Corner | Mean (%) | σ (%) | Mean − 3σ to mean + 3σ (%) |
|---|---|---|---|
| tt | 0.35 | 0.93 | −2.45 to 3.15 |
| ss_hot | 0.29 | 0.85 | −2.25 to 2.83 |
| ss_cold | 0.35 | 0.95 | −2.49 to 3.19 |
| ff_cold | 0.37 | 0.99 | −2.60 to 3.33 |

The limit is ±4%. R1's eight units set most of the spread, so a smaller pair will move it little.

## Planted fault

`tests/faults/dac_unit_open.patch` leaves out the drain via of the DAC unit in the bottom-left corner of the active grid. LVS then finds one device group and one net more in the layout than in the schematic, with an unmatched source/drain net at (−17.34, −55.555) um.
