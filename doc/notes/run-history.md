# Runs behind the figures

The README's table gives each row at the five corners, and this note keeps what lies behind it: which device and corner bound each figure, the records that the table does not show, and the runs that made them with their times. Unless a paragraph names another run, its figures come from `make test` on the tree of c55a25a, where every block is simulated from its post-layout netlist, one device per drawn instance (design note "Post-layout netlists").

## Drawn blocks against the schematics

This section is the record of the sizes of 748e91d (3.8 nH primary, no damping resistor), simulated from Magic's netlist. Before every block was drawn, only the core was simulated from its extraction, with the cascodes at 70 fingers a side, Ctune 3.6 um square and a 3.0 nH primary. Those figures are from `.ci/run` on a clean clone of a1404ed, which the CI runs of 7684495 and 1b54c40 gave again within the tolerances of the design note "Cost of CI". The drawn blocks and their re-centred tank (10 fingers a side, Ctune 3.56 um, 3.8 nH, design note "Gain stage layout") give:

| Corner | Code | Gain (dB) | s11_band (dB) | s11_wide (dB) | s11_ultra (dB) | NF (dB) | mu | Least headroom (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, drawn | 11 | 11.913 | -22.60 | -20.91 | -18.45 | 4.87 | 1.0058 | 186.9 |
| tt, schematic blocks | 11 | 8.199 | -18.92 | -18.92 | -18.92 | 5.14 | 1.0082 | 192.7 |
| ss_hot, drawn | 13 | 11.014 | -20.60 | -20.53 | -19.79 | 5.87 | 1.0050 | 103.5 |
| ss_hot, schematic blocks | 13 | 7.327 | -17.44 | -17.44 | -17.44 | 6.23 | 1.0069 | 105.3 |
| ss_hot_bcs, drawn | 21 | 11.508 | -22.81 | -19.46 | -17.36 | 5.78 | 1.0069 | 84.6 |
| ss_hot_bcs, schematic blocks | 21 | 7.550 | -19.74 | -19.74 | -19.74 | 6.17 | 1.0100 | 72.2 |
| ss_cold_hv, drawn | 14 | 12.595 | -22.25 | -18.36 | -16.51 | 4.01 | 1.0068 | 189.1 |
| ss_cold_hv, schematic blocks | 14 | 9.000 | -19.81 | -19.81 | -19.81 | 4.23 | 1.0099 | 188.2 |
| ff_cold_wcs, drawn | 6 | 11.945 | -21.13 | -21.13 | -21.13 | 4.13 | 1.0050 | 289.2 |
| ff_cold_wcs, schematic blocks | 6 | 8.178 | -17.39 | -17.39 | -17.39 | 4.38 | 1.0070 | 288.7 |

Every code is unchanged. The gain spreads by 1.58 dB over the corners and 1.83 dB over corners and mismatch, against 1.67 and 1.87 dB before. The headroom in this table is the nominal draw's. Over the seeds the least is 77.7 mV (a DAC bit-0 unit at ss_hot_bcs, seed 7), against 54.8 mV on the pair before. About 1.5 dB of the gain's rise came with the extracted gain stage at 3.0 nH, whose cascodes carry far less of the RF card's substrate loss than the schematic's single device of many fingers, and the rest with the primary re-centred at 3.8 nH for the peak near 8.2 GHz. With the cascodes at 10 fingers and 49.8 fF from drain to source the peak sits near 8.15 GHz, and the gain is 0.13 to 0.26 dB below the 20-finger draw's (CI run of dcfa875).

## Corners, headroom and spread

The device with the least headroom is a DAC bit-0 unit at tt and ss_hot_bcs, the base cascode Mc_base of the DAC at ss_hot, a bit-3 unit at ss_cold_hv and a bit-2 unit at ff_cold_wcs (nominal draws), and over the seeds a DAC bit-0 unit at ss_hot_bcs with seed 8 (75.7 mV). At the reset code the gain spreads by 2.86 dB, so calibration takes out almost half of it. With the gm target held against rppd, the pair's gm follows the rppd corner of Rs by about ±10%, and the damping resistor, an rppd as well, lowers the load where a best-case rppd raises the gm. That, temperature and supply are most of what remains (`doc/notes/calibration-five-corners.md`). A fast part at 105 C and 1.08 V, which no locked corner holds, calibrates to 9.36 dB as the far end of ff_cold_wcs in the drift bench, above ss_hot's 9.26 dB.

## Reference current range

`make record-range` runs the sparam bench with IREF at 45 and 55 uA at every corner and seed. In its run on c55a25a, the tree of the README's table, every one of the 110 calibrations landed within codes 3 to 28:

| Corner | Codes at 45 uA | Codes at 50 uA (`make test` on c55a25a) | Codes at 55 uA | Least headroom at 45 or 55 uA (mV) |
|---|---|---|---|---|
| tt | 12 to 14 | 10 to 12 | 8 to 10 | 154.1, a DAC bit-0 unit |
| ss_hot | 14 to 16 | 12 to 14 | 10 to 12 | 57.3, Mpy of the cascode bias |
| ss_hot_bcs | 23 to 26 | 20 to 23 | 17 to 20 | 58.0, a DAC bit-0 unit |
| ss_cold_hv | 15 to 17 | 12 to 15 | 11 to 13 | 159.7, a DAC bit-4 unit |
| ff_cold_wcs | 6 to 8 | 5 to 7 | 4 to 5 | 246.2, a DAC bit-0 unit |

The lowest code is 4, at ff_cold_wcs with IREF 10% high, and the highest 26, at ss_hot_bcs with IREF 10% low. The gain stays within 9.09 to 10.92 dB over all of them, inside the range of `make test` (9.09 to 10.91 dB over corners and seeds at 50 uA) but for 0.01 dB at ss_cold_hv with IREF high. `make record-replica` found codes from a static search of every code on earlier sizes, which agreed with the record of those sizes within one code (`doc/notes/replica-sweep.md`).

On the macro's route loads, `make record-range` on the circuits of 3dd0f19 (51 minutes of wall time beside other records) landed all 110 calibrations within codes 3 to 26:

| Corner | Codes at 45 uA | Codes at 50 uA (the run of 3dd0f19) | Codes at 55 uA | Least headroom at 45 or 55 uA (mV) |
|---|---|---|---|---|
| tt | 11 to 14 | 9 to 12 | 8 to 10 | 149.7, a DAC bit-1 unit |
| ss_hot | 13 to 16 | 11 to 14 | 10 to 12 | 53.0, Mpy of the cascode bias |
| ss_hot_bcs | 23 to 26 | 20 to 23 | 17 to 20 | 52.9, a DAC bit-0 unit |
| ss_cold_hv | 14 to 17 | 12 to 15 | 10 to 13 | 139.0, a DAC bit-0 unit |
| ff_cold_wcs | 6 to 8 | 4 to 7 | 3 to 5 | 237.2, a DAC base unit |

The lowest code is 3, at ff_cold_wcs with IREF 10% high, at the bottom of the planned range, and the highest 26. The gain stays within 10.02 to 12.43 dB over all of them, inside the range of 10.03 to 12.46 dB over corners and seeds at 50 uA but for 0.01 dB at ss_hot.

With the cascodes in three instances, `make record-range RANGE_JOBS=6` on e84ba39 (458 s of wall time beside the im3 trace record) landed all 110 calibrations within codes 4 to 25, and failed on one figure:

| Corner | Codes at 45 uA | Codes at 55 uA | Gain over both (dB) | Least headroom at 45 or 55 uA (mV) |
|---|---|---|---|---|
| tt | 12 to 14 | 9 to 10 | 10.92 to 11.21 | 154.2, a DAC base unit |
| ss_hot | 14 to 16 | 10 to 11 | 9.92 to 10.06 | 52.0, Mpy of the cascode bias (55 uA, seed 4) |
| ss_hot_bcs | 24 to 25 | 18 to 19 | 10.42 to 10.49 | 60.8, a DAC base unit |
| ss_cold_hv | 15 to 17 | 11 to 12 | 11.44 to 11.62 | 149.6, a DAC bit-0 unit |
| ff_cold_wcs | 7 to 8 | 4 to 5 | 11.03 to 11.45 | 243.3, a DAC base unit |

The headroom row is missed at ss_hot with IREF 10% high on one seed, by the DAC's cascode-bias PMOS Mpy at 52.0 mV, so the target ends with an error after its table. The record ran while that row held 55.30 mV for every device, and 52.0 mV also misses by 0.85 mV the 52.85 mV that the row holds now, which CI takes at 50 uA. The bias and the DAC did not change, and the same device gave 53.0 mV before. The seeds' draws follow the order of the instances, which the gain stage's six cascodes and missing Ctune changed, so each seed now draws another sample of the DAC, which is the likely cause; it was not traced further. The gain stays within 9.92 to 11.62 dB over all 110, inside the range of 9.92 to 11.62 dB over corners and seeds at 50 uA.

On the re-centred sizes, `make record-range RANGE_JOBS=2` on 76a5bfb (36 minutes of wall time beside other records) landed all 110 calibrations on the same codes as the table above, with the same least headroom at every corner and IREF, because the search's circuits and the DAC did not change. The gain stays within 10.15 to 12.02 dB over all of them (10.15 at ss_hot with 45 uA, 12.02 at ss_cold_hv with 45 uA), inside the range of 10.16 to 12.06 dB over corners and seeds at 50 uA of the CI run of 104894d but for 0.01 dB at ss_hot. The least headroom, 52.9 mV at ss_hot_bcs with 45 uA, lies 0.05 mV above the headroom row's 52.85 mV, which the row holds at 50 uA.

## Drawn blocks

Each block is signed off on its own configuration in the same run, on its post-layout netlist, at the five corners, with DRC, LVS, extraction (capacitance only), its LEF and one row on the block alone. Sizes are those that each layout script prints, and area and wiring are signoff's `BLOCK.area_um2` and `BLOCK.wiring_fF`.

| Block | Size (um) | Area (um²) | Wiring (fF) | Own row | Worst figure over the corners |
|---|---|---|---|---|---|
| core | 51.06 x 91.45 | 4671 | 889.6 | pair-to-replica gm ratio within ±4% at 3σ | -3.62% at ff_cold_wcs |
| input_network | 31.08 x 36.39 | 1135 | 31.7 | added capacitance at each coil port, VB | 7.15 fF a port (at most 11.2), 0 fF apart, VB 1140.6 fF (at most 1200) |
| gain_stage | 29.56 x 51.14 | 1517 | 198.4 | capacitance across the primary within 10% of 77.7 fF | 74.08 fF at ss_cold_hv (69.9 to 85.5) |
| bias_dac | 82.06 x 67.43 | 5540 | 351.7 | least step of Mb's current, share of the mean step | 66.8% at ff_cold_wcs (above 0) |
| gm_sensor | 59.28 x 115.48 | 6856 | 529.5 | mirror ratio error within ±3% at 3σ | 2.80% at ff_cold_wcs |
| strongarm | 19.70 x 24.90 | 493 | 112.8 | input offset within ±6 mV at 3σ | -2.70 mV at ss_cold_hv |
| logic_io | 54.37 x 10.64 | 580 | 114.4 | every output within 10% of its rail 2 ns after its input edge | 1.144 ns at ss_hot |

The pair's gate nets carry 30.55 fF of wiring each in the core (`signoff extract signoff/core.toml core`), equal within 0.01 fF. The drain and source trunks are 4.5 um of Metal5, rated 9 mA at the kit's 2 mA/um for 105 C. The cascodes' drain and source paths are rated for 12.3 mA a side (design note "Gain stage layout"), and the macro that joins the blocks is still to come.

## Held code and the absorbing input

After DONE the code is held, so the gain moves with the die. Calibrated at any point and then held, the gain stays within the calibrated range of 9.26 to 10.81 dB of the five corners while the die stays within 40 C and 0.06 V of where it was calibrated. The drift bench in the same run gives 9.50 to 10.68 dB at the window's edges and corners over the five corners, which leaves 0.236 dB to the bottom of that range and 0.131 dB to its top, and 8.36 to 11.39 dB at the far ends of both ranges. `make record-drift` on the same tree is in `doc/notes/drift-window.md`. With the resistive branch removed and the gates biased through 10 kohm, the input reflection from 0.5 to 16 GHz is -0.10 dB at tt (the noabs bench), against -19.2 dB with it.

## Logic and model

The calibration logic passes its own testbench (1696 checks, 0 failed) and reset test (0 unknown output bits) in Icarus, and the stock OpenROAD flow routes it with no violation, with a worst slack of 0.397 ns at the slow Liberty corner and 0.136 ns at the fast one under a 5% derate (`doc/notes/logic-signoff.md`). The model reads 0.149 to 0.247 dB above the transistors at 8 GHz at every corner, with its cascode fitted on the gain stage's post-layout netlist and the damping resistor counted across the primary (`doc/notes/model.md`).

## Sign-off and simulator settings

In that run the core and the six blocks ended SIGNOFF PASS on their own configurations, with the open-DAC-unit fault caught in the core's. `signoff/inabsorb.toml` met every row and goal and ended SIGNOFF OPEN, because of its planted faults swapped_comparator (planted in the sensor's schematic and layout alike), search_never_clears and transformer_coupling_band were caught and transformer_coupling was not: the halved coupling keeps the gain at 8 GHz at 7.73 to 9.97 dB on the damped primary, which `signoff/pending` lists (design note "Halved transformer coupling no longer lowers the gain at 8 GHz"). Every calibration transient puts 10 Gohm from every node to ground, which let one mismatch seed's supply ramp converge (`doc/notes/ramp-timestep.md`), and places a breakpoint 10 ps after every logic input edge that moves the logic's outputs (design note "Time reversal in the calibration transient"). The benches take their figures from ngspice's own sp, noise and meas analyses (`doc/notes/ngspice-analyses.md`).

