# gm sensor layout

The gm sensor is drawn by `layout/gm_sensor.tcl` (`make build/layout/gm_sensor.gds`) from the kit's generators, and `signoff/gm_sensor.toml` judges it on its own. The two 1 pF MIM capacitors of the comparator's feed take the top half of the block, side by side and mirror images about the vertical centre line, with cmp_p and cmp_n labelled on their TopMetal1 plates. Below them sit the feed resistors Rip (left) and Rin (right), also mirror images, each with its input head on a Metal4 strap and its output head stacked up to a TopMetal1 tab of its capacitor. One n-well holds the mirror array in the middle and the header in two halves on either side of it, inside an n-tap ring 1 um wide. Rs, Moff and the sense_en_b bus are in the bottom band, and a substrate ring runs round the whole block.

The block is 59.28 by 115.48 um. `signoff run signoff/gm_sensor.toml` gives `gm_sensor.area_um2` = 6856.1 and `gm_sensor.wiring_fF` = 529.5.

## Mirror array

The 48 diode units Md (A) and the 48 output units Mm (B) are each one finger of 6.4 um at L = 0.14 um, as in the schematic, and each is an instance of its own in a subcell of its own. They fill eight rows of twelve, bottom row first:

| Rows | Units |
|---|---|
| 1, 3, 5, 7 | A B B A A B B A A B B A |
| 2, 4, 6, 8 | B A A B B A A B B A A B |

Every row reads the same in both directions and holds six units of each kind, and every column alternates, so the script prints both centroids at (0, 0) um. A dummy of one 6.4 um finger at each row end gives the end units the same neighbours as the inner ones. Its strips and gate are shorted to an n-tap strip beside it, so LVS drops it, and the post-layout netlist leaves out all 16 of them.

Each row has a Metal2 gate line over the gate pads and three 0.9 um Metal2 rails across the strips: vs for the sources, r1d for the diodes' drains and r2d for the outputs' drains. A diode's gate meets its drain only in the left channel, where the gate line and the r1d rail land on the same Metal3 vertical, so the gate lines carry no DC current. The left channel holds the r1d vertical and the right channel the r2d vertical, each 2.2 um wide, with a 2.2 um vs vertical outside each of them. Above the well, r1d and r2d run on 2.2 um Metal4 straps to the left and right edges, where their ports are.

## Sizing the mirror

The post-layout netlist gives every drawn instance one device, as the kit's card was fitted, and the card draws the length and width of each instance once as absolute values (2 nm and 4 nm at 1σ), beside a threshold and mobility draw that scales with the gate area. The mirror was drawn as 12 units a side of 24 um in four fingers of 6 um at L = 0.13 um, and on the post-layout netlist each unit then had one length draw, 1.5% of its length at 1σ. Over 100 seeds at ff_cold_wcs (`signoff sim signoff/gm_sensor.toml sensor_mirror --corner ff_cold_wcs --samples 100`) the ratio's σ was 1.37%, and 1.11% at tt, so the row failed (section "Mirror ratio row"). A deck of the 24 units and the header alone on the kit's card, run at ff_cold_wcs over 80 seeds with one of the two draws set to zero, puts 1.08% of it on the length and 0.66% on the threshold and mobility.

Before the post-layout netlists the row ran on Magic's netlist, where every finger is a device with a length draw of its own. In that view a unit of four fingers averaged four draws, which is why four fingers of 6 um had passed where two of 12 um and three of 8 um had not. The kit's card was fitted with one draw per drawn device, so that averaging never belonged to the layout.

Two changes shrink the length term: a longer L, and more and smaller instances. A longer L also changes how the mirror's VSG moves with temperature and process, and the VSG sets R1's drain voltage and through it the sensor's balance. Before the change, the codes at ss_hot_bcs and ss_cold_hv each sat within about 1 mV of the next code. The table gives the sensor's difference v(cmp_p) − v(cmp_n) just before the comparator clock rises at the trial that decides each of them. It comes from the power bench's calibration transient (`signoff sim signoff/inabsorb.toml power --samples 0`) on the post-layout netlists on the nominal draw, rerun with cmp_p and cmp_n saved.

| Mirror | ss_hot_bcs, trial 22 (mV) | ss_cold_hv, trial 14 (mV) | Codes found |
|---|---|---|---|
| 12 units of 24 um (four fingers of 6 um) at L = 0.13 um | +0.69 | −1.04 | 21, 14 |
| 12 units of 32 um (four fingers of 8 um) at L = 0.2 um | +0.24 | +1.25 | 21, 13 |
| 48 units of 6 um at L = 0.14 um | −0.41 | −1.42 | 22, 14 |
| 48 units of 6.4 um at L = 0.14 um | +0.78 | −0.66 | 21, 14 |

