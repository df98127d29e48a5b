# Gain stage layout

The gain stage is drawn by `layout/gain_stage.tcl` (`make build/layout/gain_stage.gds`) from the kit's generators and signed off on its own by `signoff/gain_stage.toml`. It holds the cascodes M2a and M2b, Ctune across the primary and Csec across the secondary. The two cascodes are one cell placed twice, M2b as the mirror image of M2a about the centre line, with dp on the left and dn on the right. Ctune sits on the centre line between the two drain plates, and Csec on the centre line above them. A p+ substrate ring runs round the whole block. The block is 36.76 by 37.32 um (1376.3 um²).

## Cascodes

Each cascode is one device of 20 fingers of 10.5 um at L = 0.13 um, 210 um in all as before. The gate is an AC ground, so we took the fewest fingers that keep the gate resistance at a few ohms. The extraction simulates every RF finger as a device of its own, so the block adds 40 RF devices to a whole-circuit run, where the schematic's 70 fingers a side would have added 140.

The gate resistance was computed from the kit's process specification. Salicided n+ gate poly is 7.0 ohm/sq (6.2 to 7.8), and a Metal1 contact on it is 15 ohm (20 at most). Every finger has one poly contact at each end, and the generator's gate ring joins all heads at both ends. For one cascode:

| Part | Computation | Ohm |
|---|---|---|
| Poly of the fingers | 7.0 · 10.5 / 0.13 = 565 ohm a finger end to end, R/12 when fed from both ends, 20 in parallel | 2.36 |
| Poly contacts | 15 ohm, two a finger in parallel, 20 fingers in parallel | 0.38 |
| Gate ring and feed | bars 0.51 um tall (Metal1 and Metal2 on top, Metal1 below), sides 1 um of Metal1 and Metal2, fed at mid-height from the centre bar | about 0.5 |
| Total | | about 3.2 |

The ring is fed from a Metal1 and Metal2 bar across the centre line, which is a virtual ground for the differential signal, and a Metal2 strap takes it to the vdd port at the bottom edge. Sixteen fingers would give about 4.7 ohm and 24 about 2.5 ohm.

Source and drain strips alternate, with the sources on the 11 outer and even strips. Source strips carry Metal1 to Metal3 over the whole finger, with Via1 and Via2 all along, and leave downward over the lower gate bar into a source plate under the device. Drain strips are Metal1 only and are taken up through a Via1 to Via3 stack at three straps of Metal4 and Metal5, at a sixth, a half and five sixths of the finger, which run out to a drain bus on the outer side. The drain bus rises to a drain plate above the device, which runs to Ctune and out to the xdp port. Drain and source metal therefore meet only on Metal1 and at the short drain pads in the strap bands.

Every path was sized for 12.3 mA a side (code 31 with IREF at 55 uA, 105 C) against the kit's limits for 105 C (Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and 2 mA/um above, TopMetal1 15 mA/um, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 cut, 0.3 mA a contact):

| Path | Drawn | Current | Limit |
|---|---|---|---|
| Inner source strip at the device's lower edge | Metal1 0.26 um, Metal2 and Metal3 0.3 um each | 1.23 mA, of which 0.32 mA on Metal1 and 0.46 mA on each of the others | 0.36 and 0.6 mA |
| Source strip below the device | Metal2 and Metal3, 0.6 um | 1.23 mA | 2.4 mA |
| Contacts of an inner source strip | 31 | 0.04 mA each | 0.3 mA |
| Drain strip between straps | Metal1 0.26 um | 0.13 mA at most | 0.36 mA |
| Drain stack at one strap | 3 cuts each of Via1, Via2 and Via3 | 0.41 mA | 1.2 mA |
| Drain strap | Metal4 and Metal5, 1.3 um | 4.1 mA | 5.2 mA |
| Drain bus | Metal4, Metal5 and TopMetal1, 2.2 um, 104 Via4 and 28 TopVia1 cuts | 12.3 mA | 33 mA on TopMetal1, 39 mA in TopVia1 |
| Source plate | Metal2 to TopMetal1, 6 um tall, 384 Via3, 384 Via4 and 102 TopVia1 cuts | 12.3 mA | over 140 mA at each level |
| Ports dp, xdp | TopMetal1, 15.4 um and 2.4 um wide | 12.3 mA | 36 mA at least |

## Floor plan and ports

