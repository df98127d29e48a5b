# Mixing-product cases behind the mixer

The im3 bench puts the double-balanced passive mixer ahead of the amplifier and measures, for each case of the reference's Section III.D (Fig. 13), the in-band third-order mixing product against the IF at the amplifier's output, once with the absorptive input and once with the conventional twin (design note "Conventional twin needs a shunt capacitor to match"). The difference of the two levels is the improvement that the reference gives as 6.3, 10.7 and 7.1 dB.

| Case | LO (GHz) | RF (GHz) | IF (GHz) | Product | Reference improvement |
|---|---|---|---|---|---|
| 1 | 16.05 | 24.05 | 8.00 | 2·LO − RF at 8.05 GHz | 6.3 dB |
| 2 | 20 | 28 and 31.95 | 8.00 | 2·LO − RF2 at 8.05 GHz | 10.7 dB |
| 3 | 15.3 | 23.3 and 38.55 | 8.00 | RF2 − 2·LO at 7.95 GHz | 7.1 dB |

## Bench

Every RF tone is at −30 dBm available and the LO is the mixer bench's, 3 dBm available, both from `mixer::drive_lines`. The products are first order in the RF tone that makes them, so their level against the IF does not move with the RF level as long as the amplifier stays linear (this was not checked by a run at another level). The mixer in the decks is a copy with its LO phase n loaded by 20 fF to VSS, because the symmetric ring cancels every product of the cases, and the bench prints the LO's balance at the gates for each case. The transient runs 25 ns at a 0.5 ps step limit. From 5 to 25 ns the record is put on a uniform 0.5 ps grid (`linearize`) and projected on cos and sin of every 50 MHz line from 7.5 to 8.5 GHz, at the amplifier's output and at the mixer's IF port, and of the LO at both gates. Every tone is a multiple of 50 MHz, so the 20 ns window holds whole periods of all of them.

The LO's start moves the mixer's bias and, with the twin, the IF port's common mode for tens of nanoseconds, and the IF's drifting amplitude puts a skirt on the lines beside it (design note "Mixer bias settling"). Each case therefore runs twice, the second time with the RF tone that makes the product turned, RF1 by 90 degrees in case 1 and RF2 by 180 degrees in cases 2 and 3. `im3::separate` takes the product's phasor from the two runs, because the product turns by the tone's phase times its order in the tone while the IF and its skirt turn with the IF. The bench prints the separated product in dBc against the IF, the single run's figure beside it, and the separation's floor: the highest separated line from 7.5 to 8.5 GHz that no term of order 9 or less kept by the separation reaches (`im3::floor_lines`). A product less than 6 dB above its floor prints `resolved = 0`.

In CI the mixer's transistors drive the Verilog-A model of the amplifier, and each of the three rows takes its own case (`im3_case`), so the cases run in three folders side by side. The bench sources the model bench for its card, so the card and the calibration come from one extraction at the corner, and the instance takes the calibrated code and VB (`vb`) as in the model bench. The conventional card is the same card with R_zl at 10 kohm, L_zl and its loss at zero, the twin's 1.8 nH with its coil loss as the input ladder's only coil (L_in1, with L_in2, L_g, both shunts and the ladder's wire capacitances at zero), and the pin capacitance raised by the twin's 380 fF. For each case and input on the model the bench also prints the largest excursion of either side's vgs from V_B over both runs (`case1_absorptive_gate_swing_mv` and so on), which shows how much of the pair's law the case uses. The bench also runs the mixer into 50 ohm a side returned to VB, the termination that absorbs at every frequency, and prints its product at the IF port beside the absorptive input's. `make record-im3` runs the cases with the transistor amplifier (post-layout netlists, RF card, code held at the calibrated code), one run folder for each case and input.

Each switch of the mixer is eight identical instances of a 3-finger PMOS, each with its own gate contact. Without a mismatch draw (every corner of CI and of the record), eight copies of one instance (m=8) are the same circuit, so the bench joins them (`im3::join_copies`) and says so in its log. On case 1 with the absorptive model, 1 ns of the joined and the separate mixer gave the same output and input waveforms within 1e-10 V, the last digit of wrdata, in 1.26 s against 7.04 s of transient.

## Which terms land on the product's line

With every frequency counted in 50 MHz lines (case 2: LO 400, RF1 560, RF2 639), a term a·LO + b·RF1 + c·RF2 lands on the product's line when it equals ±161 (±159 in case 3). A search of every term up to order 12 finds only the table's third-order term, except in case 2, where −5·LO + 5·RF1 − RF2 (order 11) lands there too. The IF's line holds only RF1 − LO, and in case 2 also 6·LO − 4·RF1 (order 10). Terms of order 10 and 11 are far below the third-order one, so the two projections measure the IF and the named product.

The products are even in the LO, so a symmetric ring cancels them at its differential IF (design note "A symmetric ring puts no even-LO product at its IF"). With one LO phase loaded, the switches' two phases no longer conduct for exactly half a period each, and the ring passes even LO harmonics to the difference. The product then reaches its line directly, from the RF tone and the LO's second harmonic in the switches, and through the components at the IF port that the amplifier's input reflects and the mixer mixes again:

| Case | Component at the IF port | Mixed again with | Absorptive S11 (dB) | Conventional S11 (dB) |
|---|---|---|---|---|
| 1 | 3·LO − RF at 24.10 GHz | LO | −22.9 | −0.1 |
| 1 | RF + LO at 40.10 GHz | 3·LO | −5.8 | 0.0 |
| 2 | RF2 − LO at 11.95 GHz | LO | −39.5 | −1.7 |
| 2 | 3·LO − RF2 at 28.05 GHz | LO | −18.3 | 0.0 |
| 2 | RF2 + LO at 51.95 GHz | 3·LO | −2.2 at 50 GHz | 0.0 |
| 3 | RF2 − 3·LO at 7.35 GHz | LO | −19.2 | −11.0 |
| 3 | RF2 − LO at 23.25 GHz | LO | −23.3 | −0.1 |
| 3 | RF2 + LO at 53.85 GHz | 3·LO | −2.2 at 50 GHz | 0.0 |

The S11 columns are the noabs bench's table on the transistors at the calibrated code at tt, at the nearest 0.5 GHz point and at 50 GHz for the two components beyond the sweep (`signoff sim signoff/inabsorb.toml noabs --corner tt`, post-layout netlists). In case 3 the LO's second harmonic at 30.6 GHz meets RF2 at 38.55 GHz in the switches as well (−14.9 dB absorptive at 30.5 GHz).