## CI time

`.ci/run` on a clean clone of 917f355 with an empty HOME, alone on eight cores, gave every figure of this note's run again and took 20 min 37 s of wall time and 108.4 CPU minutes (6367 s user and 138 s system), with its bench runs summing to 5499 s, a chain run 177 to 198 s of CPU and a calibrated sparam run 36 to 50 s. `.ci/run` on a clean clone of d6e17b5 gave every figure again in 19 min 47 s and 105.0 CPU minutes. Both miss the 100 CPU minutes set for the post-layout netlists, as `signoff/pending` lists (design note "Cost of CI", section "Post-layout netlists"). `make test` on the tree of c55a25a, on eight cores shared with a run of the whole circuit on Magic's netlist and two records, took 20 min 20 s of wall time and 85.8 CPU minutes (5045 s user and 106 s system). Its bench runs sum to 4328 s, a chain run took 143 to 158 s of CPU and a calibrated sparam run 23 to 44 s (design note "Cost of CI", section "Post-layout netlists"). The runs before are below.

`.ci/run` on a clean clone of dcfa875 with an empty HOME, alone on eight cores, took 44 min 52 s of wall time and 253.7 CPU minutes (15050 s user and 173 s system). Its spec check of `signoff/inabsorb.toml` took 1766 s and its faults check 709 s, and the bench runs sum to 14208 s (`tclsh records/ci_record.tcl cpu` on its folders). In that run a chain run took 688 to 854 s of CPU on one thread and a calibrated sparam run 80 to 113 s. `.ci/run` on a clean clone of c1e15e8, whose chain runs at trtol 1 over the comparator's decisions alone and whose other changes leave every GDS and run as it was, took 39 min 25 s and 231.6 CPU minutes (13736 s user and 158 s system), with its bench runs summing to 12932 s, every figure the same and only the chain's DONE at ss_hot moved by 0.1 ns. Both are over the 220 CPU minutes that CI may take, and the design note "Cost of CI" gives the cause and the cuts made. `.ci/run` on a clean clone of 748e91d, with the cascodes at 10 fingers, alone on eight cores, took 32 min 12 s and 194.2 CPU minutes (11511 s user and 143 s system), within the 220. Its spec check of `signoff/inabsorb.toml` took 1274 s and its faults check 466 s, its bench runs sum to 10756 s, a chain run took 424 to 493 s of CPU and a calibrated sparam run 65 to 91 s. The runs before the blocks were drawn are below.

