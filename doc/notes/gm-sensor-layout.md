# gm sensor layout

The gm sensor is drawn by `layout/gm_sensor.tcl` (`make build/layout/gm_sensor.gds`) from the kit's generators, and `signoff/gm_sensor.toml` judges it on its own. The two 1 pF MIM capacitors of the comparator's feed take the top half of the block, side by side and mirror images about the vertical centre line, with cmp_p and cmp_n labelled on their TopMetal1 plates. Below them sit the feed resistors Rip (left) and Rin (right), also mirror images, each with its input head on a Metal4 strap and its output head stacked up to a TopMetal1 tab of its capacitor. One n-well holds the mirror array in the middle and the header in two halves on either side of it, inside an n-tap ring 1 um wide. Rs, Moff and the sense_en_b bus are in the bottom band, and a substrate ring runs round the whole block.

The block is 59.28 by 86.02 um. `signoff run signoff/gm_sensor.toml` gives `gm_sensor.area_um2` = 5108.0 and `gm_sensor.wiring_fF` = 401.1.

## Mirror array

The twelve diode units Md (A) and the twelve output units Mm (B) are 24 um in four fingers of 6 um at L = 0.13 um, as in the schematic. They fill four rows of six, bottom row first:

| Row | Units |
|---|---|
| 1 | A B B A A B |
| 2 | B A A B B A |
| 3 | A B B A A B |
| 4 | B A A B B A |

The array is point-symmetric about its centre, so the script prints both centroids at (0, 0) um. Every row and every column holds as many A units as B units. A dummy of one 6 um finger at each row end gives the end units the same neighbours as the inner ones. Its strips and gate are shorted to an n-tap strip beside it, so LVS drops it. The extraction keeps those 8 dummy fingers as devices on vdd.

Each row has a Metal2 gate line over the gate pads and three 0.9 um Metal2 rails across the strips: vs for the sources, r1d for the diodes' drains and r2d for the outputs' drains. A diode's gate meets its drain only in the left channel, where the gate line and the r1d rail land on the same Metal3 vertical, so the gate lines carry no DC current. The left channel holds the r1d vertical and the right channel the r2d vertical, each 2.2 um wide, with a 2.2 um vs vertical outside each of them. Above the well, r1d and r2d run on 2.2 um Metal4 straps to the left and right edges, where their ports are.

## Header

Msw is drawn as two halves of 12 fingers of 30 um, 720 um in all, beside the array in the same well. The vdd rail covers the upper half of each strip and the vs rail the lower half. A 4.8 um Metal4 strap joins the two vdd rails and carries the vdd port to the left edge. Its gate is a static enable, so the finger count only has to suit the layout. Fingers of 60 um would put 0.7 mA on the Metal1 of a strip where its rail begins, against 0.36 mA for a strip under 0.36 um wide, so 30 um is the widest finger that this rail scheme allows.

## Finger counts

Every extracted finger is a device of its own in every whole-circuit run, and the calibration transients of the command benches pay for each of them. We therefore draw the block with the fewest fingers that the matching and the current paths allow, with every device's W and L unchanged:

| Device | Before | Now |
|---|---|---|
| Md_1 to Md_12, Mm_1 to Mm_12 | 6 fingers of 4 um each | 4 fingers of 6 um each |
| Row-end dummies | 8 of two 4 um fingers | 8 of one 6 um finger |
| Msw | 36 fingers of 20 um | 24 fingers of 30 um |

`signoff extract signoff/gm_sensor.toml gm_sensor` now gives 134 devices in the block's subcircuit (X lines of `build/extracted/gm_sensor.spice`), against 202 before.

The mirror units cannot go wider. The kit draws the length of every finger on its own (2 nm at 1σ whatever the width), and at L = 0.13 um that draw is a large part of the ratio's spread, so a unit averages over its fingers. Two fingers of 12 um (in two rows of twelve, with 1.4 um rails) gave −3.23% at 3σ at ff_cold_wcs over the row's 10 seeds, and three fingers of 8 um (in the four rows of six) gave −3.09%, both outside the ±3% of the row. Over 30 samples at tt (`signoff sim signoff/gm_sensor.toml sensor_mirror --corner tt --samples 30`), four fingers of 6 um give σ = 0.53% and the earlier six of 4 um 0.64%, so the row's 10 seeds do not resolve the difference between them.

## Currents

R1 is 12 of the pair's 35 units at the same current density. At the pair's 12.3 mA a side (code 31 with IREF 10% high, at 105 C) each branch therefore carries 4.2 mA, the header 8.4 mA, and Rs and the vss pin R2's 4.2 mA. The widths hold these to the kit's 2 mA per um at 105 C that the core's trunks use. The sensor is off after DONE, so these currents flow only during a search.

