# Gain stage layout

The gain stage is drawn by `layout/gain_stage.tcl` (`make build/layout/gain_stage.gds`) from the kit's generators and signed off on its own by `signoff/gain_stage.toml`. It holds the cascodes, three instances a side (M2a_0 to M2a_2 and M2b_0 to M2b_2), the damping resistor Rdamp across the primary and Csec across the secondary. No MIM sits across the primary. The three instances of a side are one cell placed three times in a column, and side n is the mirror image of side p about the centre line, with dp on the left and dn on the right. Rdamp lies across the block under the two drain plates, and Csec, 7 um square, sits on the centre line above them. Every instance has a p+ guard ring of its own, and a p+ substrate ring runs round the whole block. The block is 29.92 by 50.28 um (1504.4 um², 1509.2 um² in signoff's area figure). Its bottom edge, with the dp, dn and vdd pins, is where it was with one instance a side, so the macro's straps land on it as before.

The sections from "Three cascode instances a side" to "Coupling of the split" describe this block. The section "One instance a side, before the split" and those under it are the history of the block before, with their figures as they were.

## Three cascode instances a side

The RF card puts its gate contact resistance (RGO, 40 ohm) on every instance. One instance of 10 fingers of 21 um a side therefore put 44.6 ohm in series with each side's gate, about four times what the drawn poly and contacts give, and the gain and the stability rested on it (the architecture's section "The cascodes' gate resistance, and the gain across the band"). Each side is now three instances of 10 fingers of 7 um at L = 0.13 um, 210 um a side as before. The card gives each instance about 42.9 ohm, so a side sees 14.3 ohm. Each instance is drawn in a subcell of its own, so `layout/pex.tcl` writes it as one device, and the post-layout netlist holds six cascode lines of this form (`_0`, `_2` and `_4` on side p, `_1`, `_3` and `_5` on side n):

```
Xgain_stage_cascode_0 xdp vdd dp vss sg13_lv_nmos ad=13.3p pd=73.8u as=15.4p ps=88.4u w=70u l=0.13u pre_layout=0 rfmode=1 ng=10
```

Magic's netlist holds 60 RF fingers, where one instance a side gave 20. The schematic `circuits/gain_stage.sp` holds the same six instances at `w=70u l=0.13u ng=10 rfmode=1`, Rdamp as before and XCsec at `w=7u l=7u`, with no XCtune. The tank is now tuned by the cascodes' drain capacitance and the primary alone, so the MIM's ±10% corner no longer moves it.

The drawn gate of one instance, from the kit's process specification (salicided n+ poly 7.0 ohm/sq, 15 ohm a poly contact) and Magic's extraction deck (Metal1 110 and Metal2 88 mohm/sq, 9 ohm a Via1 cut):

| Part | Computation | Ohm |
|---|---|---|
| Poly of the fingers | 7.0 · 7 / 0.13 = 377 ohm a finger end to end, R/12 when fed from both ends, 10 in parallel | 3.14 |
| Poly contacts | 15 ohm, two a finger in parallel, 10 fingers in parallel | 0.75 |
| Gate ring | bars about 0.5 um tall fed from the inner side (0.18 for both), the inner side 0.82 um wide fed at its middle (0.26) | about 0.45 |
| Feed | ten Via1 cuts onto the inner side (0.9), Metal2 2 um tall over the 3.9 um to the centre line (0.17) | about 1.1 |
| Total | | about 5.4 |

A side's three instances in parallel give about 1.8 ohm against the card's 14.3 ohm. The feed was first drawn 0.5 um tall with one Via1 cut, which alone put 9 ohm on each instance, so the inner ring side is 0.82 um wide (0.5 um on the outer side) to hold two columns of cuts.

### Strips, pads and collectors

Source and drain strips alternate, with the sources on the 6 outer and even strips. Source strips carry Metal1 and Metal2 over the whole finger with Via1 all along, and Metal3 with Via2 outside the strap bands, stopping 0.5 um short of each band. Their Metal2 is 0.38 um beside the drain pads and widens to 0.6 um on the inner strips from 0.24 um beyond the pads to the strip's end. Every strip leaves at both ends, over the gate bar and the guard ring, into a source collector:

- under the bottom instance, the source plate, Metal2 to TopMetal1, 2.4 um tall, which runs on down over the ring to the dp port;
- between two instances, a collector 2.3 um tall with Metal2 and Metal3 over its whole length and Metal4 to TopMetal1 from the device's centre inward;
- over the top instance, an upper plate of Metal2 to Metal4, 1.6 um tall.

A source bus on the centre side, Metal3 to Metal5 3.04 um wide and TopMetal1 3.1 um wide, runs over the inner gate ring sides and guard rings from the source plate to the upper plate and joins every collector. It has Metal2 only inside the collectors, so that the gate feeds pass under it.

Drain strips are Metal1 only. Each is taken up at a quarter and three quarters of the finger through a pad of 0.22 by 0.71 um on Metal2 and Metal3 and 0.3 um on Metal4, with two cuts of each of Via1 to Via4, into a Metal5 strap 1.3 um tall. A pad carries 0.41 mA at 12.3 mA a side, just over one cut's 0.4 mA, and 0.71 um is the shortest pad in which Magic's cut grid (0.19 um cuts 0.22 um apart, 5 nm from the edge of the cut area) places two. The straps run out over the outer gate ring side and guard ring to a drain bus on the outer side, Metal4, Metal5 and TopMetal1 2.2 um wide, which rises past the column to the drain plate. The drain plate runs out over the ring to the xdp port and in over Rdamp's head.

The gate ring is drawn as before, its bars grown outward and the generator's sides cut back from the end strips. At each row's centre a Metal2 feed 2 um tall joins the inner ring sides of both sides across the centre line under the source buses, and a Metal2 strap 1 um wide down the centre line takes the three feeds to the vdd port. Each guard ring is tied on Metal1 to the block's ring at its row's centre, under the drain bus.

### Electromigration at 12.3 mA a side

Every path is rated for 12.3 mA a side (code 31 with IREF at 55 uA and 105 C), 4.1 mA an instance and 0.82 mA an inner strip, against the kit's limits for 105 C: Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and 2 mA/um above, TopMetal1 15 mA/um, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 cut and 0.3 mA a contact. We computed it by hand with conservative assumptions, and no mesh. The collectors' potentials fall toward the dp pin, so each source strip sends more than half of its current to its lower end. We take its whole current as leaving there, on Metal2 alone, because the strip's Metal1 has no way out but its Via1 cuts and its Metal3 is missing at the bands. A collector then carries the whole instance above it and less than half of the one below, and the upper plate less than half of the top instance. On the drain side each part of a drain strip sends its current to the nearer pad, because the two straps of an instance meet on the drain bus 3.4 um apart, a few tens of mohm from each other.