The calibration transients of the command benches put the pair and cascodes on the kit's plain card, with the trapezoidal rule at reltol=1e-3, xmu=0.45 and a 5 ns step limit (`doc/notes/comparator-decision-timestep.md`), and the chain run keeps the RF card with the trapezoidal rule at reltol=3e-4, a breakpoint where its 4.5 ns tone starts (`doc/notes/chain-tone-window.md`). `.ci/run` on that clean clone, on eight cores, took 32 min 28 s of wall time and 185 CPU minutes, of which the spec check of `signoff/inabsorb.toml` took 1374 s and its faults check 505 s. In that run a chain run took 8.3 to 9.3 minutes of wall time on one thread, a drift run 4.2 to 5.1 minutes, a model run 129 to 151 s and a calibrated sparam run 63 to 107 s. `make record-range` took 50 minutes of wall time and 151 CPU minutes, beside another CI run on the same machine. `.ci/run` on a clean clone of 52c3daf, whose changes after 92f2b14 are in the documents and one comment of `layout/core.tcl`, gave the same value for every row, corner and seed, with both configurations at SIGNOFF PASS, in 34 min 37 s of wall time and 202 CPU minutes.

`.ci/run` on a clean clone of a1404ed took 31 min 33 s of wall time and 170.9 CPU minutes, beside other runs for about its first half. After the cuts of the design note "Cost of CI", `.ci/run` on a clean clone of b2188f8, alone on eight cores, took 26 min 19 s and 159.4 CPU minutes, of which the spec check of `signoff/inabsorb.toml` took 1183 s and its faults check 329 s. In that run a chain run took 393 to 435 s of CPU on one thread, a drift run 161 to 213 s, a model run 133 to 154 s and a calibrated sparam run 56 to 95 s. `.ci/run` on a clean clone of 7684495, alone on eight cores, took 24 min 54 s and 143.8 CPU minutes, with both configurations at SIGNOFF PASS. The CPU time of every run before and after the cuts is in `doc/notes/ci-cost-cpu-before.txt` and `doc/notes/ci-cost-cpu-after.txt`.