| Path | Metal | Width (um) | Current (mA) | Density (mA/um) |
|---|---|---|---|---|
| r1d and r2d verticals and straps | Metal3, Metal4 | 2.2 | 4.2 | 1.9 |
| vs verticals, one a side | Metal3 | 2.2 | 4.2 | 1.9 |
| vdd strap | Metal4 | 4.8 | 8.4 | 1.75 |
| vss strap from Rs | Metal4 | 2.2 | 4.2 | 1.9 |
| vs and r1d rails of one row, at one end | Metal2 | 0.9 | 1.05 | 1.2 |
| header strip where its rail begins | Metal1 | 0.26 | 0.35 | 1.35 (0.36 mA allowed under 0.36 um) |
| inner strip of a mirror unit | Metal1 | 0.26 | 0.18 | 0.67 |

## Feeds and the planted fault

The list `feeds` at the top of the script names the nets into Rip and Rin (r2d and r1d). Both straps run under both resistors, so each resistor takes its input from whichever strap its net names. The planted fault `swapped_comparator` (`tests/faults/swapped_comparator.patch`) changes that one line and the two resistor lines of `circuits/gm_sensor.sp` together. It was proved on a copy of the tree without `build/`, under `/tmp`, and proved again the same way after the finger counts changed. There, `patch -p1`, `make build/layout/gm_sensor.gds` and `signoff run signoff/gm_sensor.toml --only drc,lvs` passed DRC and LVS, and the extraction gave Rip on r1d and Rin on r2d. The patched schematic against the unpatched layout failed the extraction's match ("devices wired differently"), as the design review's section "Review of the IP macro" expects of a schematic-only patch. The fault's build in the whole-circuit configuration must therefore redraw the sensor.

cmp_p and cmp_n extract to 7.17 and 7.18 fF, 6.0 fF of it to vss and 1.05 fF to each other. r1d extracts to 138.5 fF and r2d to 88.7 fF, because r1d also carries the gate lines. Most of both is coupling to vs (86.4 and 51.3 fF), and they couple to each other by 24.0 fF.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: extra nets on the drains of column 1 | the r2d rail began at the centre of the first unit, short of its left drain strips | every rail spans whole units |
| LVS: Moff's gate open | the sense_en_b vertical stopped above Moff's gate line | the vertical reaches the lower of the bus and the gate |
| LVS: Moff reaches vss only through the substrate | its local tie had no metal to the ring | Metal1 from the tie to the ring |
| DRC M2.d to M4.d, area under 0.144 um² | 0.36 um pads on the feed resistors' heads | 0.4 um pads |
| Review: r1d through 0.3 um gate lines and a 0.4 um vertical, the right header's vdd and R2's vss through the Metal1 rings | the first cut tied the diodes through their gate pads and labelled the supplies on the rings | a third rail for the diodes' drains, 2.2 um verticals and straps, Metal4 vdd and vss straps |
| LVS: the bottom row's diodes open (18 fingers) | after the rails moved, the r1d vertical still began at the bottom row's gate line | it begins at the bottom row's r1d rail |
| Row: mirror_ratio at −3.23% (two fingers of 12 um) and −3.09% (three of 8 um) at ff_cold_wcs | too few length draws a unit | four fingers of 6 um |

## Mirror ratio row

The row `mirror_ratio` takes `sensor_mirror.error_pct` from `benches/sensor_mirror.sp`. The bench sinks 2.4 mA from r1d, holds r2d at r1d's voltage with a voltage-controlled source and prints 100·(I(r2d)/I(r1d) − 1). Over the 10 fixed seeds of `signoff run signoff/gm_sensor.toml` the error was:

| Corner | r1d (V) | Mean (%) | σ (%) | 3σ (%) | Mean − 3σ to mean + 3σ (%) |
|---|---|---|---|---|---|
| tt | 0.620 | −0.09 | 0.72 | 2.17 | −2.26 to 2.07 |
| ss_hot | 0.459 | −0.04 | 0.50 | 1.51 | −1.55 to 1.48 |
| ss_hot_bcs | 0.459 | −0.04 | 0.50 | 1.51 | −1.55 to 1.48 |
| ss_cold_hv | 0.650 | 0.02 | 0.50 | 1.51 | −1.49 to 1.53 |
| ff_cold_wcs | 0.781 | −0.12 | 0.88 | 2.65 | −2.78 to 2.53 |

With six fingers of 4 um and the 36-finger header, the same run gave 3σ of 1.16, 0.89, 0.89, 0.96 and 1.37% in the order above, with r1d 3 to 10 mV higher. The worst case at ff_cold_wcs is now 0.22% inside the limit.

ss_hot and ss_hot_bcs differ only in the passives, and no resistor is in the mirror's path, so they agree.

## CPU time

The full `signoff run signoff/gm_sensor.toml` took 96 s of user and 4 s of system time (`/usr/bin/time -v`, two cores, 63 s of wall time), against 107 s and 4 s with the earlier finger counts on the same machine. signoff gave 32 s for DRC and 61 s for the row, which run side by side. Each of the row's 50 runs takes about 2 s of CPU, half of it in ngspice.
