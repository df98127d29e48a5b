# Halved transformer coupling no longer lowers the gain at 8 GHz

The planted fault transformer_coupling enters the transformer's coupling as 0.35 in place of 0.7, a slip that the architecture expects gain_8g to catch. With the gain stage drawn it is no longer caught. In the faults check of the CI run of 748e91d (cascodes in 10 fingers) the fault's sparam runs gave 10.08 to 11.56 dB at 8 GHz over the five corners, against the row's 6 dB, and those of 25e410b (20 fingers) 10.25 to 11.99 dB:

| Corner | Gain at 8 GHz, fault (dB) | Least gain from 7 to 9 GHz, fault (dB) | Least gain from 7 to 9 GHz, design (dB) |
|---|---|---|---|
| tt | 10.92 | 4.65 | 9.60 |
| ss_hot | 11.04 | 4.61 | 9.27 |
| ss_hot_bcs | 10.08 | 4.07 | 9.01 |
| ss_cold_hv | 10.43 | 4.48 | 9.71 |
| ff_cold_wcs | 11.56 | 4.99 | 9.89 |

The design's figures in the last column are from the spec check of the same run. The drawn cascodes carry far less substrate loss than the schematic's single device (design note "Gain stage layout"), so the double-tuned load now has a high Q. Halving the coupling then turns the response into a narrow peak near 8.75 GHz (14.5 dB at tt with 10 fingers, 15.3 dB with 20), and 8 GHz lies on its lower skirt with about as much gain as the design gives there. The fault's stability (mu of 1.0018 to 1.0021) and noise figure stayed within their rows in scratch runs of the patched 20-finger tree (`signoff sim signoff/inabsorb.toml stab --samples 0`, and the same for noise).

No row of the specification judged the band's shape, so the project now has its own row gain_band, the least gain from 7 to 9 GHz (the band of s11_band), held to the 6 dB floor of gain_8g. The sparam bench takes it from the same two-port sweep. A second fault entry, transformer_coupling_band, plants the same patch and must fail gain_band. The entry against gain_8g stays in, and its miss is listed in `signoff/pending`.

## Three attempts at catching it on gain_8g

With the coupling halved, the secondary reflects a quarter of the load into the primary, so the primary's parallel resistance rises about fourfold and its band narrows about fourfold. The response then peaks near the primary's own resonance, with more gain there than the design has, and gain_8g can catch the fault only where that resonance lies far enough from 8 GHz. We tried three ways of putting it there without losing gain at 8 GHz. Each was a calibrated `signoff sim signoff/inabsorb.toml sparam --corner tt --samples 0` on a scratch copy of the tree of 13ab53e (cascodes of 20 fingers), with the patch applied and without it.

| Attempt | Design, gain at 8 GHz / least from 7 to 9 GHz (dB) | Fault, gain at 8 GHz / least from 7 to 9 GHz (dB) | Fault's peak |
|---|---|---|---|
| As landed, primary 3.8 nH | 12.13 / 9.67 | 11.23 / 4.66 | 15.3 dB at 8.75 GHz |
| 1. Primary 3.2 nH | 10.47 / 7.49 | 6.66 / 1.93 | 15.2 dB at 9.5 GHz |
| 1. Primary 4.4 nH | 12.46 / 9.82 | 15.15 / 7.75 | 15.2 dB at 8.0 GHz |
| 2. Primary 3.2 nH, 60 fF more across the secondary | 10.68 / 8.41 | 7.67 / 2.88 | 14.1 dB at 9.5 GHz |
| 2. Primary 3.2 nH, 120 fF more across the secondary | 10.25 / 8.86 | 8.38 / 3.80 | 13.0 dB at 9.6 GHz |
| 3. Secondary 0.7 nH | 13.27 / 9.08 | 10.69 / 3.34 | 15.8 dB at 8.75 GHz |
| 3. Secondary 1.4 nH | 10.70 / 9.39 | 10.89 / 5.37 | 14.5 dB at 8.75 GHz |

The first attempt moved the primary's own resonance. A larger primary brings the fault's peak onto 8 GHz, where it gains. A smaller primary puts the peak higher, but even at 3.2 nH the fault keeps 6.66 dB at 8 GHz, and the design's own peak has then moved to 8.75 GHz and lost 1.7 dB at 8 GHz. The second tried to pull the design back to 8 GHz with more capacitance across the secondary while the primary stayed at 3.2 nH. The design's peak came back, but the heavier secondary also broadened the fault's response, and the fault gained at 8 GHz. The third changed the secondary's inductance, which moved the design's gain by up to 1.1 dB but left the fault's peak at 8.75 GHz and its gain at 8 GHz above 10 dB.

So no tuning that keeps the design's peak near 8 GHz takes the fault below 6 dB at 8 GHz. Only a lossier primary would, because a primary whose losses outweigh the reflected load passes less to the secondary as the coupling falls, and that is how the schematic's single cascode device caught it. That would be a weaker design. The entry against gain_8g therefore stays in as a listed miss, and gain_band catches the fault.

## On the damped primary and the post-layout netlist

The primary is now 3.5 nH and damped by the 2.5 kohm Rdamp (design note "Stability on the post-layout netlist"), and every block runs on its post-layout netlist. Rdamp is the lossier primary that the attempts above pointed to, and the fault now loses 0.5 to 2.0 dB at 8 GHz against the design, but it still stays above the 6 dB of gain_8g. In the faults check of `make test` on the tree of c55a25a (8 cores, shared with other runs), the fault's sparam runs and the spec check of the same run gave:

| Corner | Gain at 8 GHz, fault (dB) | Gain at 8 GHz, design (dB) | Least gain from 7 to 9 GHz, design (dB) |
|---|---|---|---|
| tt | 9.04 | 10.24 | 8.45 |
| ss_hot | 8.55 | 9.26 | 7.83 |
| ss_hot_bcs | 7.73 | 9.47 | 7.63 |
| ss_cold_hv | 8.80 | 10.81 | 8.56 |
| ff_cold_wcs | 9.97 | 10.50 | 8.91 |

No further attempt was made on the damped primary, whose size is set by stability and the spread. The entry against gain_8g therefore stays in as a listed miss, and transformer_coupling_band still catches the fault at every corner, with 3.03 to 4.32 dB from 7 to 9 GHz (3.03 dB at ss_hot_bcs) in the same faults check.