## With the input ladder

The input now runs through the lossy ladder of the design note "Input ladder" (two shunts of MIM and rppd, 254, 623 and 537 pH), and every figure of this section is on the sizes of b5fd5a4 (post-layout netlists, code held at 11 at tt and 13 at ss_hot). The model's figures come from `signoff sim signoff/inabsorb.toml im3 --corner tt --samples 0 --at im3_case=1,2,3` on b5fd5a4, the cases in three folders side by side as in CI, and the transistors' from `make record-im3`'s three sets, each run by hand with the target's command (tt with phase n on 1316ec9, tt with phase p and ss_hot with phase n on 93b0727, whose circuits are those of b5fd5a4). In dBc against the IF at the amplifier's output, floors in parentheses:

| Case | Model, absorptive | Model, conventional | Model, improvement (dB) | At the IF port, model: absorptive, conventional, 50 ohm a side | Gate swing, absorptive / conventional (mV) | Reference (dB) |
|---|---|---|---|---|---|---|
| 1 | −49.63 (−106.68) | −56.11 (−77.09) | −6.48 | −60.18, −53.51, −57.70 | 3.5 / 8.8 | 6.3 |
| 2 | −55.02 (−106.35) | −55.10 (−83.47) | −0.08 | −53.41, −52.18, −56.09 | 3.9 / 8.2 | 10.7 |
| 3 | −56.32 (−80.15) | −48.81 (−55.82) | 7.52 | −60.60, −50.99, −61.42 | 4.2 / 9.1 | 7.1 |

The three folders took 149, 153 and 143 s of CPU (bench.cpu), against 957 s for the six cases in one folder before.