## Passive mixer

The mixer's rows come from `.ci/run` on 96778fc at the five corners (design note "Passive mixer"). The im3 cases on the model with one LO phase loaded by 20 fF come from `signoff sim signoff/inabsorb.toml im3 --corner tt --samples 0` on b8e82a5, and the cases on the transistors from `make record-im3 IM3_CORNERS=tt` and `IM3_CORNERS=ss_hot` on the same tree, twelve folders at once, each 3775 to 4381 s of CPU. Both record targets failed in the bench's report after every folder had finished its runs, and the figures of cases 2 and 3 were read from the runs' logs (design note "Mixing-product cases behind the mixer", section "Results on the transistors"). The runs of eaa31f9 and ed84bce, before the load, read only floors (design note "A symmetric ring puts no even-LO product at its IF"). `make record-model` on 1572dbd gave the model's records on its cut-off law (design note "Verilog-A model"), and `make record-p1db` on 7749d7f, whose model is that of 96778fc, gave the transistors' compression at tt and ss_hot.

## Modes

The track bench's rows and the sensor's kick come from `.ci/run` on a clean clone of e4c8455 at the five corners. It ended with inabsorb at SIGNOFF OPEN on model_s11, vb_kick_mv and the transformer_coupling fault, and every block configuration at SIGNOFF PASS, in 33 min 24 s and 146.7 CPU minutes alone on eight cores. The run of a435df2 before it gave the same figure in every row, in 38 min 23 s and 146.6 CPU minutes on cores shared for about 15 minutes with `make record-track`. Every figure of the amplifier and the mixer equals that of 021d8d5, and the flow's slacks moved with the new logic (0.396 and 0.139 ns). `make record-track` on 1f94b21 ran its five folders at once, 320 to 372 s of CPU each (design note "Tracking and override in the calibration logic"). The logic's testbench runs 2788 checks at the product's interval, and the flow's figures are those of the design note "Sign-off of the calibration logic".