| Path | Drawn | Current | Limit |
|---|---|---|---|
| Contacts of an inner source strip | 20 | 0.041 mA each | 0.3 mA |
| Via1 along an inner source strip | 16 cuts | about 0.05 mA a cut | 0.4 mA |
| Inner source strip beside the lower pad | Metal2 0.38 um | 0.65 mA | 0.76 mA |
| Inner source strip where it widens, 0.24 um below the lower pad | Metal2 0.38 um | 0.68 mA | 0.76 mA |
| Inner source strip from there into the collector | Metal2 0.6 um | 0.82 mA | 1.2 mA |
| End source strip | Metal2 0.38 um | 0.41 mA | 0.76 mA |
| Collector between two instances | Metal2 and Metal3 2.3 um, 90 cuts of Via2 | 4.1 mA on Metal2 alone, under 6.2 mA on both together | 4.6 mA a level |
| Source plate under the column | Metal2 to TopMetal1 2.4 um, 130 cuts each of Via2 to Via4, 30 TopVia1 | the bottom instance's 4.1 mA on any one level | 4.8 mA a level |
| Upper source plate | Metal2 to Metal4 1.6 um | under 2.05 mA on any one level | 3.2 mA a level |
| Source bus below the lowest collector | Metal3 to Metal5 3.04 um and TopMetal1 3.1 um, 408 cuts each of Via3 and Via4 and 80 TopVia1 in all | under 10.3 mA, on TopMetal1 alone | 46.5 mA |
| dp port, where the macro's strap lands | TopMetal1 12.6 um | 12.3 mA | 189 mA |
| Contacts of a drain strip | 20 | 0.041 mA each | 0.3 mA |
| Drain strip to the nearer pad | Metal1 0.26 um | 0.17 mA at most | 0.36 mA |
| Drain pad | 2 cuts each of Via1 to Via4 | 0.41 mA, 0.21 mA a cut | 0.4 mA a cut |
| Drain strap | Metal5 1.3 um | 2.05 mA | 2.6 mA |
| Drain bus | Metal4, Metal5 and TopMetal1 2.2 um, 272 Via4 and 76 TopVia1, 2 TopVia1 at each strap | 12.3 mA at the top on TopMetal1 alone, a strap's 2.05 mA through the 2 cuts at its band | 33 mA, 1.4 mA a cut |
| Drain plate and xdp port | TopMetal1 2.4 um | 12.3 mA | 36 mA |

The closest path is an inner source strip's Metal2 just below its lower pad, at 90% of its limit where it widens to 0.6 um. The bus's Metal3 to Metal5 are in parallel with TopMetal1, which conducts five times as well as any one of them. Taken as a ladder of its four levels joined by its cuts (a short scratch computation, not part of the project), the bus puts at most 1.6 mA on its Metal3 and 0.15 mA on a TopVia1 cut at 12.3 mA a side, against 6.1 mA and 1.4 mA.

### IR drop

The extraction is capacitance only, so the drop is computed from the typical resistances of Magic's extraction deck (Metal1 110, Metal2 to Metal5 88 and TopMetal1 18 mohm/sq, 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut, 17 ohm a diffusion contact) at 8.6 mA a side, the highest calibrated current, with the same assumptions as above. It runs from the finger at the far end of an inner source strip of the top instance to the dp pin, where the macro's strap lands:

| Part | Computation | mV |
|---|---|---|
| Diffusion contacts | 0.029 mA on each of the strip's 20 | 0.49 |
| Via1 along the strip | 0.036 mA on each of 16 | 0.32 |
| The strip's Metal2 | 0.57 mA gathered along 7 um and taken to the lower end, 0.23 ohm/um at 0.38 um and 0.15 ohm/um at 0.6 um | 0.47 |
| The collector's Metal2 and Metal3 | 0.019 ohm/um, the instance's 2.87 mA gathered from the outer strip to the bus | 0.16 |
| The collector's Via2 | the instance's whole current through its 90 cuts | 0.29 |
| The bus, and the climb to TopMetal1 | the bus as a ladder of its four levels joined by their cuts, each instance's current in at its collector and out on TopMetal1 at the bottom edge | 0.72 |
| Total | | 2.45 |

The bottom instance's strips reach the source plate instead, whose Metal2 and Metal3 and 130 Via2 cuts take 0.35 mV and its climb 0.54 mV, for 2.17 mV in all. The block's own source side is therefore 2.2 to 2.5 mV, against about 2.1 mV for an inner finger of the single instance (section "IR drop" of the history below).

The route table of the architecture allows 3 mV from the cascode gates' VDD tie to the Ls pins at this current, and the design note "Core layout" (section "Trunks in the macro") puts 2.80 mV (side p) and 2.85 mV (side n) on the macro's trunks and straps alone. The block's drop comes on top of those, so the whole source path is about 5.3 mV, over the 3 mV. That was already so before the split (about 2.1 plus 2.85 mV), because the trunk figure covers the macro's routes only. The benches see none of it, so it comes off the least headroom that they print, 76.3 mV over the seeds in the design note "The IP macro", which leaves about 71 mV against the 50 mV target. The 3 mV line of the route table is not met by the source path as a whole.

On the drain side the drop is about 8 mV, most of it (5.2 mV) in the four via levels of the pads at 0.14 mA a cut, and it counts only against the cascode's own VDS, about 0.67 V in the primary_cap bench at tt and 0.68 V at ss_hot.

### Extracted figures

`make build/pex/gain_stage.spice` gives 242.3 fF of wiring capacitance (`gain_stage.wiring_fF`). Every dp figure equals its dn mirror to the last digit that Magic writes.

| Between | fF |
|---|---|
| xdp and dp | 50.57 |
| dp and vdd | 20.86 |
| dp and vss | 10.55 |
| dp and dn | 5.23 |
| xdp and vss | 6.11 |
| xdp and vdd | 3.69 |
| vdd and vss | 45.95 |
| outp and outn, besides Csec | 0.91 |

The drain-to-source coupling is 50.57 fF a side, 0.7 fF over the 49.9 fF of the single instance on whose wiring the what-ifs of the split were run, which at 0.0076 of μ per fF on the landed stage is about 0.005 of μ. The gate feeds of 2 um under the source buses added 2.1 fF from dp to vdd, and most of vdd to vss lies between each gate ring and its guard ring, two AC grounds. Rdamp's body is a floating net with 2.7 fF to vss and 0.3 fF to each drain, which `signoff extract` ties down with its usual 1e15 ohm. The whole circuit's stability and gain on this draw were not run here, because the primary and secondary are re-set for the new tank.

