# Mixing-product cases behind the mixer

The im3 bench puts the double-balanced passive mixer ahead of the amplifier and measures, for each case of the reference's Section III.D (Fig. 13), the in-band third-order mixing product against the IF at the amplifier's output, once with the absorptive input and once with the conventional twin (design note "Conventional twin needs a shunt capacitor to match"). The difference of the two levels is the improvement that the reference gives as 6.3, 10.7 and 7.1 dB.

| Case | LO (GHz) | RF (GHz) | IF (GHz) | Product | Reference improvement |
|---|---|---|---|---|---|
| 1 | 16.05 | 24.05 | 8.00 | 2·LO − RF at 8.05 GHz | 6.3 dB |
| 2 | 20 | 28 and 31.95 | 8.00 | 2·LO − RF2 at 8.05 GHz | 10.7 dB |
| 3 | 15.3 | 23.3 and 38.55 | 8.00 | RF2 − 2·LO at 7.95 GHz | 7.1 dB |

## Bench

Every RF tone is at −30 dBm available and the LO is the mixer bench's, 3 dBm available, both from `mixer::drive_lines`. The product is first order in the RF tone that makes it, so its level against the IF does not move with the RF level as long as the amplifier stays linear (this was not checked by a run at another level). The transient runs 25 ns at a 0.5 ps step limit. From 5 to 25 ns the record is put on a uniform 0.5 ps grid (`linearize`) and projected on cos and sin of every 50 MHz line from 7.5 to 8.5 GHz, at the amplifier's output and at the mixer's IF port. Every tone is a multiple of 50 MHz, so the 20 ns window holds whole periods of all of them.

The LO's start moves the mixer's bias and, with the twin, the IF port's common mode for tens of nanoseconds, and the IF's drifting amplitude puts a skirt on the lines beside it (design note "Mixer bias settling"). A single run read that skirt and not the product. Each case therefore runs twice, the second time with the RF tone that makes the product turned, RF1 by 90 degrees in case 1 and RF2 by 180 degrees in cases 2 and 3. `im3::separate` takes the product's phasor from the two runs, because the product turns by the tone's phase times its order in the tone while the IF and its skirt turn with the IF. The bench prints the separated product in dBc against the IF, the single run's figure beside it, and the separation's floor: the highest separated line from 7.5 to 8.5 GHz that no term of order 9 or less kept by the separation reaches (`im3::floor_lines`). A product less than 6 dB above its floor prints `resolved = 0`.

In CI the mixer's transistors drive the Verilog-A model of the amplifier. The bench sources the model bench for its card, so the card and the calibration come from one extraction at the corner, and the instance takes the calibrated code and VB (`vb`) as in the model bench. The conventional card is the same card with R_zl at 10 kohm, L_zl and its loss at zero, the series gate section at the twin's 1.8 nH with its coil loss, and the pin capacitance raised by the twin's 380 fF. The bench also runs the mixer into 50 ohm a side returned to VB, the termination that absorbs at every frequency, and prints its product at the IF port beside the absorptive input's. `make record-im3` runs the cases with the transistor amplifier (post-layout netlists, RF card, code held at the calibrated code), one run folder for each case and input.

Each switch of the mixer is eight identical instances of a 3-finger PMOS, each with its own gate contact. Without a mismatch draw (every corner of CI and of the record), eight copies of one instance (m=8) are the same circuit, so the bench joins them (`im3::join_copies`) and says so in its log. On case 1 with the absorptive model, 1 ns of the joined and the separate mixer gave the same output and input waveforms within 1e-10 V, the last digit of wrdata, in 1.26 s against 7.04 s of transient.

## Which terms land on the product's line

With every frequency counted in 50 MHz lines (case 2: LO 400, RF1 560, RF2 639), a term a·LO + b·RF1 + c·RF2 lands on the product's line when it equals ±161 (±159 in case 3). A search of every term up to order 12 finds only the table's third-order term, except in case 2, where −5·LO + 5·RF1 − RF2 (order 11) lands there too. The IF's line holds only RF1 − LO, and in case 2 also 6·LO − 4·RF1 (order 10). Terms of order 10 and 11 are far below the third-order one, so the two projections measure the IF and the named product.

The product reaches its line by more than one path, and all of them are the same term. A double-balanced mixer passes only odd harmonics of the LO to its differential IF, so the even term 2·LO − RF does not come from the switches directly. It comes from a component at the IF port that the amplifier's input reflects and that the mixer mixes again with an odd LO harmonic:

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

## Results on the model