## Isolated VB

The README's table comes from `.ci/run` on a clean clone of 34d0fcd, the first run with Mb and the replicas on VS, the pair's bias VB tied to VS through Riso and the core's shield drawn. It ended with inabsorb at SIGNOFF OPEN on model_s11 and the transformer_coupling fault alone, and every other configuration at SIGNOFF PASS. Against e4c8455 the codes are the same at every corner and seed, the gain at 8 GHz moved by at most 0.01 dB, the reflection, noise figure and stability rows by at most 0.1 dB, 0.01 dB and 0.0001, and the least headroom over the seeds fell from 75.7 to 73.9 mV at ss_hot_bcs. The row vb_kick_mv is met at 0.21 to 0.35 mV. The whole circuit's tone reads 0.6 dB lower than before, because its transient now damps the trapezoidal rule (design note "Simulating the isolated VB").

The records that the datasheet cites were run on the same netlists: `make record-track-tone` (0.026 dB), `make record-drift` and `make record-model` on the benches of 9ed4ad1, and `make record-track`, `record-clock`, `record-p1db` and `record-range` on those of 775d23d with 10 Gohm from every node to ground in their held-code decks, a line taken out again before 9ed4ad1. Every code and window of those records is the one of the records before, and the transistors' compression moved from -7.63 and -7.24 dBm to -7.66 and -7.26 dBm at tt and ss_hot. `make record-im3` was not run again (`signoff/pending`).