| Port | Metal | Where |
|---|---|---|
| dp, dn | TopMetal1 | bottom edge, the full width of each source plate (x from ±1.5 to ±16.9 um) |
| xdp, xdn | TopMetal1 | left and right edges, at the drain plates |
| outp, outn | TopMetal1 | top edge, each side of the centre line (outn reaches it from Csec's bottom plate through Metal5 and TopVia1) |
| vdd | Metal2 | bottom edge, on the centre line between dp and dn |
| vss | Metal1 | the substrate ring, labelled on its left side |

Ctune's top plate is xdp on TopMetal1 and its bottom plate is xdn on Metal5, as the schematic orders them. Both drain plates carry TopMetal1 over Metal5, so the two sides differ only in which plate of Ctune they meet. The extraction shows that difference as 0.17 fF more on xdn to vss and 0.12 fF more on xdn to vdd.

## Capacitance across the primary

The tank was centred on the schematic as it landed, with 70 fingers a side and Ctune 3.6 um square. The primary_cap bench on that schematic, with the new ports, gives 77.694 fF at tt (`signoff sim signoff/gain_stage.toml primary_cap --corner tt --schematic`), and that is the design value. The bench biases each cascode with an ideal 7 mA sink at its source, holds xdp and xdn at VDD from the sources that carry a 1 V differential drive, and loads outp and outn with 50 ohm each. It takes C = Im(Y)/ω at 8 GHz from the differential admittance between xdp and xdn.

The drawn block carries more capacitance on the drains than the schematic, mostly the coupling of the drain to the source and gate metal, so Ctune was re-centred on the extracted block. With Ctune 3.48 um square the extracted block gives 77.683 fF at tt. The schematic with 20 fingers and Ctune 3.48 um gives 79.48 fF at tt, because the extracted devices are simulated one finger each with `pre_layout=0`, which changes the card's charge length and fringe terms.

The row holds the extracted block to 69.925 to 85.463 fF, 0.9 to 1.1 times the design value. In `signoff run signoff/gain_stage.toml`, which ends SIGNOFF PASS:

| Corner | primary_cap (fF) | Differential conductance at 8 GHz (uS) |
|---|---|---|
| tt | 77.683 | −180 |
| ss_hot | 80.601 | −188 |
| ss_hot_bcs | 76.967 | −188 |
| ss_cold_hv | 74.844 | −187 |
| ff_cold_wcs | 78.867 | −183 |

The conductance is printed beside the figure and is not judged. It is negative on the extracted block (+790 uS on the schematic at tt), because the drain-to-source coupling returns current through the cascode's source. The level above sees it as a little less loss across the primary.

## Extracted figures

`signoff extract signoff/gain_stage.toml gain_stage` gives 216.6 fF of wiring capacitance (`gain_stage.wiring_fF`). The largest parts are below, and every dp figure equals its dn mirror within 0.02 fF.

| Between | fF |
|---|---|
| xdp and dp | 68.62 |
| dp and vdd | 12.96 |
| dp and vss | 7.00 |
| xdp and vdd | 4.14 |
| xdp and vss | 3.33 |
| vdd and vss | 17.27 |
| xdp and xdn, besides Ctune | 0.73 |
| outp and outn, besides Csec | 1.08 |

## IR drop

The extraction is capacitance only, so we estimated the drop on a scratch copy of the configuration with `parasitics = "rc"` (not part of the project), with the kit's typical sheet, via and contact resistances from Magic's extraction deck (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut, 17 ohm a diffusion contact). With 8.6 mA a side at 105 C, the highest calibrated current, a DC run put the cascodes' source terminals 1.7 to 2.7 mV above the dp port, and their drain terminals 4.9 to 5.4 mV below the xdp port. About 0.5 mV of the source figure is the diffusion contacts. The source plate's three via levels take about 0.8 mV, because a source plate of 12 um instead of 6 um lowered the figure by 0.4 mV. The rest is the strips, where Magic puts each finger's current in at one point, so the distributed drop is lower than it shows. The source side counts against the 3 mV from the cascode gates' VDD tie to the Ls pins, and the drain side only against the cascode's own VDS, which is about 0.66 V in the primary_cap bench at tt and at ss_hot.

## Design runs that failed

| Run | Failure | Cause | Fix |
|---|---|---|---|
| First draw | LVS: dp, dn, xdp, xdn and vdd shorted | The gate bars were widened from the bounding box of every poly contact, which spans both heads, so one Metal1 box covered the device | Each bar is drawn from its own head |
| Strips stacked to Metal4 | xdp to dp coupling 149 fF a side (70 fF with Metal1 and Metal2 only, 108 fF to Metal3) | Every strip level adds about 40 fF of side coupling between drain and source strips, whatever the finger count | Drains left at Metal1 and taken up at straps |
| Six alternating straps | Coupling down to 59 fF, and 46 fF with 0.6 um gaps, but 3.6 to 5.2 mV of source drop at 8.6 mA in the scratch rc run | Each source strip reached its straps through only three Via1 and three Via2 cuts at each crossing | Sources as full strips down to the source plate, which took the drop to 1.7 to 2.7 mV for 68.6 fF of coupling |
| DRC | M1.e, 4 markers | The generator leaves its gate ring sides 0.2 um from the end strips, and a run of over 1 um beside a strip needs 0.22 um | The inner part of each ring side is erased and drawn again 0.24 um from the strip |
| DRC | TV1.a and TV1.b, 8 markers each | The drain plate's TopVia1 area in the top cell overlapped the drain bus's in the cascode cell, and the two cut grids clashed | The plate starts at the bus's inner edge |

## Changes to the schematic

`circuits/gain_stage.sp` now has XM2a and XM2b at `w=210u l=0.13u ng=20 rfmode=1` (from `ng=70`) and XCtune at `w=3.48u l=3.48u` (from 3.6 um). Ports, their order and net names are unchanged.

## CPU time

A full `taskset -c 6,7 signoff run signoff/gain_stage.toml` (DRC, LVS, extraction, LEF and the row at five corners) took 45 s of CPU and 29 s of wall time.

## Finger count against CPU time

Fewer fingers would cut the whole circuit's run time, because every extracted RF finger is a device of its own in every AC, noise and tone run. We measured the chain at ss_hot (`signoff sim signoff/inabsorb.toml chain --corner ss_hot`, CPU time from the run's `chain.cpu`) with only the gain stage drawn besides the core. The 20- and 10-finger runs went side by side on one core each, on scratch copies of the project built from the same sources. The 20-finger run used a first draw of the block (59 fF of drain-to-source coupling where the final draw has 68.6 fF).