A positive difference clears the bit under trial, so ss_hot_bcs keeps code 21 only while trial 22 reads positive, and ss_cold_hv keeps 14 only while trial 14 reads negative. With L = 0.2 um the row gave −1.78% at ff_cold_wcs, but R1's drain sat 15 mV higher at ss_cold_hv (static search of every code, as `records/replica_sweep.tcl` runs it, on the post-layout netlists) and that search ended at 13. The longer the units, the more their VSG differs from that of the 0.13 um units between −40 C and 105 C. At L = 0.14 um the difference still fits between the two codes, and the width sets where it falls. Units of 6 um put R1's drain 7 mV lower at ss_hot_bcs, which moved that code to 22, and units of 6.4 um (307 um a side) leave both corners about as far from the next code as the old units did.

Forty-eight units a side average the length draws. The same deck of the mirror and header now puts 0.39% on the length and 0.54% on the threshold and mobility at ff_cold_wcs. The threshold term shrinks only with a longer L at this current, because a wider unit raises gm/ID as much as it lowers the draw, so the codes' limit on L also bounds the ratio.

## Mirror ratio row

The row `mirror_ratio` takes `sensor_mirror.error_pct` from `benches/sensor_mirror.sp`. The bench sinks 2.4 mA from r1d, holds r2d at r1d's voltage with a voltage-controlled source and prints 100·(I(r2d)/I(r1d) − 1). Over the 10 fixed seeds of `signoff run signoff/gm_sensor.toml` on the post-layout netlist of this layout the error was:

| Corner | r1d (V) | Mean (%) | σ (%) | Mean − 3σ to mean + 3σ (%) |
|---|---|---|---|---|
| tt | 0.618 | 0.19 | 0.72 | −1.98 to 2.36 |
| ss_hot | 0.460 | 0.12 | 0.53 | −1.47 to 1.71 |
| ss_hot_bcs | 0.460 | 0.12 | 0.53 | −1.47 to 1.71 |
| ss_cold_hv | 0.654 | 0.06 | 0.50 | −1.44 to 1.56 |
| ff_cold_wcs | 0.777 | 0.24 | 0.85 | −2.33 to 2.80 |

The worst case, 2.80% at ff_cold_wcs, is 0.20% inside the limit. The row's 10 seeds read high there. Over 100 seeds σ is 0.68% at ff_cold_wcs (3σ of 2.05%) and 0.59% at tt (1.77%), half of what the 12 units gave on the same netlist.

With the 12 units of 24 um at L = 0.13 um the same run on the post-layout netlist failed:

| Corner | r1d (V) | Mean (%) | σ (%) | Mean − 3σ to mean + 3σ (%) |
|---|---|---|---|---|
| tt | 0.621 | −0.46 | 1.17 | −3.95 to 3.04 |
| ss_hot | 0.459 | −0.23 | 0.81 | −2.68 to 2.21 |
| ss_hot_bcs | 0.459 | −0.23 | 0.81 | −2.68 to 2.21 |
| ss_cold_hv | 0.650 | −0.07 | 0.74 | −2.29 to 2.15 |
| ff_cold_wcs | 0.781 | −0.60 | 1.42 | −4.85 to 3.66 |

ss_hot and ss_hot_bcs differ only in the passives, and no resistor is in the mirror's path, so they agree.

## Headroom and codes

At 2.7 mA and ss_hot, r1d sits at 0.443 V on the post-layout netlist (`signoff sim signoff/gm_sensor.toml sensor_mirror --corner ss_hot --samples 0 --at i_replica=2.7m`), 0.637 V below vdd. The header takes 36 mV of that, so the mirror's VSG is 0.601 V, against 0.602 V with the 12 units, within the 0.65 V of the headroom budget.

The whole circuit calibrates to the codes it found before on the nominal draw (`signoff sim signoff/inabsorb.toml power --corner C --samples 0`, post-layout netlists):

| Corner | Code | Supply power after DONE (mW) |
|---|---|---|
| tt | 11 | 15.34 |
| ss_hot | 13 | 14.02 |
| ss_hot_bcs | 21 | 18.67 |
| ss_cold_hv | 14 | 18.70 |
| ff_cold_wcs | 6 | 13.91 |

The sensor is off after DONE, so the power follows the code alone.

## Header

Msw is drawn as two halves of 12 fingers of 30 um, 720 um in all, beside the array in the same well. The vdd rail covers the upper half of each strip and the vs rail the lower half. A 4.8 um Metal4 strap joins the two vdd rails and carries the vdd port to the left edge. Its gate is a static enable, so the finger count only has to suit the layout. Fingers of 60 um would put 0.7 mA on the Metal1 of a strip where its rail begins, against 0.36 mA for a strip under 0.36 um wide, so 30 um is the widest finger that this rail scheme allows.

## Currents