## Input ladder

The README's table comes from `.ci/run` on a clean clone of 2e48c74, the first run with the input ladder (design note "Input ladder"). It ended with inabsorb at SIGNOFF OPEN on the transformer_coupling fault alone and every other configuration at SIGNOFF PASS, in 10 min 50 s and 61.6 CPU minutes alone on eight cores. Against 34d0fcd the codes are the same at every corner and seed within one code, the gain at 8 GHz rose by 1.28 to 1.79 dB, the in-band match fell by 2.3 to 3.2 dB to -14.5 dB or better, the noise figure rose by 0.28 to 0.59 dB, μ moved by at most 0.0004, and the least headroom over the seeds rose from 73.9 to 76.3 mV at ss_hot_bcs. model_s11 is met at every corner (0.0223 to 0.0232) and left the pending list. The run of 16d1aac before it failed conventional_s11_8g (+0.49 dB), because the twin's unused ladder coils took ngspice's 1e-12 ohm, and the coil model's loss now has a floor of 1 mohm.

The records that the datasheet cites were run on the ladder's circuits: `make record-model` on 93b0727, `make record-p1db` on 6a4226b, `make record-track` on 93b0727, `make record-track-tone`, `record-clock` and `record-drift` on e7c16ca, and `make record-range` on 2e48c74, whose 110 calibrations at IREF 45 and 55 uA landed on codes 3 to 26. `make record-im3` ran its absorptive folders at tt with each LO phase and at ss_hot on 1316ec9 and 93b0727, and its twin's folders on 9495323 after the coil model's floor, the twin at tt with phase n by hand from the record's decks (design note "Mixing-product cases behind the mixer"). The trace of the lines at the pins, `make record-im3-trace`, ran on 44a93ad, the single series section. `.ci/run` on a clean clone of 6ee0f36 gave the same figure in every row, with the same verdicts.

## The IP macro

The README's table comes from `.ci/run` on a clean clone of a2c8280, the first run whose analog top takes its route loads from the macro's extraction (design note "The IP macro"). It ended with inabsorb at SIGNOFF OPEN on the noise figure at ss_hot and the transformer_coupling fault, both in `signoff/pending`, and the macro, the core and the six blocks at SIGNOFF PASS, with 649 of 649 unit tests, in 17 min 46 s and 74.3 CPU minutes (4331 s user and 128 s system) with an empty HOME, on eight cores shared for its first 14 minutes with `make record-track-tone` and `record-views`. Every figure of the whole circuit is the one of `signoff run signoff/inabsorb.toml --only spec,goals` on 3dd0f19. The macro's function row gave DONE and 10.77 dB at tt in 84.8 s of CPU, and the gate-level run no failed check or unknown output. Against the run of 2e48c74 on the estimated loads, the codes are the same at every corner and seed, the gain at 8 GHz fell by 0.27 to 0.33 dB, the in-band match improved by 1.4 to 3.3 dB to -16.2 dB or better, the worst reflection to 40 GHz rose by up to 0.7 dB (to -11.4 dB at the worst), the noise figure rose by 0.13 to 0.17 dB (7.08 dB at ss_hot, `signoff/pending`), μ fell by at most 0.0002, the headroom stayed as it was to 0.1 mV, the spread over corners and mismatch rose from 2.38 to 2.44 dB, and the model's gain error rose from 0.27 to 0.35 dB to 0.30 to 0.46 dB. The same figures came from `signoff run signoff/inabsorb.toml --only spec,goals` on 3dd0f19, whose circuits are those of a2c8280.

The records were run on the circuits of 3dd0f19, side by side on a machine shared with each other and with the CI run: `make record-model`, `record-drift`, `record-p1db`, `record-range`, `record-mismatch`, `record-driver-load`, `record-clock`, `record-track`, `record-track-tone`, `record-views` and `record-im3` (the last with IM3_SETS="tt:1:n:6 tt:2:p:6 ss_hot:1:n:6", every folder at once). `record-clock` failed on ss_cold_hv at 26.7 MHz and `record-track` on a simulator stop at ff_cold_wcs (`signoff/pending`). `record-calibration-card`, `record-replica`, `record-im3-trace` and `record-cost` were not run on these loads. `.ci/run` on a clean clone of 38baefb, alone on eight cores, gave the same figure in every row in 17 min 25 s and 76.9 CPU minutes.