The primary_cap bench (biasing and drive as in the section "Capacitance across the primary" of the history below) gives 57.772 fF at tt on the extracted block, and that is now the tank's design value. The row holds the extracted block to 51.995 to 63.549 fF, 0.9 to 1.1 times it. In `signoff run signoff/gain_stage.toml`, which ends SIGNOFF PASS:

| Corner | primary_cap (fF) | Differential conductance at 8 GHz (uS) |
|---|---|---|
| tt | 57.772 | 881 |
| ss_hot | 58.018 | 852 |
| ss_hot_bcs | 58.012 | 998 |
| ss_cold_hv | 56.613 | 979 |
| ff_cold_wcs | 57.676 | 778 |

The figures lie within 1.4 fF of each other, because no MIM corner moves them. The conductance, printed and not judged, now holds Rdamp's (about 750 uS at tt).

The full run took 7.6 s of wall time and 20 s of CPU.

### Floor plan and ports

| Port | Metal | Where |
|---|---|---|
| dp, dn | TopMetal1 | bottom edge, under each source plate (x from ±0.9 to ±13.52 um) |
| xdp, xdn | TopMetal1 | left and right edges, at the drain plates (y from 16.95 to 19.35 um) |
| outp, outn | TopMetal1 | top edge, each side of the centre line (outn reaches it from Csec's bottom plate through Metal5 and TopVia1) |
| vdd | Metal2 | bottom edge, on the centre line between dp and dn |
| vss | Metal1 | the substrate ring, labelled on its left side |

The block spans x from -14.96 to 14.96 um and y from -18.79 to 31.49 um. The instances' centres lie 6.92 um either side of the centre line, in rows at y = -10.8, -0.2 and 10.4 um (10.6 um apart). The ports keep their names, order and metals, and the macro reaches every one as before, so `layout/macro.tcl` did not change (design note "The IP macro"). `make macro macro-pex` and `signoff run signoff/macro.toml` end SIGNOFF PASS on the new block, and `tclsh layout/route_caps.tcl` wrote the route loads of the analog top from it. Against the single instance, the route loads of dp and dn to vss moved from −0.163 and −0.242 fF to −0.172 and −0.250 fF, xdp and xdn to vss from 3.731 and 3.730 fF to 3.442 fF each, and dn to dp from 5.455 to 5.382 fF.

### Coupling of the split

We brought the drain-to-source coupling down from the first draw one feature at a time, each row adding its change to the one above (Magic's flat extraction of each draw):

| Draw of three instances a side | xdp to dp (fF) |
|---|---|
| First draw: straps on Metal4 and Metal5, pads 0.8 um, source Metal3 0.1 um short of the bands, collectors 1.64 um with every level over their length | 54.93 |
| Straps on Metal5 alone, with Metal4 only at the pads | 52.82 |
| Pads 0.71 um | 51.53 |
| Source Metal3 0.5 um short of the bands | 51.29 |
| The collectors' Metal4 to TopMetal1 from the device's centre inward only, the drain plates in only as far as Rdamp's heads | 50.42 |
| Collectors 2.3 um tall and gate feeds 2 um tall, as drawn | 50.57 |

With the pads left out of the first draw and its drain strips floating, the source faced 34.3 fF on the Metal1 drain strips alone and 8.9 fF on the straps, buses and plates, so its 30 pads gave about 11 fF, where the single instance had 20. The first draw without any source Metal3 gave 53.24 fF and without the 0.6 um widening 54.27 fF. The widening carries the strips' current at their ends, and the Metal3 was kept for the drop. Pads of 0.70 um took one cut a level, 0.41 mA a cut, and were not used.

## One instance a side, before the split

The sections below describe the block as it was drawn before the split, with one cascode instance of 10 fingers of 21 um a side and Ctune across the primary, and their figures are of that block. It held the cascodes M2a and M2b, Ctune and Rdamp across the primary, and Csec (9 um square) across the secondary. The two cascodes were one cell placed twice, M2b as the mirror image of M2a about the centre line, with Ctune on the centre line between the two drain plates and Csec above them, and a p+ substrate ring round the whole block. The block was 29.56 by 51.14 um (1516.5 um²).

### Cascodes

Each cascode is one device of 10 fingers of 21 um at L = 0.13 um, 210 um in all as before. The extraction simulates every RF finger as a device of its own, so the block adds 20 RF devices to every whole-circuit run, where 20 fingers of 10.5 um added 40 and the schematic's 70 fingers a side would add 140. The gate is an AC ground, so we accept the higher gate resistance of the long fingers. The finger count is held by the electromigration of the source strips, which meet their limits at 10 fingers because every strip is taken out at both ends. With fewer fingers the cascode has less junction loss, so the drain-to-source coupling of its wiring, which is a feedback path around the cascode, matters more for the stability of the whole circuit. The strips and pads are drawn to keep that coupling near 50 fF a side (Extracted figures).

The gate resistance was computed from the kit's process specification. Salicided n+ gate poly is 7.0 ohm/sq (6.2 to 7.8), and a Metal1 contact on it is 15 ohm (20 at most). Every finger has one poly contact at each end, and the generator's gate ring joins all heads at both ends. For one cascode:

| Part | Computation | Ohm |
|---|---|---|
| Poly of the fingers | 7.0 · 21 / 0.13 = 1131 ohm a finger end to end, R/12 when fed from both ends, 10 in parallel | 9.42 |
| Poly contacts | 15 ohm, two a finger in parallel, 10 fingers in parallel | 0.75 |
| Gate ring and feed | all Metal1 at 0.11 ohm/sq: bars 0.51 um tall fed from the inner side (0.22), the inner side 1 um wide fed at mid-height (0.62), the feed 1 um tall and 3 um long to the centre line (0.33) | about 1.2 |
| Total | | about 11.3 |

The ring is fed from a Metal1 bar across the centre line, which is a virtual ground for the differential signal, and a Metal2 strap takes the centre of that bar to the vdd port at the bottom edge. The ring carries no Metal2, because the source strips cross both bars and the source bus runs over its inner side.

Source and drain strips alternate, with the sources on the 6 outer and even strips. Source strips carry Metal1 and Metal2 over the whole finger with Via1 all along, and Metal3 with Via2 everywhere except in the upper three strap bands, where the Metal3 and Via2 stop 0.1 um short of the strap. A strip carries at most about 0.7 mA there, which its Metal1 and Metal2 take alone. Their Metal2 and Metal3 are 0.38 um wide beside the drain pads and between the straps, the widest that keeps 0.21 um to a 0.22 um pad without the wide-metal spacing, and widen to 0.6 um on the inner strips from 0.24 um outside the outermost pads to the finger ends, where no pad sits beside them. Every strip leaves at both ends, downward over the lower gate bar into the source plate under the device (Metal2 to TopMetal1, 6 um tall) and upward over the upper gate bar into an upper source plate (Metal2 to Metal4, 1.6 um tall). A source bus on the centre side, 3.1 um wide on Metal2 to Metal5 and on TopMetal1 as far as its 1.64 um spacing to the drain plate allows, runs over the inner side of the gate ring and joins the upper plate to the lower one.

Drain strips are Metal1 only. They are taken up through Metal2 and Metal3 pads 0.22 um wide and 0.8 um tall, with two cuts each of Via1, Via2 and Via3, in the middle of four straps of Metal4 and Metal5, 1.3 um tall, at an eighth, three eighths, five eighths and seven eighths of the finger. The pads are kept short because they face the source strips on two levels at 0.21 um, and they set most of the coupling. The straps run out to a drain bus on the outer side, which rises past the upper source plate to a drain plate above the device. The drain plate runs to Ctune and out to the xdp port. Drain and source metal therefore meet only on Metal1 and at the short drain pads in the strap bands, as with 20 fingers.

The two ends of a source strip do not carry half its current each. The upper path runs through the upper plate's vias and 24 um of bus, so 64% of the source current leaves at the lower ends and 36% at the upper ends. The point where a strip's current changes direction therefore lies near the third strap band, and the strip carries about a quarter of its current at the second and fourth bands, which is why those bands can do without Metal3. These figures and the split between stacked layers come from a scratch resistor mesh (not part of the project) of the source and drain nets as traced in the GDS. Its grid is 0.0425 by 0.1 um, it holds every metal and via level of the net, and it spreads each finger's current over the finger's contacts. It was solved with each of the typical, high and low resistance sets of Magic's extraction deck, and the table gives the largest current of the three on each path. A split by sheet conductance alone would put at most 0.23 of a narrow strip's current on its Metal1 and 0.40 on its Metal2. Where a strip widens, Metal1 has handed most of its current to the layers above, so the mesh finds less on Metal1 and more on Metal2 there. For the 20-finger draw the same mesh with the typical set gives 0.57 mA on the 0.3 um Metal2 of an inner source strip (94% of its limit), where the split by conductance gave 0.46 mA.

Every path was sized for 12.3 mA a side (code 31 with IREF at 55 uA, 105 C) against the kit's limits for 105 C (Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and 2 mA/um above, TopMetal1 15 mA/um, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 cut, 0.3 mA a contact):

| Path | Drawn | Current | Limit |
|---|---|---|---|
| Metal1 of an inner source strip | 0.26 um | 0.25 mA at most | 0.36 mA |
| Inner source strip beside the pads and between the straps | Metal2 and Metal3, 0.38 um | at most 0.73 mA on Metal2 just below the lowest pads and 0.53 mA on Metal3 | 0.76 mA |
| Inner source strip at the upper three bands, without Metal3 | Metal2 0.38 um | 0.67 mA at most, at the fourth band | 0.76 mA |
| Inner source strip outside the outermost pads and over the gate bars | Metal2 and Metal3, 0.6 um | about 1.6 mA at the lower end, at most 0.99 mA on Metal2 and 0.67 mA on Metal3 | 1.2 mA |
| End source strip | Metal1 0.26 um, Metal2 and Metal3 0.38 um | at most 0.15 mA on Metal1 and 0.51 mA on Metal2 | 0.36 and 0.76 mA |
| Contacts of an inner source strip | 61 | 0.04 mA each | 0.3 mA |
| Via1 and Via2 along a source strip | 50 cuts of Via1 and 39 of Via2 | 0.09 mA a cut at most | 0.4 mA |
| Upper source plate | Metal2 to Metal4, 1.6 um tall, 63 cuts each of Via2 and Via3 | 4.6 mA into the bus, at most 2.3 mA on each of Metal2 and Metal3 | 3.2 mA a layer |
| Source bus | Metal2 and Metal3 3.04 um, Metal4, Metal5 and TopMetal1 3.1 um, 282 cuts each of Via2 to Via4 and 78 TopVia1 | 4.6 mA | 6.1 mA on any one layer |
| Source plate | Metal2 to TopMetal1, 12.44 by 6 um, 312 cuts each of Via2 to Via4 and 84 TopVia1 | 12.3 mA, at most 0.12 mA a TopVia1 cut | 24.9 mA a layer, 1.4 mA a cut |
| Drain strip between straps and into the pads | Metal1 0.26 um | 0.32 mA at most, at the edge of the highest pad | 0.36 mA |
| Drain stack at one pad | 0.8 um tall, 2 cuts each of Via1, Via2 and Via3 | 0.64 mA, 0.32 mA a cut at most | 0.4 mA a cut |
| Drain strap | Metal4 and Metal5, 1.3 um | 3.2 mA, at most 1.8 mA on Metal4 | 2.6 mA a layer |
| Drain bus | Metal4, Metal5 and TopMetal1, 2.2 um, 204 Via4 and 56 TopVia1 cuts | 12.3 mA, at most 0.28 mA a TopVia1 cut | 33 mA on TopMetal1, 1.4 mA a cut |
| Drain plate | Metal5 and TopMetal1, 2.4 um tall | 12.3 mA | 36 mA on TopMetal1 |
| Ports dp, xdp | TopMetal1, 10.34 um and 2.4 um wide | 12.3 mA | 36 mA at least |

The closest is Metal2 just below the lowest pads, at 96% of its limit with the high resistance set, where it was at 89% with Metal3 over the whole strip. With Metal3 gone from the second band, the Metal3 between the first and second bands is fed only through its own Via2 cuts, which cost most in the high set, so Metal2 takes a larger share at the lowest band. Moving the straps up would lower it, but the drain current favours the upper straps, which are nearer the drain plate, and the drain strips between them would then reach their own limit.

### Floor plan and ports

| Port | Metal | Where |
|---|---|---|
| dp, dn | TopMetal1 | bottom edge, under each source plate (x from ±3.0 to ±13.34 um) |
| xdp, xdn | TopMetal1 | left and right edges, at the drain plates |
| outp, outn | TopMetal1 | top edge, each side of the centre line (outn reaches it from Csec's bottom plate through Metal5 and TopVia1) |
| vdd | Metal2 | bottom edge, on the centre line between dp and dn |
| vss | Metal1 | the substrate ring, labelled on its left side |

Ctune's top plate is xdp on TopMetal1 and its bottom plate is xdn on Metal5, as the schematic orders them. Both drain plates carry TopMetal1 over Metal5, so the two sides differ only in which plate of Ctune they meet. Ctune's bottom plate is 4.74 um tall against the drain plates' 2.4 um, so its lower edge is placed 0.3 um below the drain plates, and the drain plates sit 0.8 um above the upper source plates to keep it clear of the source buses. The extraction shows the difference between the sides as 0.18 fF more on xdn to vss and 0.18 fF more from xdn to dp than from xdp to dn.

### Damping resistor

Rdamp is an rppd 2 um wide and 10 um long (19 um until the design note "Margins on the macro's routes") from xdp to xdn, which keeps the amplifier stable on the post-layout netlist (design note "Stability on the post-layout netlist"). It lies across the block under the two drain plates and Ctune, where nothing else is drawn below Metal5, with its body 3 um above the cascodes' poly. Each head is taken up to its own side's drain plate by a Metal2 to Metal5 stack beside it, so the resistor adds no wiring of its own and the block's outline stays as it was. Magic extracts the body as a floating net with 5 fF to vss and under 0.5 fF to each drain, which `signoff extract` ties down with its usual 1e15 ohm.

### Capacitance across the primary

The tank was centred on the schematic as it landed, with 70 fingers a side and Ctune 3.6 um square. The primary_cap bench on that schematic, with the new ports, gives 77.694 fF at tt (`signoff sim signoff/gain_stage.toml primary_cap --corner tt --schematic`), and that is the design value. The bench biases each cascode with an ideal 7 mA sink at its source, holds xdp and xdn at VDD from the sources that carry a 1 V differential drive, and loads outp and outn with 50 ohm each. It takes C = Im(Y)/ω at 8 GHz from the differential admittance between xdp and xdn.

The drawn block carries more capacitance on the drains than the schematic, mostly the coupling of the drain to the source and gate metal, so Ctune was re-centred on the extracted block. With Ctune 3.56 um square the extracted block gives 77.655 fF at tt, and one step of the MIM grid (0.01 um) moves it by about 0.11 fF. The schematic with 10 fingers and Ctune 3.54 um gave 82.414 fF at tt, because the extracted devices are simulated one finger each with `pre_layout=0`, which changes the card's charge length and fringe terms.

The row holds the extracted block to 69.925 to 85.463 fF, 0.9 to 1.1 times the design value. In `signoff run signoff/gain_stage.toml`, which ends SIGNOFF PASS:

| Corner | primary_cap (fF) | Differential conductance at 8 GHz (uS) |
|---|---|---|
| tt | 77.655 | −116 |
| ss_hot | 80.684 | −122 |
| ss_hot_bcs | 76.881 | −122 |
| ss_cold_hv | 74.724 | −126 |
| ff_cold_wcs | 78.881 | −118 |

The conductance is printed beside the figure and is not judged. It is negative on the extracted block (+650 uS on the schematic at tt), because the drain-to-source coupling returns current through the cascode's source. The level above sees it as a little less loss across the primary.

### Extracted figures

`signoff extract signoff/gain_stage.toml gain_stage` gives 191.7 fF of wiring capacitance (`gain_stage.wiring_fF`). The largest parts are below. Every dp figure equals its dn mirror within 0.1 fF, apart from the xdn figures that Ctune's bottom plate adds (above).

| Between | fF |
|---|---|
| xdp and dp | 49.82 |
| dp and vdd | 16.77 |
| dp and vss | 8.58 |
| dp and dn | 4.91 |
| xdp and vdd | 2.95 |
| xdp and vss | 3.95 |
| vdd and vss | 16.07 |
| xdp and xdn, besides Ctune | 0.67 |
| outp and outn, besides Csec | 1.08 |

The drain-to-source coupling is 49.8 fF a side (49.9 fF on the xdn side), against 63.9 fF for the first 10-finger draw with 1.3 um pads and Metal3 over the whole source strip, and 68.6 fF with 20 fingers. It is a feedback path around the cascode, and the whole circuit's stability at ss_cold_hv depends on it. Changing only that capacitor in the extracted netlist of the first 10-finger draw moved the in-band Edwards-Sinsky mu at ss_cold_hv from 1.13 at 45 fF through 1.05 at 55 fF to 0.95 at 68.6 fF.

Most of the coupling sits in the strap bands, where the drain pads face the source strips' Metal2 and Metal3 at 0.21 um. We found this by extracting variants of the first 10-finger draw that change one feature at a time (not all of them pass DRC or LVS):

| Variant of the first 10-finger draw (63.9 fF) | xdp to dp (fF) |
|---|---|
| Pads 0.8 um tall in place of 1.3 um | 55.4 |
| Straps (Metal4 and Metal5) 0.8 um tall, pads 1.3 um | 63.4 |
| Straps on Metal5 only, Metal4 only at the pads | 63.9 |
| No source Metal3 in any strap band | 52.6 |
| No source Metal3 in the upper three bands | 55.4 |
| Source Metal2 and Metal3 0.26 um everywhere | 56.9 |
| Source strips without the 0.6 um widening | 63.6 |
| Pads 0.8 um tall and no source Metal3 in the upper three bands | 49.8 |

The straps themselves add little, because Metal4 lies well above the source Metal3. Narrower source Metal2 and Metal3 along the finger would save about 7 fF, but the strips carry most of their current on those levels. dp and dn now face each other along the two source buses, 1.8 um apart on the centre line, which gives the 4.9 fF between them (0.7 fF with 20 fingers).

With this draw the stability row of the whole circuit (`signoff sim signoff/inabsorb.toml stab`) gives:

| Corner | mu, whole sweep | Frequency (GHz) | mu, 6 to 10 GHz | Frequency (GHz) |
|---|---|---|---|---|
| ss_cold_hv | 1.0068 | 50 | 1.094 | 8.9 |
| tt | 1.0058 | 50 | 1.151 | 6.0 |
| ss_hot | 1.0050 | 50 | 1.171 | 6.0 |

The minimum over the whole sweep is at its top end and does not come from the gain stage's coupling. With the coupling set to 30 fF in the netlist, ss_cold_hv still gave 1.0070 at 50 GHz, and the 20-finger draw gave 1.0066.

### IR drop

The extraction is capacitance only, so we estimated the drop on a scratch copy of the configuration with `parasitics = "rc"` (not part of the project), with the kit's typical sheet, via and contact resistances from Magic's extraction deck (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut, 17 ohm a diffusion contact). With 8.6 mA a side at 105 C, the highest calibrated current, a DC run on the first 10-finger draw (1.3 um drain pads) put the cascodes' source terminals 2.3 to 3.7 mV above the dp port (1.7 to 2.7 mV with 20 fingers), and their drain terminals 6.3 to 6.5 mV below the xdp port (4.9 to 5.4 mV). Magic puts each source strip's terminal at the upper end of the strip, so that figure is mostly the upper path through the upper plate and the bus, and misses how the current spreads along the strips.

The resistor mesh of the Cascodes section, with the same typical resistances and 8.6 mA a side, gives the better estimate. It puts the metal under an inner source strip's contacts 1.6 to 1.65 mV above dp on average and under the end strips 1.2 to 1.3 mV, and the diffusion contacts add 0.48 mV on an inner strip, so an inner finger's source sits about 2.1 mV above dp (2.0 mV with 1.3 um pads and Metal3 over the whole strip). The same mesh of the 20-finger draw gives 1.5 to 1.6 mV on the metal and 0.47 mV on the contacts, so the source side is about 0.1 mV worse than before. The source plate's via levels take about 0.5 mV of it. On the drain side the mesh gives 7.3 mV on the metal and 0.48 mV on the contacts (5.4 mV on the metal with three-cut pads, 4.3 and 0.47 mV with 20 fingers). Most of it is in the two-cut via stacks of the drain pads, which carry 0.44 mA each against 0.29 mA in the three-cut stacks of the 20-finger draw. The source side counts against the 3 mV from the cascode gates' VDD tie to the Ls pins, and the drain side only against the cascode's own VDS, which is about 0.65 V in the primary_cap bench at tt and at ss_hot.

### Design runs that failed

| Run | Failure | Cause | Fix |
|---|---|---|---|
| First draw | LVS: dp, dn, xdp, xdn and vdd shorted | The gate bars were widened from the bounding box of every poly contact, which spans both heads, so one Metal1 box covered the device | Each bar is drawn from its own head |
| Strips stacked to Metal4 | xdp to dp coupling 149 fF a side (70 fF with Metal1 and Metal2 only, 108 fF to Metal3) | Every strip level adds about 40 fF of side coupling between drain and source strips, whatever the finger count | Drains left at Metal1 and taken up at straps |
| Six alternating straps | Coupling down to 59 fF, and 46 fF with 0.6 um gaps, but 3.6 to 5.2 mV of source drop at 8.6 mA in the scratch rc run | Each source strip reached its straps through only three Via1 and three Via2 cuts at each crossing | Sources as full strips down to the source plate, which took the drop to 1.7 to 2.7 mV for 68.6 fF of coupling |
| DRC | M1.e, 4 markers | The generator leaves its gate ring sides 0.2 um from the end strips, and a run of over 1 um beside a strip needs 0.22 um | The inner part of each ring side is erased and drawn again 0.24 um from the strip |
| DRC | TV1.a and TV1.b, 8 markers each | The drain plate's TopVia1 area in the top cell overlapped the drain bus's in the cascode cell, and the two cut grids clashed | The plate starts at the bus's inner edge |
| Ten fingers with both ends taken out, source strips 0.34 um beside 0.26 um pads and a 2.1 um bus on Metal3 to Metal5 | In the mesh, 66% of an inner strip's current left at the lower end and put 0.60 mA on the 0.34 um Metal2 beside the lowest strap, against 0.68 mA, and 0.70 mA if Metal1 carried none | The upper path runs through the upper plate's vias and the long bus, so the lower end takes more than half | Pads of 0.22 um and source strips of 0.38 um beside them (0.76 mA), and a bus with Metal2 and 3.1 um wide, which took the lower end to 63% |
| Gate ring sides on Metal1 and Metal2 | dp to vdd 24.1 fF a side (13.0 fF with 20 fingers) | The source bus over the inner side and the end strips beside the outer side faced the ring's Metal2 over the whole finger | Ring on Metal1 only, for about 0.3 ohm more gate resistance |
| Source bus joined to the end source strip on Metal3 | DRC: M3.e, 8 markers | The end strip's edge became part of the wide bus, 0.21 um from the last drain strip's pads, where a wide line needs 0.24 um | The bus's Metal2 and Metal3 start 0.24 um from the end strip |
| Source bus widened over the end strip to the strap ends | xdp to dp coupling 65.2 fF (63.7 fF without) | The bus's Metal4 and Metal5 came within 0.24 um of the ends of the drain straps | The bus stays over the ring and was widened toward the centre line instead, which made the block 2 um wider |
| TopMetal1 source sheet over the device from the upper plate to the lower one | xdp to dp coupling 69.1 fF (64.8 fF without), while the lower end's share fell only from 62% to 59% | The sheet lies over the Metal5 drain straps | Not used |
| Straps moved 0.64 um toward the upper end, for less source current beside the lowest strap | 0.35 mA on the Metal1 of a drain strip between straps, against 0.36 mA | The drain current favours the upper straps, which are nearer the drain plate | Straps kept at the eighths |
| Ten fingers with 1.3 um drain pads of three cuts a level and source Metal3 over the whole finger | Whole circuit at ss_cold_hv: mu 0.977 at 8.7 GHz, against at least 1 | 63.9 fF of drain-to-source coupling a side, a feedback path around the cascode, with less junction loss than 20 fingers give | Pads 0.8 um tall and source Metal3 left out of the upper three strap bands, which took the coupling to 49.8 fF |
| Fourteen fingers of 15 um | Whole circuit at ss_cold_hv: mu 0.953 | The extra strips raised the coupling to 73.4 fF | Ten fingers kept |
| Source Metal2 and Via1 left out of the second band in place of Metal3, to even out Metal2 and Metal3 at the lowest band | In the mesh, 0.34 mA on the Metal1 of an inner strip at the second band with the typical set, against 0.36 mA, and the low set puts more on Metal1 | Metal1 alone carries the strip's current there up to Metal3 | Metal3 left out of all three upper bands, which keeps Metal2 below the lowest pads at 96% in the high set |
| Ctune 3.56 um in the layout only | Extraction: XCtune area 12.532 um² in the schematic and 12.674 um² in the layout | The schematic still had 3.54 um | The schematic's XCtune follows the layout |

### Changes to the schematic

`circuits/gain_stage.sp` now has XM2a and XM2b at `w=210u l=0.13u ng=10 rfmode=1` (`ng=70` when the tank was centred, 20 in the first drawn block) and XCtune at `w=3.56u l=3.56u` (3.6 um when the tank was centred, 3.48 um with 20 fingers, 3.54 um with the first 10-finger draw). Ports, their order and net names are unchanged.

### CPU time

A full `taskset -c 6,7 signoff run signoff/gain_stage.toml` (DRC, LVS, extraction, LEF and the row at five corners) took 41 s of CPU and 26 s of wall time, about as much as the 20-finger draw (43 s and 26 s) run just before it on the same machine.

### Finger count against CPU time

Fewer fingers would cut the whole circuit's run time, because every extracted RF finger is a device of its own in every AC, noise and tone run. We measured the chain at ss_hot (`signoff sim signoff/inabsorb.toml chain --corner ss_hot`, CPU time from the run's `chain.cpu`) with only the gain stage drawn besides the core. The 20- and 10-finger runs went side by side on one core each, on scratch copies of the project built from the same sources. The 20-finger run used a first draw of the block (59 fF of drain-to-source coupling where the landed 20-finger draw had 68.6 fF).

| Cascodes | RF devices in the gain stage | Chain CPU at ss_hot (s) | Gain of the 8 GHz tone (dB) |
|---|---|---|---|
| schematic, one device of 70 fingers a side | 2 | 414.6 | 7.30 |
| drawn, 20 fingers of 10.5 um | 40 | 684.6 | 9.32 |
| drawn, 10 fingers of 21 um | 20 | 518.5 | 9.20 |

The schematic run is from a quieter moment of the machine and is not side by side with the others. A calibrated sparam run at ss_hot with the first draw took 69.7 s of CPU, against 68.3 s for a run at tt with the schematic cascodes earlier on the same machine, because its calibration transient runs every device on the plain card and its two-port is short. With the source strips leaving only downward, 10 fingers would put 2.46 mA on an inner source strip at 12.3 mA a side, so the block was first drawn with 20. Taking the strips out at both ends made 10 fingers meet electromigration (the current-path table above).

### Ten fingers and the stability row

The first 10-finger draw had 1.3 um drain pads and source Metal3 over the whole finger, with 63.9 fF from xdp to dp. Its `.ci/run` on a clean clone (30d2b97) took 32 min 56 s and 200.8 CPU minutes up to the end of the whole circuit's configuration, and the chain's five runs took 2564 s against 3532 s with 20 fingers. But the whole circuit failed the stability row at ss_cold_hv, with mu at 0.9773 at 8.7 GHz (1.0050 to 1.0068 at the other corners). At 8.7 GHz the output reflects almost everything (S22 of −0.85 dB) and S12 is −31.8 dB, so |S22| plus |S12·S21| passes 1.

We took the cause apart on that run's stab deck at ss_cold_hv, with the gain stage's extracted subcircuit swapped in scratch copies:

| Gain stage in the deck | mu, least from 0.1 to 50 GHz | Least from 7 to 10 GHz |
|---|---|---|
| 10 fingers, first draw (63.9 fF from xdp to dp) | 0.9773 at 8.7 GHz | the same |
| 20-finger devices with the first 10-finger draw's wiring | 1.0066 at 50 GHz | 1.052 at 8.9 GHz |
| 10-finger devices with the 20-finger draw's wiring (68.6 fF) | 0.9544 at 8.7 GHz | the same |
| 10 fingers, xdp-to-dp coupling set to 55 fF | 1.0068 at 50 GHz | 1.048 at 8.8 GHz |
| 10 fingers, xdp-to-dp coupling set to 45 fF | 1.0068 at 50 GHz | 1.133 at 9.2 GHz |
| 14 fingers drawn with the same script (73.4 fF, Ctune 3.50 um), the whole bench | 0.9526 | not read |

Two things set the margin: the finger count and the drain-to-source wiring coupling, which feeds the primary's swing back around the cascode. Synthetic gain stages of 10 to 20 one-finger devices with the first draw's wiring, with each finger's junction perimeter as the extraction gives it (the width plus 0.38 um), rose from 0.978 in band at 10 fingers through 1.006 at 12 and 1.025 at 14 to 1.057 at 20. With twice the width as perimeter every count gave 1.0066 to 1.0067 from 0.1 to 50 GHz, and S22 fell from −0.85 to −1.09 dB at 10 fingers. So the output's damping follows the junction perimeter that the card counts, and fewer fingers remove some of it. We did not trace which element of the card carries that loss.

The final draw therefore keeps 10 fingers and takes the coupling down to 49.8 fF, with drain pads 0.8 um tall and source Metal3 left out of the upper three strap bands (the coupling table above). The whole circuit's stability then comes out as below (`signoff sim signoff/inabsorb.toml stab --corner CORNER`, scratch copies of the final draw). The least mu at every corner lies at 50 GHz, where the gain stage does not set it, because setting both couplings to 30 fF in the ss_cold_hv netlist left it at 1.0070.

| Corner | mu, least from 0.1 to 50 GHz | Least from 6 to 10 GHz |
|---|---|---|
| tt | 1.0058 at 50 GHz | 1.151 at 6.0 GHz |
| ss_hot | 1.0050 at 50 GHz | 1.171 at 6.0 GHz |
| ss_hot_bcs | 1.0069 at 50 GHz | 1.157 at 6.0 GHz |
| ss_cold_hv | 1.0068 at 50 GHz | 1.094 at 8.9 GHz |
| ff_cold_wcs | 1.0050 at 50 GHz | 1.129 at 8.9 GHz |

In the CI run of 748e91d, on the final draw, the stability row gave the same figures at every corner, the chain's five runs took 2334 s of CPU (424 to 493 s each, against 3532 s for the five with 20 fingers) and the whole of CI 194.2 CPU minutes (design note "Cost of CI").

### The tank on the extracted block

With the extracted gain stage in the whole circuit and the primary still at 3.0 nH, the gain's peak moved from about 8.2 GHz to 9 GHz and the gain at 8 GHz rose by about 1.5 dB. The gain stage's schematic with 20 fingers, in a run where every block is on its schematic (`signoff sim signoff/inabsorb.toml sparam --corner tt --samples 0 --schematic`), still peaks at 8.25 GHz with 8.11 dB at 8 GHz. So the move comes from the extraction, not from the finger count. The primary_cap bench, whose cascode sources are ideal sinks, gives the extracted block the design value, so the move is in how the pair's drain node and the 68.6 fF of drain-to-source coupling load the tank in the circuit. We did not take that apart further.

The primary was re-centred on the whole circuit instead, with Ctune kept at the design value of the block's own row. Calibrated sparam runs at tt (`signoff sim signoff/inabsorb.toml sparam --corner tt --samples 0`, scratch copies with the gain stage, input network, core and the schematic blocks of that moment) gave:

| Primary (nH) | Peak of the gain (GHz) | Gain at 8 GHz (dB) |
|---|---|---|
| 3.0 | 9.0 | 9.71 |
| 3.3 | 8.75 | 10.82 |
| 3.6 | 8.35 | 11.71 |
| 3.75 | 8.2 | 12.04 |
| 3.9 | 8.1 | 12.28 |

The primary is now 3.8 nH, which puts the peak near 8.2 GHz as the landed design had it.

With the final 10-finger draw (49.8 fF from drain to source, Ctune 3.56 um) and every block drawn, the same runs gave:

| Primary (nH) | Peak of the gain (GHz) | Gain at 8 GHz (dB) | Least gain from 7 to 9 GHz (dB) |
|---|---|---|---|
| 3.6 | 8.35 | 11.52 | 8.91 |
| 3.8 | 8.15 | 11.91 | 9.60 |
| 4.0 | 8.0 | 12.16 | 10.26 |

The primary stays at 3.8 nH, with the peak about where it was. A larger primary would raise the band's lower edge, but it also raises the load's impedance, and we ran no stability check at 4.0 nH.

The model bench fits the cascode of the configuration it runs on. On the extracted 20-finger block at tt it gave a transfer g of 61.0 mS, 0.20 mS of loss at the drain and 0.48 mS at the source (`signoff sim signoff/inabsorb.toml model --corner tt --samples 0`), and on the final 10-finger block 61.5 mS, 0.35 mS and 0.87 mS (the model run at tt of the CI run of 748e91d). On the schematic's single device of 20 fingers the same bench gave 41 mS, 2.65 mS and 4.27 mS, and with 70 fingers 41.4 mS, 2.70 mS and 4.44 mS. The RF card thus puts far more loss on one device of many fingers than on the same fingers simulated one at a time, and the gain of the drawn block follows from that. The bench takes the cascode from the gain stage cell as the configuration gives it, with side n's drain and source held, and takes Ctune off the drain's capacitance because the model puts Ctune across the primary.

### The three views at the same sizes

With the damped 3.5 nH primary, the three views of the same sizes at tt give the table below. The schematic view is every block on its schematic with `pre_layout=1` and the estimated wire loads of the analog top (`signoff sim signoff/inabsorb.toml BENCH --corner tt --samples 0 --schematic` for sparam, noise and stab on c55a25a). Magic's netlist is the spec check of `signoff run -D pex= signoff/inabsorb.toml --only spec` on the same tree, and the post-layout netlist that of `make test` on it. The peak is the highest point of the sparam bench's sweep, whose grid is 0.25 GHz. A 0.01 GHz sweep of the post-layout netlist put it at 8.08 GHz (design note "Stability on the post-layout netlist").

| At tt, code 11 | Schematic view | Magic's netlist | Post-layout netlist |
|---|---|---|---|
| Gain at 8 GHz (dB) | 8.01 | 9.81 | 10.24 |
| Peak of the gain (GHz, 0.25 GHz grid) | 7.75 | 8.50 | 8.00 |
| s11_band (dB) | -16.11 | -22.89 | -19.21 |
| Noise figure at 8 GHz (dB) | 5.05 | 4.94 | 5.30 |
| Least mu, 0.1 to 50 GHz | 1.0080 | 1.0059 | 1.0066 |

The first step, from the schematic to Magic's netlist, is the card's own estimate of a device's layout parasitics. The schematic runs at `pre_layout=1`, which lengthens the charge and adds overlap, while the extraction carries `pre_layout=0` and its own wiring. The estimate loads the cascodes' drains more than the extraction does, so it pulls the schematic's tank down (a peak at 7.75 GHz against 8.5 GHz) and costs 1.8 dB at 8 GHz. The second step, from Magic's netlist to the post-layout netlist, is the finger grouping. The RF card gives each instance one gate contact and scales its substrate network with the instance's fingers, so the cascode of 10 fingers as one instance has about five times the gate resistance of ten one-finger devices and more substrate loss. That moves the tank's peak back down by about 0.5 GHz, raises the gain at 8 GHz by 0.4 dB and takes 3.7 dB from the in-band match, which is still 9 dB inside its row. The grouping also raises the noise figure by 0.36 dB, and the least mu moves by 0.002 at most between the views.

`make record-views` takes the noise figure and the supply power on the schematic view at the five corners, because the specification names that view for both rows. Its run on c55a25a, beside the drawn figures of `make test` on the same tree (the power at corners other than tt from the 20 MHz runs of `make record-clock`, which run the same power bench):

| Corner | Noise figure, schematic view (dB) | Noise figure, post-layout netlist (dB) | Supply power, schematic view (mW) | Supply power, post-layout netlist (mW) |
|---|---|---|---|---|
| tt | 5.05 | 5.30 | 15.34 | 15.34 |
| ss_hot | 6.07 | 6.39 | 14.03 | 14.03 |
| ss_hot_bcs | 6.02 | 6.30 | 18.68 | 18.68 |
| ss_cold_hv | 4.19 | 4.41 | 18.70 | 18.70 |
| ff_cold_wcs | 4.28 | 4.49 | 13.89 | 13.91 |

On the macro's route loads, `make record-views` on the circuits of 3dd0f19 (the schematic view with the same route loads in the analog top), beside the post-layout figures of the CI run of a2c8280 and the 20 MHz runs of `make record-clock`:

| Corner | Noise figure, schematic view (dB) | Noise figure, post-layout netlist (dB) | Supply power, schematic view (mW) | Supply power, post-layout netlist (mW) |
|---|---|---|---|---|
| tt | 5.73 | 5.92 | 15.33 | 15.20 |
| ss_hot | 6.81 | 7.08 | 14.02 | 13.98 |
| ss_hot_bcs | 6.54 | 6.73 | 18.66 | 18.60 |
| ss_cold_hv | 4.80 | 4.95 | 19.42 | 19.30 |
| ff_cold_wcs | 5.05 | 5.21 | 14.75 | 14.56 |

The schematic view meets 7 dB at every corner, where the post-layout netlist misses it at ss_hot (`signoff/pending`), and the two views' powers differ by up to 0.19 mW, against 0.02 mW before, a difference not traced.

On the sizes of the design note "Margins on the macro's routes", `make record-views` on e305f36, beside the post-layout noise figures of the CI run of 104894d and the post-layout powers of `signoff sim signoff/inabsorb.toml power` at the five corners on ffb7d88:

| Corner | Noise figure, schematic view (dB) | Noise figure, post-layout netlist (dB) | Supply power, schematic view (mW) | Supply power, post-layout netlist (mW) |
|---|---|---|---|---|
| tt | 5.33 | 5.44 | 15.33 | 15.20 |
| ss_hot | 6.42 | 6.61 | 14.03 | 13.98 |
| ss_hot_bcs | 6.05 | 6.14 | 18.67 | 18.60 |
| ss_cold_hv | 4.39 | 4.46 | 19.42 | 19.30 |
| ff_cold_wcs | 4.73 | 4.82 | 14.75 | 14.56 |

Both views now meet 7 dB, and 6.7 dB, at every corner, the schematic view 0.07 to 0.19 dB lower.

Both views meet the 7 dB and 25 mW of the specification at every corner. The power agrees within 0.02 mW, because the calibration sets the same code in both views and the supply current is DC. The noise figure lies 0.2 to 0.3 dB lower on the schematic view.