| Cascodes | RF devices in the gain stage | Chain CPU at ss_hot (s) | Gain of the 8 GHz tone (dB) |
|---|---|---|---|
| schematic, one device of 70 fingers a side | 2 | 414.6 | 7.30 |
| drawn, 20 fingers of 10.5 um | 40 | 684.6 | 9.32 |
| drawn, 10 fingers of 21 um | 20 | 518.5 | 9.20 |

The schematic run is from a quieter moment of the machine and is not side by side with the others. A calibrated sparam run at ss_hot with the first draw took 69.7 s of CPU, against 68.3 s for a run at tt with the schematic cascodes earlier on the same machine, because its calibration transient runs every device on the plain card and its two-port is short. Ten fingers would save about a quarter of the chain's time for 0.1 dB of gain and about 10 ohm of gate resistance, but each inner source strip would then carry 2.46 mA at 12.3 mA a side, against 0.36 mA on its Metal1 and 0.6 mA on each of Metal2 and Metal3 (the table above). Even at the highest calibrated current (8.6 mA a side) it would carry 1.72 mA and overload the strips. So the electromigration of the source strips sets the finger count at 20, not the gate resistance. The chain's extra cost is counted in the CI table of the design note "Cost of CI".

## The tank on the extracted block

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

The model bench fits the cascode of the configuration it runs on. On the extracted block at tt it gives a transfer g of 61.0 mS, 0.20 mS of loss at the drain and 0.48 mS at the source (`signoff sim signoff/inabsorb.toml model --corner tt --samples 0`). On the schematic's single device of 20 fingers the same bench gave 41 mS, 2.65 mS and 4.27 mS, and with 70 fingers 41.4 mS, 2.70 mS and 4.44 mS. The RF card thus puts far more loss on one device of many fingers than on the same fingers simulated one at a time, and the gain of the drawn block follows from that. The bench takes the cascode from the gain stage cell as the configuration gives it, with side n's drain and source held, and takes Ctune off the drain's capacitance because the model puts Ctune across the primary.