## Margins on the macro's routes

The README's table and the datasheet's figures and curves come from `.ci/run` on a clean clone of 104894d with an empty HOME, the first run on the sizes of the design note "Margins on the macro's routes" with the override window. It ended with exit 0, inabsorb at SIGNOFF OPEN on stability_code31_gate_margin and the transformer_coupling fault, both in `signoff/pending`, every goal met (nf_margin_db 6.606 dB, gain_spread_margin_db 1.901 dB), and the macro, the core and the six blocks at SIGNOFF PASS. It ran on eight cores shared for its whole length with the im3, drift and track records, so its 73 min 44 s and 165 CPU minutes (9722 s user and 193 s system) measure that load, not CI: its bench runs sum to 8066 s, where the same benches took 3547 s alone on a2c8280, and an unchanged bench such as noabs took 45.7 s against 22.6 s. The chain's tone at tt is 11.34 dB against the two-port's 11.37 dB at the same code, and the macro's function row 11.34 dB.

The records ran side by side on a machine shared with each other, with the CI run above and with the runs of the work itself. `make record-model`, `record-drift`, `record-p1db`, `record-clock`, `record-views` and `record-im3` ran on e305f36, whose circuits are those of the CI run but for the override window and the route loads of the logic's interface nets and VDD, which the logic's rebuild moved by at most 3.7 fF and 33 fF and which carry no signal of these records. `record-track`, `record-track-tone` and `record-driver-load` ran on 3fd59f4, with the override window, the undamped chain and the tracking transient at reltol=5e-4. `record-p1db` failed on a time-out of its tt folder under that load and was run again alone at tt, `record-clock` failed as before on ss_cold_hv at 26.7 MHz (`signoff/pending`), and `record-im3` ran only in part (`signoff/pending`, row records:not_rerun). `record-mismatch` ran afterwards on 12f893c alone on the machine (design note "Fifty mismatch seeds of the calibrated gain"). `record-range`, `record-calibration-card`, `record-replica`, `record-im3-trace` and `record-cost` were not run on these sizes.

`.ci/run` on a clean clone of bcd020f, whose changes after 104894d are the tracking transient's tolerance and documents, gave the same figure in every row and the same verdicts, with 665 of 665 unit tests, in 49 min 16 s and 159.1 CPU minutes on a machine shared with the im3 record (design note "Cost of CI", section "Margins on the macro's routes"). The later commits change only documents and the pending list's text.