R1 is 12 of the pair's 35 units at the same current density. At the pair's 12.3 mA a side (code 31 with IREF 10% high, at 105 C) each branch therefore carries 4.2 mA, the header 8.4 mA, and Rs and the vss pin R2's 4.2 mA. The widths hold these to the kit's 2 mA per um at 105 C that the core's trunks use. The sensor is off after DONE, so these currents flow only during a search.

| Path | Metal | Width (um) | Current (mA) | Density (mA/um) |
|---|---|---|---|---|
| r1d and r2d verticals and straps | Metal3, Metal4 | 2.2 | 4.2 | 1.9 |
| vs verticals, one a side | Metal3 | 2.2 | 4.2 | 1.9 |
| vdd strap | Metal4 | 4.8 | 8.4 | 1.75 |
| vss strap from Rs | Metal4 | 2.2 | 4.2 | 1.9 |
| vs rail of one row, all from one end | Metal2 | 0.9 | 1.05 | 1.17 |
| r1d or r2d rail of one row, at its channel | Metal2 | 0.9 | 0.53 | 0.58 |
| header strip where its rail begins | Metal1 | 0.26 | 0.35 | 1.35 (0.36 mA allowed under 0.36 um) |
| drain or source strip of a mirror unit | Metal1 | 0.26 | 0.09 | 0.34 |

## Feeds and the planted fault

The list `feeds` at the top of the script names the nets into Rip and Rin (r2d and r1d). Both straps run under both resistors, so each resistor takes its input from whichever strap its net names. The planted fault `swapped_comparator` (`tests/faults/swapped_comparator.patch`) changes that one line and the two resistor lines of `circuits/gm_sensor.sp` together. The patched schematic against the unpatched layout fails the extraction's match ("devices wired differently"), as the design review's section "Review of the IP macro" expects of a schematic-only patch, so the fault's build in the whole-circuit configuration must redraw the sensor.

The fault was proved again once the mirror had its 48 units a side, which moved the resistor lines down the schematic, on a copy of the committed tree without `build/` under `/tmp`. There `patch -p1` applied without offset, `make rtl pex model` built the copy, `signoff run signoff/gm_sensor.toml --only drc,lvs` passed DRC and LVS with Rip on r1d and Rin on r2d, and `signoff sim signoff/inabsorb.toml chain --corner tt` reported a failed calibration (the search ended at code 31).

cmp_p and cmp_n extract to 7.17 and 7.18 fF, 6.0 fF of it to vss and 1.05 fF to each other. r1d extracts to 214.3 fF and r2d to 129.7 fF, because r1d also carries the gate lines. Most of both is coupling to vs (136.7 and 70.9 fF), and they couple to each other by 36.4 fF.

## Device count and CPU time

The post-layout netlist holds 99 devices of the block (the 96 units, the two header halves and Moff) where it held 27, and Magic's netlist 137 MOS fingers, 16 of them dummies. Every whole-circuit run pays for the 72 more devices. The power bench's calibration transient took 63.8 s of CPU on average over the five corners, against 55.4 s with 12 units a side (`signoff sim signoff/inabsorb.toml power --samples 0` under `/usr/bin/time`, on a machine shared with other runs).

The full `signoff run signoff/gm_sensor.toml` took 98 s of user and 5 s of system time (`/usr/bin/time -v`, 39 s of wall time). signoff gave 38 s for DRC and 33 s for the row, which run side by side.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: extra nets on the drains of column 1 | the r2d rail began at the centre of the first unit, short of its left drain strips | every rail spans whole units |
| LVS: Moff's gate open | the sense_en_b vertical stopped above Moff's gate line | the vertical reaches the lower of the bus and the gate |
| LVS: Moff reaches vss only through the substrate | its local tie had no metal to the ring | Metal1 from the tie to the ring |
| DRC M2.d to M4.d, area under 0.144 um² | 0.36 um pads on the feed resistors' heads | 0.4 um pads |
| Review: r1d through 0.3 um gate lines and a 0.4 um vertical, the right header's vdd and R2's vss through the Metal1 rings | the first cut tied the diodes through their gate pads and labelled the supplies on the rings | a third rail for the diodes' drains, 2.2 um verticals and straps, Metal4 vdd and vss straps |
| LVS: the bottom row's diodes open (18 fingers) | after the rails moved, the r1d vertical still began at the bottom row's gate line | it begins at the bottom row's r1d rail |
| Row on the post-layout netlist: mirror_ratio at −4.85% at ff_cold_wcs (12 units of 24 um at L = 0.13 um) | each unit is one device with one length draw of 2 nm, where Magic's netlist had given every finger its own | 48 units of one finger at L = 0.14 um |
| Calibration: code 13 at ss_cold_hv with 12 units of 32 um at L = 0.2 um | R1's drain 15 mV higher at −40 C, where the code sat 1 mV from the next | L = 0.14 um |
| Calibration: code 22 at ss_hot_bcs with 48 units of 6 um at L = 0.14 um | R1's drain 7 mV lower at 105 C | units of 6.4 um |