| Corner, LO phase loaded | Case | Absorptive (floor) | At the IF port, absorptive | Conversion gain, absorptive (dB) | Conventional (floor) | At the IF port, conventional | Improvement at the output / at the port (dB) | Reference (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, n | 1 | −54.30 (−93.41) | −58.29 | 2.21 | −52.34 (−86.80) | −52.43 | 1.96 / 5.86 | 6.3 |
| tt, n | 2 | −53.86 (−101.72) | −53.55 | 2.20 | −52.83 (−96.49) | −52.38 | 1.03 / 1.17 | 10.7 |
| tt, n | 3 | −58.99 (−73.95) | −59.89 | 1.89 | −49.64 (−71.02) | −50.44 | 9.35 / 9.45 | 7.1 |
| tt, p | 1 | −54.47 (−97.83) | −58.31 | 2.22 | −52.32 (−86.86) | −52.42 | 2.15 / 5.89 | 6.3 |
| tt, p | 2 | −53.85 (−107.14) | −53.58 | 2.20 | −52.84 (−102.32) | −52.36 | 1.01 / 1.22 | 10.7 |
| tt, p | 3 | −58.98 (−73.83) | −59.30 | 1.89 | −49.53 (−70.94) | −50.46 | 9.45 / 8.84 | 7.1 |
| ss_hot, n | 1 | −56.63 (−100.39) | −59.86 | 0.40 | −54.46 (−102.46) | −55.00 | 2.17 / 4.86 | 6.3 |
| ss_hot, n | 2 | −54.51 (−109.06) | −54.26 | 0.51 | −52.51 (−99.99) | −52.24 | 2.00 / 2.02 | 10.7 |
| ss_hot, n | 3 | −59.52 (−77.08) | −60.36 | 0.04 | −51.20 (−82.15) | −51.79 | 8.32 / 8.57 | 7.1 |

Every product is resolved, at least 14.8 dB above its floor. The LO's balance at the gates was 0.17 to 0.30 dB and 0.40 to 0.71 degrees, with both signs turned when phase p is loaded. Loading phase p in place of phase n moves the absorptive input's product by at most 0.17 dB at the output and 0.59 dB at the port. Against the record of the single section on b8e82a5 (section "Results on the transistors"), the absorptive input's product at the output fell by 6.7 and 5.1 dB in cases 1 and 3 and rose by 0.6 dB in case 2 at tt, and fell by 5.3 and 3.6 dB and rose by 0.5 dB at ss_hot. With the absorptive input the mixer and amplifier give 1.9 to 2.2 dB of conversion gain at tt, 1.5 dB more than with the single section, because the gate coil raises the gates' voltage in band. An absorptive folder took 1398 to 1758 s of CPU (bench.cpu) on a shared machine.

The twin's folders first ran with its unused ladder coils (L_in2 and L_g set to zero) at ngspice's floor of 1e-12 ohm for their loss, whose 1e12 S ruins the solution, as CI's noabs bench then showed with the twin's S11 at +0.5 dB at 8 GHz. Those runs took more than 120 CPU minutes each on a loaded machine and were stopped. With the coil's loss floored at 1 mohm (2e48c74, −19.3 dB at 8 GHz), both runs of each case at tt with phase n ran again by hand, side by side, the first from the deck that the record's folder wrote and the second from the same deck with the separation's tone turned as the bench turns it, in 17 to 19 minutes each, and their figures were taken from the two logs by the bench's own procedures in a scratch script, which gives an absorptive folder's printed figures to the last digit. The twin's products (−52.34, −52.83 and −49.64 dBc) lie within 0.6 dB of its record of b8e82a5 (−52.90, −53.24 and −49.91 dBc), resolved by at least 21 dB, and the conversion gain with the twin is 5.3 to 5.7 dB. At tt with phase p and at ss_hot the twin then ran in its record folders, `signoff sim signoff/inabsorb.toml im3` with `--at im3_record=2` and the set's corner and phase on 9495323, whose circuits are those of the CI run, in 1289 to 1544 s of CPU a folder.

At tt with phase n the absorptive input's improvement at the output is +1.96, +1.03 and +9.35 dB, against the reference's 6.3, 10.7 and 7.1 dB, so case 3 exceeds the reference by 2.3 dB, and cases 1 and 2 miss it by 4.3 and 9.7 dB. At the mixer's IF port the improvement is +5.86, +1.17 and +9.45 dB. With phase p loaded the improvements move by at most 0.2 dB at the output (+2.15, +1.01 and +9.45 dB), and at ss_hot they are +2.17, +2.00 and +8.32 dB, so the LO's loaded phase and the hot corner leave the picture as it is at tt.

### On the macro's route loads

`make record-im3` on the circuits of 3dd0f19, whose analog top takes its route loads from the macro's extraction beside the application's pad routes (design note "The IP macro"), ran all 18 folders at once (IM3_SETS="tt:1:n:6 tt:2:p:6 ss_hot:1:n:6"), 1766 to 2074 s of CPU a folder on a machine shared with the other records, and ended with its target met. The model's figures are those of the CI run in the README (−7.49, −0.35 and +7.52 dB at tt). In dBc against the IF at the amplifier's output, floors in parentheses:

| Corner, LO phase loaded | Case | Absorptive (floor) | At the IF port, absorptive | Conversion gain, absorptive (dB) | Conventional (floor) | At the IF port, conventional | Improvement at the output / at the port (dB) | Reference (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, n | 1 | −54.33 (−96.48) | −58.09 | 1.90 | −52.93 (−82.07) | −53.59 | 1.40 / 4.50 | 6.3 |
| tt, n | 2 | −54.11 (−105.80) | −53.83 | 1.86 | −53.29 (−98.47) | −52.83 | 0.82 / 1.00 | 10.7 |
| tt, n | 3 | −59.12 (−73.76) | −59.96 | 1.58 | −49.69 (−70.46) | −50.50 | 9.43 / 9.46 | 7.1 |
| tt, p | 1 | −54.34 (−96.69) | −58.06 | 1.90 | −52.88 (−83.90) | −53.56 | 1.46 / 4.50 | 6.3 |
| tt, p | 2 | −54.14 (−103.10) | −53.87 | 1.86 | −53.30 (−101.22) | −52.81 | 0.84 / 1.06 | 10.7 |
| tt, p | 3 | −59.12 (−73.67) | −59.44 | 1.58 | −49.61 (−70.45) | −50.48 | 9.51 / 8.96 | 7.1 |
| ss_hot, n | 1 | −56.61 (−100.03) | −59.67 | 0.05 | −55.49 (−99.79) | −56.37 | 1.12 / 3.30 | 6.3 |
| ss_hot, n | 2 | −54.78 (−106.88) | −54.53 | 0.13 | −52.96 (−101.46) | −52.76 | 1.82 / 1.77 | 10.7 |
| ss_hot, n | 3 | −59.60 (−76.80) | −60.35 | −0.31 | −51.21 (−80.67) | −51.83 | 8.39 / 8.52 | 7.1 |

Every product is resolved, at least 14.6 dB above its floor, and the LO's balance at the gates was 0.16 to 0.30 dB and 0.40 to 0.97 degrees. At tt with phase n the improvement at the output is +1.40, +0.82 and +9.43 dB, 0.56, 0.21 and −0.08 dB under the run on the estimated loads above, against the reference's 6.3, 10.7 and 7.1 dB. The absorptive input's product moved by at most 0.25 dB, and the twin's product fell by 0.46 to 0.59 dB in cases 1 and 2, so most of the change is the twin's. The conversion gain with the absorptive input fell by 0.31 to 0.34 dB at tt, as the gain at 8 GHz did. The model's improvements lie within 2 dB of the transistors' in cases 2 and 3 (1.17 and 1.91 dB) and 8.9 dB off in case 1.

### On the re-centred sizes

`make record-im3` on e305f36, the sizes of the design note "Margins on the macro's routes" (L_zl 975 pH, L_g 620 pH, L_in1 270 pH, a 3.3 nH primary damped by 1.33 kohm), LO phase n or p loaded by the same 20 fF. The three sets ran at once on a machine shared with other records and a CI run, where one run of a case took about an hour, so the set at tt with phase p was stopped after its first three folders and the set at ss_hot after its first two, and ss_hot's cases 2 and 3 ran in a second `signoff sim signoff/inabsorb.toml im3 --corner ss_hot --samples 0 -j 4 --at im3_record=1,2 --at im3_case=2,3 --at im3_phase=1` beside the target. The target itself failed on the stopped folders. The three folders left at tt with phase p (case 2's twin and both inputs of case 3) ran afterwards on 76a5bfb, whose circuits are those of e305f36 but for the override window and the route loads of the logic's interface nets, in `signoff sim signoff/inabsorb.toml im3 --corner tt --samples 0 --at im3_record=1,2 --at im3_case=3 --at im3_phase=2` and the same with `--at im3_record=2 --at im3_case=2`, beside other records. In dBc against the IF at the amplifier's output, floors in parentheses:

| Corner, LO phase loaded | Case | Absorptive (floor) | At the IF port, absorptive | Conversion gain, absorptive (dB) | Conventional (floor) | At the IF port, conventional | Improvement at the output / at the port (dB) | Reference (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, n | 1 | −54.01 (−95.21) | −58.42 | 1.79 | −53.18 (−90.11) | −53.80 | +0.83 / +4.62 | 6.3 |
| tt, n | 2 | −53.91 (−103.98) | −53.63 | 1.71 | −53.26 (−97.31) | −52.81 | +0.65 / +0.82 | 10.7 |
| tt, n | 3 | −58.69 (−74.08) | −59.84 | 1.47 | −49.77 (−70.88) | −50.67 | +8.92 / +9.17 | 7.1 |
| tt, p | 1 | −54.07 (−97.21) | −58.42 | 1.79 | −53.19 (−92.35) | −53.78 | +0.88 / +4.64 | 6.3 |
| tt, p | 2 | −53.92 (−100.59) | −53.69 | 1.71 | −53.23 (−99.62) | −52.79 | +0.69 / +0.90 | 10.7 |
| tt, p | 3 | −58.67 (−73.98) | −59.13 | 1.46 | −49.72 (−70.68) | −50.66 | +9.05 / +8.47 | 7.1 |
| ss_hot, n | 1 | −56.44 (−100.95) | −59.92 | 0.17 | −55.40 (−98.41) | −56.30 | +1.04 / +3.62 | 6.3 |
| ss_hot, n | 2 | −54.65 (−107.64) | −54.43 | 0.23 | −52.89 (−100.49) | −52.73 | +1.76 / +1.70 | 10.7 |
| ss_hot, n | 3 | −59.33 (−77.26) | −60.20 | −0.19 | −51.32 (−81.27) | −51.98 | +8.01 / +8.22 | 7.1 |

At tt with phase n the improvement at the output is +0.83, +0.65 and +8.92 dB, 0.57, 0.17 and 0.51 dB under the run of 3dd0f19 above, against the reference's 6.3, 10.7 and 7.1 dB. The absorptive input's conversion gain fell by 0.11 to 0.15 dB and its products rose by 0.20 to 0.43 dB, while the conventional twin's moved by at most 0.25 dB, so most of the loss is the absorptive input's own. Loading phase p in place of phase n moved the improvements by +0.05, +0.04 and +0.13 dB, to +0.88, +0.69 and +9.05 dB. At ss_hot the improvements are +1.04, +1.76 and +8.01 dB, against +1.12, +1.82 and +8.39 dB on 3dd0f19. Every product that ran is resolved, at least 15 dB above its floor.

### Where the ladder acts

With the single series section the pair made its own part of each product from the LO's common-mode feedthrough at the pins, mixed at second order with the IF in case 1, with RF2 − LO at 11.95 GHz in case 2 and with RF2 − LO at 23.25 GHz in case 3 (section "Lines that make each product", traced on the single section). The ladder takes the gates' voltage 12 dB down at 24 GHz and more above, but it passes the IF and most of what lies below 20 GHz. On the transistors at tt the absorptive input's output lies 4.0, −0.3 and 0.9 dB above its own port figure in cases 1 to 3, against 4.3, 1.3 and 2.1 dB with the single section. So the pair still adds its part in case 1, where the trace's lines are the LO at 16.05 GHz and the IF itself, and adds almost nothing in cases 2 and 3, whose partner lines at 11.95 and 23.25 GHz the ladder attenuates or reflects. Most of the change comes from the port. In cases 1 and 3 the port figure fell by 6.4 and 3.9 dB, to 0.6 dB under the ideal 50 ohm termination's in case 1 and 1.5 dB above it in case 3. In case 2 it rose by 2.2 dB to −53.55 dBc, 2.5 dB above the termination's −56.09 dBc, because the ladder reflects RF2 − LO at 11.95 GHz by −16.0 dB where the single section reflected −41.0 dB (design note "Input ladder", section "Near the band"), and the mixer mixes that line with the LO onto the product's line. What is left is therefore set by the LO's common mode with the IF in case 1 and by the reflected RF2 − LO at 11.95 GHz in case 2. These causes were first read from the single section's trace and the ladder's transfer. The trace on the ladder (section "On the ladder and the re-centred sizes") bears them out for case 2, whose product at the output is the port's, and finds in case 1 that the LO's common mode makes only 1.6 of the 7.1 dB that the lines beside the IF add.

### How far the model agrees with the ladder

At tt the model's absorptive figures lie 4.67 dB above, 1.16 dB below and 2.67 dB above the transistors' (−49.63, −55.02 and −56.32 against −54.30, −53.86 and −58.99 dBc), and at the IF port 1.89 dB below, 0.14 dB above and 0.71 dB below them. The model's twin lies 3.77 and 2.27 dB below and 0.83 dB above the transistors' twin (−56.11, −55.10 and −48.81 against −52.34, −52.83 and −49.64 dBc). The model's improvements (−6.48, −0.08 and +7.52 dB) therefore lie within 2 dB of the transistors' (+1.96, +1.03 and +9.35 dB) in cases 2 and 3 (1.11 and 1.83 dB apart) and 8.44 dB away in case 1, 4.67 dB of it the model's absorptive product and 3.77 dB its twin. In case 1 the pair mixes the LO's common mode at 16.05 GHz with the IF, and the model's pair law, fitted to one side's DC current, makes more of that product than the transistors do. The model's gate swing is 3.5 to 4.2 mV with the absorptive input, against 6.4 to 10.2 mV with the single section.

## Results on the model

This section and those after it, up to section "Open", are the record of the single 250 pH series section (eb6ad90 and b8e82a5), kept for the trace, the method and the comparison.

`signoff sim signoff/inabsorb.toml im3 --corner tt --samples 0` on the tree of 004a90d (mixer on the kit's RF card with LO phase n loaded by 20 fF, amplifier as the Verilog-A model extracted at tt with its pair's law per side, code 11). Each figure is in dBc against the IF at the amplifier's output, the floor beside it:

| Case | Absorptive (floor) | Conventional (floor) | Improvement (dB) | At the IF port: absorptive, conventional, 50 ohm a side | Gate swing, absorptive / conventional (mV) | Reference (dB) |
|---|---|---|---|---|---|---|
| 1 | −46.50 (−104.94) | −56.11 (−77.09) | −9.61 | −55.31, −53.51, −57.70 | 8.9 / 8.8 | 6.3 |
| 2 | −57.06 (−109.36) | −55.10 (−83.47) | 1.96 | −57.73, −52.18, −56.09 | 6.4 / 8.2 | 10.7 |
| 3 | −53.49 (−80.16) | −48.80 (−55.82) | 4.69 | −60.98, −50.99, −61.42 | 10.2 / 9.1 | 7.1 |

Every product is resolved, the twin's in case 3 by 7.0 dB and every other by more than 20 dB. The LO's balance at the gates and the conversion gains are those of the run below within 0.03 dB. The bench took 957 s of CPU (bench.cpu), on a machine shared with other runs.

The same command on eb6ad90, whose model pair had the tanh transfer fitted to the differential DC transfer (linear at this card), gave −49.08, −63.69 and −57.56 dBc with the absorptive input and −56.35, −55.20 and −49.05 dBc with the twin, improvements of −7.26, 8.49 and 8.51 dB, in 952 s of CPU. The pair's own law raises the absorptive input's product at the output by 2.6, 6.6 and 4.1 dB and leaves the twin's within 0.3 dB. With the absorptive input the output now lies 8.8, 0.7 and 7.5 dB above the port figure, so the pair mixes what the input lets through to its gates, as the transistors do (section "Results on the transistors"). The gates see at most 10.2 mV of vgs on either side, so the second order of the law (a_2 = 2.32 /V at tt, design note "Verilog-A model") does most of the mixing.

The earlier record of b8e82a5 on the model, before its pair had a law, is kept for the discussion that follows it:

| Case | Absorptive (floor) | Conventional (floor) | Improvement (dB) | At the IF port: absorptive, conventional, 50 ohm a side | Reference (dB) |
|---|---|---|---|---|---|
| 1 | −49.08 (−104.55) | −56.27 (−77.31) | −7.19 | −54.38, −53.74, −57.70 | 6.3 |
| 2 | −63.70 (−108.32) | −55.19 (−85.78) | 8.50 | −57.26, −52.34, −56.09 | 10.7 |
| 3 | −57.61 (−80.32) | −49.02 (−55.56) | 8.59 | −59.93, −51.21, −61.42 | 7.1 |

Every product was resolved, the twin's in case 3 by 6.5 dB and every other by more than 20 dB. The single runs read −49.1, −62.9 and −56.8 dBc with the absorptive input, within 0.9 dB of the separated figures, and −34.3, −38.3 and −34.8 dBc with the twin, whose skirt still needs the separation. The LO's balance at the gates was 0.19 dB and −0.42 degrees, 0.30 dB and −0.66 degrees, and 0.17 dB and −0.39 degrees in cases 1 to 3. The conversion gain of the mixer and model together is 0.94, 0.88 and 0.63 dB with the absorptive input and 6.03, 5.83 and 5.66 dB with the twin, whose reflective match gives about 5 dB more voltage at the gates. The bench took 943 s of CPU at tt (bench.cpu), with twelve record runs sharing the machine.

In cases 2 and 3 the absorptive input lowered the product by 8.5 and 8.6 dB, against the reference's 10.7 and 7.1 dB. At the IF port it leaves about what the ideal termination leaves (−57.3 against −56.1 dBc, and −59.9 against −61.4 dBc), where the twin leaves 3.7 and 10.2 dB more than the termination.

Case 1 went the other way. At the IF port the absorptive input and the twin leave about the same product (−54.4 and −53.7 dBc), 3.3 and 4.0 dB above the termination's −57.7 dBc. At the output the absorptive input's figure lay 5.3 dB above its port figure and the twin's 2.6 dB below. The IF and the product are 50 MHz apart, so the amplifier's linear gain cannot tell them apart, and the difference is product that the amplifier makes itself. The model's pair was linear at that card, so it came from the cascode's cut-off and knee laws, which mix the lines that reach the drains. Which lines do it was not traced by a run. The absorptive input passes the tones above the band to the gates through its 250 pH series section, where the twin's 1.8 nH blocks them, which would make this path larger with absorption.

## What is left with the absorptive input

The absorptive input's port figures lie within 1.5 dB of the ideal termination's in cases 2 and 3 and 3.3 dB above it in case 1, where RF + LO at 40.10 GHz meets the input's −5.8 dB. The input's reflection above 32 GHz therefore sets little of what is left at the port. What it passes on to the gates matters more at the output on the transistors (section "Results on the transistors"), and a ladder gate section would act on both, but it was not built in this round. The aim of S11 at most −10 dB from 0.5 to 40 GHz is missed by 4.2 dB at 40 GHz at tt (model bench, transistors' S11, on 7749d7f).

## Results on the transistors

`make record-im3` on the tree of b8e82a5 ran each case and input in its own folder, twelve at once for tt and ss_hot (post-layout netlists with the pair and cascodes on the RF card, the mixer on the RF card with the same 20 fF load, code held at 11 at tt and 13 at ss_hot). Each folder took 3775 to 4381 s of CPU (bench.cpu), its two transistor runs of 25 ns most of it, on eight cores shared with the other folders and a CI run. Every folder finished both runs. Every folder that ran case 2 or 3 then stopped in the bench's report, which looked up case 1 in a folder that held only its own case, and the make target failed. The case 1 folders printed their figures before they reached case 2. The report now skips the cases that a folder did not run. The figures of cases 2 and 3 were read from the two runs' logs of each folder by the bench's own procedures (`tone::phasor`, `im3::separate`, `im3::floor_lines`, `im3::dbc`, `im3::balance`, `mixer::dbm`) in a scratch script, which gave the printed figures of case 1 to the last digit. In dBc against the IF at the output:

| Corner | Case | Absorptive (floor) | Conventional (floor) | Improvement (dB) | At the IF port: absorptive, conventional | Conversion gain, absorptive / conventional (dB) |
|---|---|---|---|---|---|---|
| tt | 1 | −47.64 (−106.35) | −52.90 (−89.04) | −5.26 | −51.93, −53.37 | 0.74 / 6.02 |
| tt | 2 | −54.46 (−110.03) | −53.24 (−97.17) | −1.22 | −55.77, −52.77 | 0.68 / 5.73 |
| tt | 3 | −53.90 (−80.11) | −49.91 (−68.47) | 3.99 | −56.01, −50.67 | 0.43 / 5.65 |
| ss_hot | 1 | −51.30 (−107.72) | −55.07 (−96.68) | −3.77 | −54.31, −56.06 | −0.83 / 4.24 |
| ss_hot | 2 | −55.04 (−107.20) | −52.81 (−96.48) | −2.23 | −55.76, −52.65 | −0.80 / 4.11 |
| ss_hot | 3 | −55.95 (−81.25) | −51.36 (−75.25) | 4.59 | −57.33, −51.98 | −1.19 / 3.81 |

Every product is resolved, by at least 18 dB. The LO's balance at the gates was 0.16 to 0.31 dB and −0.37 to −0.97 degrees over the folders.

At the IF port the absorptive input leaves 3.0 and 5.3 dB less product than the twin in cases 2 and 3 at tt (3.1 and 5.3 dB at ss_hot), and 1.4 dB more in case 1 (1.8 dB at ss_hot). At the output the absorptive input's product lies 1.3 to 4.3 dB above its port figure at tt, where the twin's lies within 0.8 dB of its own. The transistor amplifier therefore makes product of its own from what the absorptive input lets through to the gates, and that takes the port's improvement down to −1.2 dB in case 2 and to 4.0 dB in case 3. The twin's 1.8 nH series coil keeps the tones above the band off its gates, and the absorptive input's 250 pH series section does not. Section "Lines that make each product" traces which lines at the pins it mixes. A series gate section that falls off faster above the band would lower this part, which is the ladder of the reference's Section II.B, not built here.

## Lines that make each product

`make record-im3-trace` on 44a93ad at tt, absorptive input, post-layout netlists, code held at 11, traced which lines at the amplifier's pins make each case's product on the transistors. A first run of each case with the mixer, as in `make record-im3` but with a 0 V source in each IF lead, projected both pins' voltage to VSS and current on every line a·LO + b·RF1 + c·RF2 of order 5 or less from 0.05 to 60 GHz (16, 52 and 50 lines in cases 1 to 3). Then the held amplifier alone, each pin driven through 50 ohm from an EMF of V + 50·I on the lines that a run keeps and at DC, ran every traced line, the IF and the product's line alone, and every line but one of the three strongest out of band at the pins (the larger of their differential and common-mode levels). One run a case has no separation, so the figures are single-run figures, about 1 dB above the separated ones of section "Results on the transistors" (−46.67, −53.51 and −52.84 dBc with the mixer). Driving every traced line gives back the mixer's product within 0.04, 0.18 and −0.14 dB (a vector error of −93, −87 and −87 dBc), its IF within 0.003 dB, and every driven line at the pins within −43 dBc of the IF. In dBc against the IF at the output, with the change against every line driven and the line's share (the vector difference of the two products):

| Case | Lines driven at the pins | Line (GHz) | DM, CM at the pins (dBc) | Product at the output (dBc) | Change (dB) | Share (dBc) |
|---|---|---|---|---|---|---|
| 1 | every traced line | | | −46.63 | | |
| 1 | IF and 2·LO − RF alone | 8.00, 8.05 | | −52.17 | −5.54 | −53.16 |
| 1 | all but 2·LO | 32.10 | −51.48, +11.58 | −46.59 | +0.04 | −78.34 |
| 1 | all but LO | 16.05 | −65.31, −11.42 | −51.16 | −4.54 | −54.43 |
| 1 | all but LO + RF | 40.10 | −12.72, −76.60 | −46.63 | −0.00 | −104.80 |
| 2 | every traced line | | | −53.34 | | |
| 2 | IF and 2·LO − RF2 alone | 8.00, 8.05 | | −55.17 | −1.83 | −56.44 |
| 2 | all but 2·LO | 40.00 | −62.07, +6.00 | −53.33 | +0.01 | −101.81 |
| 2 | all but RF2 − LO | 11.95 | −0.37, −68.46 | −56.37 | −3.03 | −60.11 |
| 2 | all but LO | 20.00 | −74.74, −10.45 | −56.35 | −3.01 | −60.30 |
| 3 | every traced line | | | −52.98 | | |
| 3 | IF and RF2 − 2·LO alone | 8.00, 7.95 | | −55.66 | −2.67 | −59.60 |
| 3 | all but 2·LO | 30.60 | −50.86, +12.05 | −52.82 | +0.16 | −86.09 |
| 3 | all but RF2 − LO | 23.25 | −1.95, −90.51 | −55.08 | −2.10 | −61.45 |
| 3 | all but LO | 15.30 | −67.48, −10.05 | −56.53 | −3.55 | −60.49 |

Every drive run's product lies at least 46 dB above its floor, and the mixer runs' at least 25 dB above theirs. The pins step took 781, 795 and 730 s of CPU a case (bench.cpu), and the fifteen drive runs 355 to 512 s each, three folders at a time on a shared machine.

In every case the line that sets the amplifier's own part is the LO's feedthrough at the pins, common mode at −10.1 to −11.4 dBc, and by their frequencies the pair mixes it at second order with a differential line one LO away from the product: the IF itself in case 1 (LO − IF), RF2 − LO at 11.95 GHz in case 2 (LO − (RF2 − LO)) and RF2 − LO at 23.25 GHz in case 3 ((RF2 − LO) − LO). Taking the LO away lowers the product by 4.5, 3.0 and 3.6 dB, and taking RF2 − LO away lowers it by 3.0 and 2.1 dB in cases 2 and 3, while the strongest lines above 30 GHz, the LO's second harmonic in common mode at +6 to +12 dBc and LO + RF at −12.7 dBc in case 1, move it by 0.2 dB or less. A ladder ahead of the gates that is to act on these products must therefore attenuate the LO's common mode from 15.3 to 20 GHz and the differential RF2 − LO at 11.95 and 23.25 GHz. What is left with only the IF and the product's line driven (−52.2, −55.2 and −55.7 dBc) is the product that the mixer puts at the pins in band, which no ladder that passes the IF can lower.

### On the ladder and the re-centred sizes

`make record-im3-trace` on 76a5bfb at tt, the ladder, the macro's route loads and the re-centred sizes, code held at 11, with the trace's decks on the transistors saving no model nodes (design note "Trace decks that saved the model's nodes"). The method is the one above, and the figures are single-run figures as there. The mixer's run gave −49.27, −53.87 and −55.66 dBc at the output and −57.51, −53.00 and −57.09 dBc at the pins in cases 1 to 3. Driving every traced line gives back the mixer's product within +0.18, +0.18 and −0.36 dB (a vector error of −79, −88 and −81 dBc) and its IF within 0.002 dB:

| Case | Lines driven at the pins | Line (GHz) | DM, CM at the pins (dBc) | Product at the output (dBc) | Change (dB) | Share (dBc) |
|---|---|---|---|---|---|---|
| 1 | every traced line | | | −49.08 | | |
| 1 | IF and 2·LO − RF alone | 8.00, 8.05 | | −56.17 | −7.09 | −54.03 |
| 1 | all but 2·LO | 32.10 | −58.74, +13.64 | −49.10 | −0.02 | −102.81 |
| 1 | all but LO + RF | 40.10 | −4.98, −66.76 | −49.08 | +0.00 | −138.25 |
| 1 | all but LO | 16.05 | −78.09, −7.65 | −50.69 | −1.61 | −63.68 |
| 2 | every traced line | | | −53.69 | | |
| 2 | IF and 2·LO − RF2 alone | 8.00, 8.05 | | −53.11 | +0.57 | −62.12 |
| 2 | all but 2·LO | 40.00 | −50.50, +12.99 | −53.69 | −0.00 | −134.35 |
| 2 | all but RF2 − LO | 11.95 | +1.94, −68.60 | −53.77 | −0.08 | −72.30 |
| 2 | all but LO + RF2 | 51.95 | −4.65, −72.55 | −53.69 | −0.00 | −142.67 |
| 3 | every traced line | | | −56.02 | | |
| 3 | IF and RF2 − 2·LO alone | 8.00, 7.95 | | −57.27 | −1.26 | −61.40 |
| 3 | all but 2·LO | 30.60 | −60.72, +13.04 | −56.03 | −0.01 | −115.20 |
| 3 | all but RF2 − LO | 23.25 | −2.30, −68.32 | −56.12 | −0.10 | −80.40 |
| 3 | all but LO + RF2 | 53.85 | −4.96, −73.92 | −56.02 | +0.00 | −147.35 |

Every drive run lies at least 53 dB above its floor, and the mixer's runs 13, 24 and 14 dB above theirs at the output. The pins step took 1693, 1784 and 1684 s of CPU a case, and the fifteen drive runs 668 to 819 s each, three at a time beside other records.

With the ladder the picture differs from the single section's. In cases 2 and 3 the amplifier adds little of its own: the IF and the product's line alone give the product within 0.6 and 1.3 dB of every line driven, and taking away RF2 − LO (11.95 and 23.25 GHz, now strong in differential mode at the pins) moves it by 0.1 dB or less, so those products are set by what the mixer leaves at the pins in band, the port figure. In case 1 the lines beside the IF and the product still add 7.1 dB, but the LO's feedthrough at 16.05 GHz, common mode at −7.7 dBc, makes only 1.6 dB of it, and neither 2·LO nor LO + RF moves it. The rest of the pair's own part comes from the traced lines that this record does not take away one at a time, so the cause of case 1 given in section "Where the ladder acts", read from the single section's trace, is at most a part of it on the ladder.

### With the cascodes in three instances

`make record-im3-trace` on e84ba39 at tt, code held at 11, by the same method, single-run figures as above. The mixer's run gave −51.31, −53.73 and −56.23 dBc at the output and −55.23, −53.07 and −56.79 dBc at the pins.

| Case | Lines driven at the pins | Line (GHz) | DM, CM at the pins (dBc) | Product at the output (dBc) | Change (dB) | Share (dBc) |
|---|---|---|---|---|---|---|
| 1 | every traced line | | | −51.13 | | |
| 1 | IF and 2·LO − RF alone | 8.00, 8.05 | | −55.99 | −4.86 | −58.08 |
| 1 | all but 2·LO | 32.10 | −59.17, +13.32 | −51.16 | −0.03 | −100.00 |
| 1 | all but LO + RF | 40.10 | −5.25, −67.30 | −51.13 | −0.00 | −132.60 |
| 1 | all but LO | 16.05 | −80.68, −8.13 | −50.70 | +0.43 | −76.25 |
| 2 | every traced line | | | −53.57 | | |
| 2 | IF and 2·LO − RF2 alone | 8.00, 8.05 | | −53.07 | +0.50 | −62.16 |
| 2 | all but 2·LO | 40.00 | −50.80, +12.69 | −53.57 | −0.00 | −123.45 |
| 2 | all but RF2 − LO | 11.95 | +1.67, −67.80 | −53.65 | −0.08 | −71.45 |
| 2 | all but LO + RF2 | 51.95 | −4.95, −71.86 | −53.57 | −0.00 | −136.77 |
| 3 | every traced line | | | −56.43 | | |
| 3 | IF and RF2 − 2·LO alone | 8.00, 7.95 | | −57.06 | −0.63 | −61.39 |
| 3 | all but 2·LO | 30.60 | −61.03, +12.72 | −56.44 | −0.01 | −112.70 |
| 3 | all but RF2 − LO | 23.25 | −2.64, −69.82 | −56.66 | −0.23 | −83.79 |
| 3 | all but LO + RF2 | 53.85 | −5.27, −72.88 | −56.43 | −0.00 | −135.56 |

Every drive run lies at least 52 dB above its floor, and the mixer's runs 11, 25 and 13 dB above theirs at the output. The pins step took 947, 992 and 869 s of CPU a case, and the fifteen drive runs 375 to 429 s each, three at a time beside other records.

The LO's common mode at 16.05 GHz no longer adds to case 1: taking it away raises the product by 0.43 dB, where it took 1.61 dB away with one cascode instance a side. The lines beside the IF still add 4.86 dB in this single-run figure, against 7.09 dB before, while the separated record of the same case puts the output 1.34 dB under the port (section "With the cascodes in three instances"). The trace's runs are single runs without the separation, so that 4.86 dB is not the record's own mixing, and what it holds was not traced further. Cases 2 and 3 keep the picture of the section above.

## How far the model agrees

The transistors' record (section "Results on the transistors") is on the sizes of b8e82a5 and the model's figures of 004a90d are on today's, so the comparison below mixes two trees until the record is run again. Note that in case 2 the record's improvement column does not follow from its own dBc columns: −53.24 dBc with the twin less −54.46 dBc with the absorptive input is +1.22 dB, where the column gives −1.22 dB (and +2.23 against −2.23 dB at ss_hot). The port figures and the output's rise of 1.3 dB above the port with the absorptive input agree with the dBc columns, so the comparison takes the improvements from them. At tt, in dBc at the output:

| Case | Absorptive, model / transistors | Conventional, model / transistors | Improvement, model / transistors (dB) | Model's improvement less the transistors' (dB) | The same with the model's linear pair, eb6ad90 (dB) |
|---|---|---|---|---|---|
| 1 | −46.50 / −47.64 | −56.11 / −52.90 | −9.61 / −5.26 | −4.35 | −2.00 |
| 2 | −57.06 / −54.46 | −55.10 / −53.24 | 1.96 / 1.22 | 0.74 | 7.27 |
| 3 | −53.49 / −53.90 | −48.80 / −49.91 | 4.69 / 3.99 | 0.70 | 4.52 |

With the pair's law the model's absorptive figures lie within 1.1, 2.6 and 0.4 dB of the transistors', where the linear pair read 1.4, 9.2 and 3.7 dB less product. The twin's figures lie 3.2 and 1.9 dB below the transistors' in cases 1 and 2 and 1.1 dB above in case 3, about as before. The model's improvement now lies within 2 dB of the transistors' in cases 2 and 3. In case 1 it lies 4.4 dB below, 3.2 dB of it from the twin, whose product the model reads low.

At the IF port the model agrees with the transistors within 0.6 dB with the twin (−53.51, −52.18 and −50.99 dBc against −53.37, −52.77 and −50.67 dBc) and reads 3.4, 2.0 and 5.0 dB less product with the absorptive input (−55.31, −57.73 and −60.98 dBc against −51.93, −55.77 and −56.01 dBc). The likeliest cause is the input's reflection out of band, where the model's S11 lies up to 0.12 from the transistors' near 39 GHz (design note "Verilog-A model", section "Input against the transistors"). Its conversion gain lies within 0.3 dB of the transistors' with either input.

## Against the zero-reflection termination

The im3 bench also runs each case with the mixer into 50 ohm a side returned to VB, a termination that reflects nothing at any frequency, and splits the improvement into three terms from the products in dBc: the ceiling (the twin's output figure less the termination's port figure), the absorptive input's port figure over the termination's, and the pair's own mixing (the absorptive input's output figure less its port figure). The improvement is the ceiling less the other two. `make record-im3` runs the termination in the absorptive input's folders, and `records/im3_table.tcl` prints the terms from a set's folders. Every figure is at the bench's 20 fF on LO phase n.

| Case | Termination (dBc) | Ceiling (dB) | Port over termination (dB) | Pair's own mixing (dB) | Improvement (dB) |
|---|---|---|---|---|---|
| 1, transistors | −57.70 | 4.47 | −0.75 | 4.43 | 0.79 |
| 2, transistors | −56.09 | 2.87 | 2.42 | −0.25 | 0.70 |
| 3, transistors | −61.42 | 11.65 | 1.63 | 1.15 | 8.87 |
| 1, model | −57.70 | 1.53 | −2.04 | 10.52 | −6.96 |
| 2, model | −56.09 | 1.23 | 2.66 | −1.78 | 0.34 |
| 3, model | −61.42 | 12.40 | 1.60 | 3.65 | 7.15 |

The transistors' rows are `make record-im3 IM3_SETS=tt:1:n:6` on 33d556e, whose circuits are those of e305f36 with the mixer split into its drawn cell's schematic and the lumped parts around it (six folders of 2797 to 3078 s of CPU, 51 minutes side by side). Their improvements lie within 0.05 dB of the record on e305f36 (+0.83, +0.65 and +8.92 dB). The model's rows are the im3 bench in the CI run of c2ef253. The termination's figure is the same in both, because it holds no amplifier.

On the transistors the ceilings of cases 1 and 2 (4.5 and 2.9 dB) lie below the reference's 6.3 and 10.7 dB, so no input can reach the reference's figures for them behind this mixer at this imbalance, and case 3's 11.7 dB lies above its 7.1 dB. What the ladder still leaves is the port's 2.4 dB over the termination in case 2, the reflection of RF2 − LO at 11.95 GHz, and the pair's own mixing of 4.4 dB in case 1. In case 1 the port lies 0.75 dB under the termination, because a line that the ladder reflects and the mixer mixes again cancels part of the direct product, so the termination is a reference and not a bound. The model's own mixing in case 1 lies 6.1 dB above the transistors', because its pair has no common-mode input.

### With the cascodes in three instances

`make record-im3` on e84ba39, the cascodes drawn as three instances a side with the tank and input re-set around them (design note "Cascodes in three instances"), ran its 18 folders side by side in 5638 s of wall time, 1521 to 2012 s of CPU a folder. The terms at the bench's 20 fF, in dB, and the products in dBc:

| Set, case | Twin (dBc) | Ladder at the port (dBc) | Ladder at the output (dBc) | Termination (dBc) | Ceiling | Port over termination | Pair's own mixing | Improvement |
|---|---|---|---|---|---|---|---|---|
| tt, phase n, 1 | −53.52 | −56.35 | −57.69 | −57.70 | 4.18 | 1.35 | −1.34 | 4.17 |
| tt, phase n, 2 | −53.00 | −53.56 | −53.86 | −56.09 | 3.09 | 2.53 | −0.30 | 0.86 |
| tt, phase n, 3 | −50.11 | −58.82 | −59.50 | −61.42 | 11.31 | 2.60 | −0.68 | 9.39 |
| tt, phase p, 1 | −53.57 | −56.35 | −57.73 | −57.71 | 4.14 | 1.36 | −1.38 | 4.16 |
| tt, phase p, 2 | −52.99 | −53.62 | −53.85 | −56.09 | 3.10 | 2.47 | −0.23 | 0.86 |
| tt, phase p, 3 | −49.95 | −58.32 | −59.38 | −61.04 | 11.09 | 2.72 | −1.06 | 9.43 |
| ss_hot, phase n, 1 | −55.11 | −58.41 | −59.74 | −58.88 | 3.77 | 0.47 | −1.33 | 4.63 |
| ss_hot, phase n, 2 | −52.62 | −54.31 | −54.50 | −56.53 | 3.91 | 2.22 | −0.19 | 1.88 |
| ss_hot, phase n, 3 | −51.59 | −59.53 | −59.88 | −61.31 | 9.72 | 1.78 | −0.35 | 8.29 |

Case 1 gains 3.4 dB against the single cascode instance (+0.79 dB on 33d556e), and all of it is the pair's own mixing, which falls from 4.43 to −1.34 dB at tt, while the port moves the other way, from 0.75 dB under the termination to 1.35 dB over it. The pair now adds no product of its own in any case, at either phase or at ss_hot, which meets the aim of at most 1 dB. The port over the termination, 1.35 to 2.72 dB at tt and 0.47 to 2.22 dB at ss_hot, still misses the aim of 1 dB in every case but case 1 at ss_hot. Cases 1 and 2 stay below their ceilings of 3.8 to 4.2 and 3.1 to 3.9 dB, which lie below the reference's 6.3 and 10.7 dB, and case 3 lies 1.2 to 2.3 dB above the reference's 7.1 dB. With the absorptive input the mixer and the amplifier give 1.2 to 1.5 dB of conversion gain at tt, and with the conventional input 3.1 to 3.3 dB more. Every product lies at least 14.1 dB above the floor that the separation leaves, the least being case 3 with the absorptive input at tt.

## Open

- With the cascodes in three instances, the absorptive input's improvement on the transistors at tt is +4.17, +0.86 and +9.39 dB (+4.16, +0.86 and +9.43 dB with phase p, +4.63, +1.88 and +8.29 dB at ss_hot), against the reference's 6.3, 10.7 and 7.1 dB (section "With the cascodes in three instances"). On the re-centred sizes with one cascode instance a side it was +0.83, +0.65 and +8.92 dB (section "On the re-centred sizes"). Case 2 is set by the mixer's product at the pins, which RF2 − LO at 11.95 GHz, reflected by the ladder, raises. In case 1 the pair's own mixing of lines beside the IF set it with one cascode instance a side (section "On the ladder and the re-centred sizes"), and with three it is gone, so the port and the ceiling set it.
- The model's improvement (the im3 bench at tt, −5.75, +1.13 and +7.08 dB with the cascodes in three instances) lies within 0.3 dB of the transistors' in case 2, 2.3 dB away in case 3 and 9.9 dB away in case 1, where the model's pair mixes 9.90 dB of product of its own and the transistors' pair now none.
- The trace of the lines at the pins on the ladder (section "On the ladder and the re-centred sizes") takes away only the three strongest lines out of band, which in case 1 make 1.6 of the 7.1 dB that the pair adds.
- The improvement depends on the LO's balance (design note "A symmetric ring puts no even-LO product at its IF"). Phase p moves the absorptive input's products by at most 0.2 dB on the transistors.