The records not yet run on these sizes then ran on 76a5bfb and d1ff174, whose circuits are those of 104894d, side by side on the otherwise idle machine: `make record-range` (RANGE_JOBS=2), `make record-replica` (REPLICA_JOBS=4, after its decks moved to 10 Gohm from every node, design note "Replica gm sweep and DAC range", section "On the re-centred sizes"), the parts of `make record-calibration-card` with two jobs (design note "Calibration transient on the plain card", section "On the re-centred sizes"), `make record-im3-trace` (after its decks stopped saving the model's nodes, design note "Trace decks that saved the model's nodes") and the three folders of `make record-im3` left at tt with phase p. The parts of `make record-cost` ran on the folders of the CI run below (design note "Cost of CI", section "Margins on the macro's routes"). Every record target has now run on the re-centred sizes.

The README's table and the datasheet's figures come from `.ci/run` on a clean clone of e052ca5 with an empty HOME, alone on eight cores, which gave the same figure in every row as 104894d and the same verdicts in 28 min 40 s and 131.4 CPU minutes. `signoff run --release` then ran on every configuration in the same clone, one after another: the macro, the core and the six blocks ended SIGNOFF PASS, and the whole circuit SIGNOFF FAIL, because a release allows no open item: its spec check failed on stability_code31_gate_margin alone (0.718 at ff_cold_wcs) and its faults check on transformer_coupling alone, the two items of `signoff/pending`, with every goal met and every other figure equal to the CI run's (24 min of wall time and 136 CPU minutes). The datasheet's curves drawn again from those folders are the same, byte for byte, as those drawn from the run of 104894d.

`.ci/run` on a clean clone of 1771e87, whose decks are those of e052ca5, gave the same figure in every row and the same verdicts with 668 of 668 unit tests, in 34 min 15 s and 159.8 CPU minutes alone on eight cores, every bench 1.1 to 1.4 times as long as an hour before (design note "Cost of CI", section "Margins on the macro's routes", and the row ci:cost of `signoff/pending`). The later commits change only documents and the pending list.

## Cost of CI at its causes, and the drawn mixer

The cuts of design note "Cost of CI" (section "Where the wall time went, and the cuts on it") and the drawn mixer change no circuit of the amplifier. `.ci/run` on a clean clone of 33268d8 gave the same figure in every row as e052ca5 in 27 min 32 s and 132.0 CPU minutes on a machine shared with the mixer's drawing, and on a clean clone of c2ef253, alone on eight cores with an empty HOME, in 25 min 41 s and 145.1 CPU minutes, with 700 of 700 unit tests and SIGNOFF PASS on the mixer, the macro, the core and the six blocks, and on a clean clone of 33d556e, whose decks are the same, in 20 min 40 s and 118.8 CPU minutes half an hour later. The whole circuit ends SIGNOFF OPEN on the two items of `signoff/pending` as before. That run also printed the im3 cases on the model against the zero-reflection termination, the figures of the datasheet's section "Use behind a passive mixer", and the mixer's own row on its post-layout netlist. The README's table and the datasheet's other figures still name the run of e052ca5, whose figures these runs repeat.

`make record-im3 IM3_SETS=tt:1:n:6` then ran on 33d556e alone on the machine (six folders side by side, 51 minutes): the improvements at tt with LO phase n are +0.79, +0.70 and +8.87 dB, within 0.05 dB of the record on e305f36, and `records/im3_table.tcl` gives the ceilings of 4.47, 2.87 and 11.65 dB against the zero-reflection termination (design note "Mixing-product cases behind the mixer", section "Against the zero-reflection termination"). The sets at tt with phase p and at ss_hot have not run with the termination.

## Cascodes in three instances

The README's table and the datasheet's figures and curves come from `.ci/run` on a clean clone of 8bb8330 with an empty HOME, alone on eight cores, the first run with the cascodes drawn as three instances a side and the tank and input re-set around them (design note "Cascodes in three instances"). It ended with exit 0 in 11 min 29 s and 63.3 CPU minutes, with 733 of 733 unit tests, inabsorb at SIGNOFF OPEN on the transformer_coupling fault alone, every goal met, and the mixer, the macro, the core and the six blocks at SIGNOFF PASS. Every figure of the whole circuit equals that of `signoff run signoff/inabsorb.toml --only spec,goals` on 80beeec, whose circuits are the same, but for the pair's own headroom row that 18fea76 added. Against the CI run of c38a494's circuits, every nominal code is the same, the gain at 8 GHz fell by 0.27 to 0.31 dB (10.06 to 11.62 dB), the noise figure by 0.37 to 0.45 dB (6.16 dB at worst), s11_band improved by 0.5 to 0.9 dB to -15.06 dB at worst, the spread at 9 GHz fell from 3.07 to 2.18 dB over corners and seeds, and μ rose by 0.005 to 0.006 at the card's gate resistance and to 1.218 or more at every code with it added again.

The records ran on e84ba39, whose circuits are those of 8bb8330, side by side on the machine with each other and nothing else: `make record-im3` (18 folders, 5638 s of wall time), `record-track-tone` (3265 s), `record-im3-trace`, `record-drift`, `record-model`, `record-track`, `record-clock`, `record-p1db` and `record-range` (RANGE_JOBS=6), and `signoff sim signoff/inabsorb.toml power` at the five corners for the datasheet's currents at code 31. Every target ended with its figures met but record-range, which missed the headroom row on one seed (section "Reference current range"). `record-views`, `record-mismatch`, `record-driver-load`, `record-calibration-card`, `record-replica` and `record-cost` were not run on these sizes, because neither the README nor the datasheet cites them.

`signoff run --release` then ran on every configuration in the clone of 8bb8330, one after another. The mixer, the macro, the core and the six blocks ended SIGNOFF PASS with exit 0, and the whole circuit SIGNOFF FAIL with exit 1 on its faults check alone: 44 of 44 spec items and 12 of 12 goals passed, and 6 of 7 faults were caught, the miss being transformer_coupling, which transformer_coupling_band catches and which `signoff/pending` lists.