`signoff sim signoff/inabsorb.toml im3 --corner tt --samples 0` on eaa31f9 (mixer on the kit's RF card, amplifier as the Verilog-A model extracted at tt, code 11). Each figure is in dBc against the IF at the amplifier's output, the floor beside it:

| Case | Absorptive, separated (floor) | Conventional, separated (floor) | Improvement (dB) | Single run, absorptive / conventional | Reference (dB) |
|---|---|---|---|---|---|
| 1 | −129.4 (−118.0) | −82.1 (−80.9) | 47.3 | −83.5 / −32.8 | 6.3 |
| 2 | −118.5 (−109.3) | −99.1 (−91.2) | 19.4 | −81.1 / −35.3 | 10.7 |
| 3 | −92.0 (−80.6) | −67.4 (−55.0) | 24.6 | −77.3 / −35.1 | 7.1 |

Every product lies under its floor, so none of the improvements is resolved, and the rows print the difference of two figures that sit at the floor. The separation takes the single run's skirt down by 45 to 60 dB in cases 1 and 2. In case 3 the separated lines fall smoothly from 7.5 to 8.5 GHz, from −55 to −73 dBc with the twin, which is the skirt of 3·LO − RF2 at 7.35 GHz. That line is first order in RF2 too, so the separation keeps its skirt along with the product.

The conversion gain of the mixer and model together is 0.91, 1.00 and 0.57 dB with the absorptive input and 6.29, 6.05 and 5.78 dB with the twin. The twin's reflective match gives about 5 dB more voltage at the gates. The bench took 945 s of CPU at tt (bench.cpu): the calibration, the model's extraction, 12 runs on the model and 6 on the mixer alone.

A longer start-up lowers the floor at its cause. Copies of the case 3 decks of this run, started with a 2 ps step limit for 45 ns and held to 0.5 ps from 45 to 65 ns by a source whose corners fall every 0.5 ps, took 121 s each against about 45 s. With the twin the single run's skirt at 7.95 GHz fell from −35 to −64 dBc and the separated lines to −83 to −112 dBc, with the product at −88 dBc. With the absorptive input the separated lines on the odd 50 MHz lines, which terms odd in RF2 can reach, lay at −102 to −108 dBc and the product at −106 dBc. Neither product was resolved there either. CI keeps the 5 ns start-up, because 18 runs of 121 s would take about 36 CPU minutes.

## What is left with the absorptive input

The mixer into 50 ohm a side absorbs at every frequency, so what it leaves at the IF port is the mixer's own product. In the same run it read −103.8, −109.8 and −90.9 dBc at the port (floors −100.1, −102.6 and −79.8 dBc), and the absorptive input −112.6, −103.3 and −89.7 dBc (floors −104.7, −99.4 and −79.2 dBc). The absorptive input leaves no more product at the port than the ideal termination, within the floors. The input's reflection above 32 GHz (−5.8 dB at 40 GHz and −2.2 dB at 50 GHz on the transistors at tt) therefore does not set what is left on the model, and the absorption was not extended upward. The aim of S11 at most −10 dB from 0.5 to 40 GHz is missed by 4.2 dB at 40 GHz at tt (model bench, transistors' S11, on 7749d7f).

## Results on the transistors

`make record-im3 IM3_CORNERS=tt` on the tree of eaa31f9 ran each case and input in its own folder, six at once (post-layout netlists with the pair and cascodes on the RF card, the mixer on the RF card, code 11 held). Each folder took 3957 to 4380 s of CPU (bench.cpu), its two transistor runs of 25 ns about 33 minutes each. In dBc against the IF at the output, the floor beside each:

| Case | Absorptive, separated (floor) | Conventional, separated (floor) | Single run, absorptive / conventional | Conversion gain, absorptive / conventional (dB) |
|---|---|---|---|---|
| 1 | −126.6 (−116.0) | −98.2 (−95.3) | −77.5 / −48.5 | 0.71 / 6.00 |
| 2 | −128.7 (−110.0) | −103.3 (−101.9) | −86.0 / −52.7 | 0.80 / 5.87 |
| 3 | −92.4 (−80.4) | −81.4 (−69.1) | −74.0 / −50.1 | 0.37 / 5.58 |

As on the model, every product lies under its floor, so the record resolves no improvement either. The differences of the separated figures would be 28.4, 25.4 and 11.0 dB, against the reference's 6.3, 10.7 and 7.1 dB, and they are differences of floors.

## How far the model agrees

With the absorptive input the model's floors lie within 2 dB of the transistors' (−118.0, −109.3 and −80.6 dBc against −116.0, −110.0 and −80.4 dBc), and its conversion gain lies 0.2 dB above the transistors' in every case (0.91, 1.00 and 0.57 dB against 0.71, 0.80 and 0.37 dB). With the twin the model's single run reads 15 to 17 dB more skirt than the transistors' (−32.8, −35.3 and −35.1 dBc against −48.5, −52.7 and −50.1 dBc), and its floors sit 11 to 14 dB higher, so the model's conventional input drifts more after the LO's start than the transistors' does. Its conversion gain with the twin lies within 0.3 dB of the transistors'. The cause was not traced. One difference that acts on the common mode is that the model's VB is fixed at its parameter `vb`, where the transistors' VB is held by Mb and can move with the mixer's rectified current.

## Open

- The products are not resolved on the model, because the start-up of 5 ns leaves skirts above them even after the separation. A start-up long enough for the twin's common mode costs about four times the bench's CPU time.
- ss_hot: the record's runs at ss_hot were not made. Each transistor run of 25 ns takes about 33 CPU minutes, and a corner takes twelve of them.
- The model's S11 above 20 GHz, which misses the model_s11 row (`signoff/pending`), and its phase against the transistors' with the twin.
