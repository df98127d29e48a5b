# gm sensor layout

The gm sensor is drawn by `layout/gm_sensor.tcl` (`make build/layout/gm_sensor.gds`) from the kit's generators, and `signoff/gm_sensor.toml` judges it on its own. The two 1 pF MIM capacitors of the comparator's feed take the top half of the block, side by side and mirror images about the vertical centre line, with cmp_p and cmp_n labelled on their TopMetal1 plates. Below them sit the feed resistors Rip (left) and Rin (right), also mirror images, each with its input head on a Metal4 strap and its output head stacked up to a TopMetal1 tab of its capacitor. One n-well holds the mirror array in the middle and the header in two halves on either side of it, inside an n-tap ring 1 um wide. Rs, Moff and the sense_en_b bus are in the bottom band, and a substrate ring runs round the whole block.

The block is 69.98 by 76.02 um. `signoff run signoff/gm_sensor.toml` gives `gm_sensor.area_um2` = 5328.6 and `gm_sensor.wiring_fF` = 421.1.

## Mirror array

The twelve diode units Md (A) and the twelve output units Mm (B) are 24 um in six fingers of 4 um at L = 0.13 um, as in the schematic. They fill four rows of six, bottom row first:

| Row | Units |
|---|---|
| 1 | A B B A A B |
| 2 | B A A B B A |
| 3 | A B B A A B |
| 4 | B A A B B A |

The array is point-symmetric about its centre, so the script prints both centroids at (0, 0) um. Every row and every column holds as many A units as B units. A dummy of two 4 um fingers at each row end gives the end units the same neighbours as the inner ones. Its strips and gate are shorted to an n-tap strip beside it, so LVS drops it. The extraction keeps those 16 dummy fingers as devices on vdd.

Each row has a Metal2 gate line over the gate pads and three 0.9 um Metal2 rails across the strips: vs for the sources, r1d for the diodes' drains and r2d for the outputs' drains. A diode's gate meets its drain only in the left channel, where the gate line and the r1d rail land on the same Metal3 vertical, so the gate lines carry no DC current. The left channel holds the r1d vertical and the right channel the r2d vertical, each 2.2 um wide, with a 2.2 um vs vertical outside each of them. Above the well, r1d and r2d run on 2.2 um Metal4 straps to the left and right edges, where their ports are.

## Header

Msw is drawn as two halves of 18 fingers of 20 um, 720 um in all, beside the array in the same well. The schematic now gives it 36 fingers rather than 144 of 5 um. Its gate is a static enable, and the extraction simulates every finger as a device of its own, so this keeps 108 devices out of every whole-circuit run. The total width and the length are unchanged. The vdd rail covers the upper half of each strip and the vs rail the lower half. A 4.8 um Metal4 strap joins the two vdd rails and carries the vdd port to the left edge.

## Currents

R1 is 12 of the pair's 35 units at the same current density. At the pair's 12.3 mA a side (code 31 with IREF 10% high, at 105 C) each branch therefore carries 4.2 mA, the header 8.4 mA, and Rs and the vss pin R2's 4.2 mA. The widths hold these to the kit's 2 mA per um at 105 C that the core's trunks use. The sensor is off after DONE, so these currents flow only during a search.

| Path | Metal | Width (um) | Current (mA) | Density (mA/um) |
|---|---|---|---|---|
| r1d and r2d verticals and straps | Metal3, Metal4 | 2.2 | 4.2 | 1.9 |
| vs verticals, one a side | Metal3 | 2.2 | 4.2 | 1.9 |
| vdd strap | Metal4 | 4.8 | 8.4 | 1.75 |
| vss strap from Rs | Metal4 | 2.2 | 4.2 | 1.9 |
| vs and r1d rails of one row, at one end | Metal2 | 0.9 | 1.05 | 1.2 |
| header strip where its rail begins | Metal1 | 0.26 | 0.23 | 0.9 |

## Feeds and the planted fault

The list `feeds` at the top of the script names the nets into Rip and Rin (r2d and r1d). Both straps run under both resistors, so each resistor takes its input from whichever strap its net names. The planted fault `swapped_comparator` (`tests/faults/swapped_comparator.patch`) changes that one line and the two resistor lines of `circuits/gm_sensor.sp` together. It was proved on a copy of the tree without `build/`, under `/tmp`. There, `patch -p1`, `make build/layout/gm_sensor.gds` and `signoff run signoff/gm_sensor.toml --only drc,lvs` passed DRC and LVS, and the extraction gave Rip on r1d and Rin on r2d. The patched schematic against the unpatched layout failed the extraction's match ("devices wired differently"), as the plan's finding on planted faults expects of a schematic-only patch. The fault's build in the whole-circuit configuration must therefore redraw the sensor.

cmp_p and cmp_n extract to 7.17 fF each, 6.0 fF of it to vss and 1.05 fF to each other. r1d extracts to 157.7 fF and r2d to 94.7 fF, because r1d also carries the gate lines. Most of both is coupling to vs (96.3 and 51.1 fF), and they couple to each other by 30.0 fF.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: extra nets on the drains of column 1 | the r2d rail began at the centre of the first unit, short of its left drain strips | every rail spans whole units |
| LVS: Moff's gate open | the sense_en_b vertical stopped above Moff's gate line | the vertical reaches the lower of the bus and the gate |
| LVS: Moff reaches vss only through the substrate | its local tie had no metal to the ring | Metal1 from the tie to the ring |
| DRC M2.d to M4.d, area under 0.144 um² | 0.36 um pads on the feed resistors' heads | 0.4 um pads |
| Review: r1d through 0.3 um gate lines and a 0.4 um vertical, the right header's vdd and R2's vss through the Metal1 rings | the first cut tied the diodes through their gate pads and labelled the supplies on the rings | a third rail for the diodes' drains, 2.2 um verticals and straps, Metal4 vdd and vss straps |
| LVS: the bottom row's diodes open (18 fingers) | after the rails moved, the r1d vertical still began at the bottom row's gate line | it begins at the bottom row's r1d rail |

## Mirror ratio row

The row `mirror_ratio` takes `sensor_mirror.error_pct` from `benches/sensor_mirror.sp`. The bench sinks 2.4 mA from r1d, holds r2d at r1d's voltage with a voltage-controlled source and prints 100·(I(r2d)/I(r1d) − 1). Over the 10 fixed seeds of `signoff run signoff/gm_sensor.toml` the error was:

| Corner | r1d (V) | Mean (%) | σ (%) | 3σ (%) | Mean − 3σ to mean + 3σ (%) |
|---|---|---|---|---|---|
| tt | 0.626 | −0.08 | 0.39 | 1.16 | −1.23 to 1.08 |
| ss_hot | 0.469 | −0.02 | 0.30 | 0.89 | −0.90 to 0.87 |
| ss_hot_bcs | 0.469 | −0.02 | 0.30 | 0.89 | −0.90 to 0.87 |
| ss_cold_hv | 0.654 | 0.04 | 0.32 | 0.96 | −0.92 to 1.00 |
| ff_cold_wcs | 0.784 | −0.11 | 0.46 | 1.37 | −1.48 to 1.26 |

ss_hot and ss_hot_bcs differ only in the passives, and no resistor is in the mirror's path, so they agree.

## CPU time

The full `signoff run signoff/gm_sensor.toml` took 109 s of user and 5 s of system time (`/usr/bin/time -v`, two cores, 60 s of wall time). signoff gave 29 s for DRC and 59 s for the row, which run side by side. Each of the row's 50 runs takes about 2 s of CPU, half of it in ngspice.
