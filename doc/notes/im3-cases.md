# Mixing-product cases behind the mixer

The im3 bench puts the double-balanced passive mixer ahead of the amplifier and measures, for each case of the reference's Section III.D (Fig. 13), the in-band third-order mixing product against the IF at the amplifier's output, once with the absorptive input and once with the conventional twin (design note "Conventional twin needs a shunt capacitor to match"). The difference of the two levels is the improvement that the reference gives as 6.3, 10.7 and 7.1 dB.

| Case | LO (GHz) | RF (GHz) | IF (GHz) | Product | Reference improvement |
|---|---|---|---|---|---|
| 1 | 16.05 | 24.05 | 8.00 | 2·LO − RF at 8.05 GHz | 6.3 dB |
| 2 | 20 | 28 and 31.95 | 8.00 | 2·LO − RF2 at 8.05 GHz | 10.7 dB |
| 3 | 15.3 | 23.3 and 38.55 | 8.00 | RF2 − 2·LO at 7.95 GHz | 7.1 dB |

## Bench

Every RF tone is at −30 dBm available and the LO is the mixer bench's, 3 dBm available, both from `mixer::drive_lines`. The product is first order in the RF tone that makes it, so its level against the IF does not move with the RF level as long as the amplifier stays linear (this was not checked by a run at another level). The transient runs 25 ns at a 0.5 ps step limit. From 5 to 25 ns the record is put on a uniform 0.5 ps grid (`linearize`) and projected on cos and sin of the IF and of the product. Every tone is a multiple of 50 MHz, so the 20 ns window holds whole periods of all of them and the projection separates the two lines exactly.

In CI the mixer's transistors drive the Verilog-A model of the amplifier. The bench sources the model bench for its card, so the card and the calibration come from one extraction at the corner, and the instance takes the calibrated code and VB (`vb`) as in the model bench. The conventional card is the same card with R_zl at 10 kohm, L_zl and its loss at zero, the series gate section at the twin's 1.8 nH with its coil loss, and the pin capacitance raised by the twin's 380 fF. `make record-im3` runs the same cases with the transistor amplifier (post-layout netlists, RF card, code held at the calibrated code) at tt and ss_hot, one run folder for each input.

Each switch of the mixer is eight identical instances of a 3-finger PMOS, each with its own gate contact. Without a mismatch draw (every corner of CI and of the record), eight copies of one instance (m=8) are the same circuit, so the bench joins them (`im3::join_copies`) and says so in its log. On case 1 with the absorptive model, 1 ns of the joined and the separate mixer gave the same output and input waveforms within 1e-10 V, the last digit of wrdata, in 1.26 s against 7.04 s of transient. Where a corner draws mismatch the units stay separate.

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

`signoff sim signoff/inabsorb.toml im3 --corner tt` (mixer on the kit's RF card, amplifier as the Verilog-A model extracted at tt, code 11):

| Case | Absorptive (dBc) | Conventional (dBc) | Improvement (dB) | Reference (dB) | Conversion gain, absorptive / conventional (dB) |
|---|---|---|---|---|---|
| 1 | −64.09 | −41.87 | 22.21 | 6.3 | 0.88 / 6.54 |
| 2 | −70.85 | −41.94 | 28.91 | 10.7 | 0.40 / 6.11 |
| 3 | −64.66 | −42.37 | 22.29 | 7.1 | 0.61 / 6.25 |

The bench took 345.5 s of CPU at tt (bench.cpu), about 50 s for each of the six cases and the rest for the calibration and the model's extraction.

## Results on the transistors

`make record-im3` runs `signoff sim signoff/inabsorb.toml im3 --corner CORNER --samples 0 -j 2 --at im3_record=1,2`, one run for each input, each of which prints the model's cases as CI does and then the transistors' cases with its input. At tt (post-layout netlists on the RF card, mixer on the RF card, code 11 held, the same calibration as the run's model cases):

| Case | Absorptive (dBc) | Conventional (dBc) | Improvement (dB) | Model's improvement (dB) | Reference (dB) | Conversion gain, absorptive / conventional (dB) |
|---|---|---|---|---|---|---|
| 1 | −64.34 | −51.63 | 12.71 | 22.21 | 6.3 | 0.71 / 6.06 |
| 2 | −70.39 | −52.85 | 17.54 | 28.91 | 10.7 | 0.33 / 5.66 |
| 3 | −64.01 | −51.65 | 12.36 | 22.29 | 7.1 | 0.38 / 5.80 |

Each transistor case took 31 to 36 minutes for its 25 ns, about 40 times a model case, and the two runs took 6505 s (absorptive) and 6222 s (conventional) of CPU in all, the model's cases among them (bench.cpu). They ran side by side in 1 h 48 min.

## How far the model agrees

With the absorptive input the model gives the product within 0.25, 0.46 and 0.65 dB of the transistors in cases 1 to 3, and the conversion gain within 0.25 dB. With the conventional twin it gives the product 9.8, 10.9 and 9.3 dB higher (−41.9 against −51.6, −52.9 and −51.7 dBc), so its improvement is about 10 dB larger than the transistors'. The magnitude of the input reflection is not the cause: an AC run of both cards from 0.5 to 50 GHz gives −18.96 dB at 8 GHz and −5.77 dB at 40 GHz with the absorptive card (transistors −19.83 and −5.82 dB) and −31.05 dB at 8 GHz with the twin's card (transistors −35.70 dB), within 0.1 dB of total reflection above 20 GHz like the transistors. The twin returns almost all of every component above 20 GHz (within 0.15 dB of total reflection on the transistors), so there the product is a sum of remixed paths whose phases follow the phase of each reflection. The model's lumped input (pad, series section, gate branch and a fixed Cgd) need not hold that phase at 24 to 54 GHz. The absorptive input returns little below 30 GHz, so its product depends far less on it. The phase was not compared with the transistors', and the start-up below is a second cause. Until both are settled, the improvement rows of CI overstate the improvement, and the transistors' figures are the ones to hold against the reference.

## What is left with the absorptive input

Weighting each path of the table above by the reflection that starts it and by the LO harmonic that finishes it (1 for the LO, about 1/3 for 3·LO with square-wave switching), the paths through components above 32 GHz outweigh the others in every case on the transistors:

| Case | Paths below 32 GHz, weighted | Paths above 32 GHz, weighted |
|---|---|---|
| 1 | 0.07 (24.10 GHz) | 0.17 (40.10 GHz, \|S11\| 0.51) |
| 2 | 0.01 (11.95 GHz), 0.12 (28.05 GHz) | at least 0.26 (51.95 GHz, \|S11\| 0.78 at 50 GHz) |
| 3 | 0.11 (7.35 GHz), 0.07 (23.25 GHz), 0.18 (the LO's 30.6 GHz second harmonic) | at least 0.26 (53.85 GHz) |

So what is left of the product with the absorptive input is set mostly by the input's reflection above 32 GHz, where the transistors' S11 is −6.8 dB at 38.5 GHz, −5.8 dB at 40 GHz and −2.2 dB at 50 GHz (noabs table at tt). This is an estimate from the reflections alone and was not measured by a run with the absorption extended upward, which is a later decision.

## Start-up not settled in 5 ns

A window check on the model's case 2, with the same decks run to 30 and 40 ns and projected from 10 to 30 and from 20 to 40 ns, showed that the product is still moving after 5 ns:

| Window (ns) | Absorptive (dBc) | Conventional (dBc) | Improvement (dB) |
|---|---|---|---|
| 5 to 25 (CI) | −70.85 | −41.94 | 28.91 |
| 10 to 30 | −72.74 | −45.52 | 27.22 |
| 20 to 40 | −76.30 | −53.06 | 23.24 |

The IF moved by at most 0.13 dB. These runs are copies of the bench's decks with the end time and window moved, run by hand with ngspice in a scratch folder. The likely cause is the slow bias nodes, which start from the operating point without the LO and are then pumped by it: the mixer's well node (0.6 pF behind two 60 kohm sense resistors in parallel, about 18 ns) and gate bias (1.35 pF behind 60 kohm, about 80 ns), and with the twin the gates' 10 kohm into about 0.6 pF (about 6 ns). A 20 ns window whose IF and product drift spreads each line into its neighbours 50 MHz away, so the rows of CI and the record's figures are provisional until the start-up is settled. The fix is still to be chosen: a longer start-up at a coarser step before the window, or bias nodes that settle within a few ns.

## Open

- ss_hot: the record's runs at ss_hot were not made. At about 35 minutes a case, the two runs of a corner take about 1 h 50 min side by side, and there was time for tt only.
- The start-up above, which must settle before the figures of CI and of the record can be held against the reference's.
- The phase of the model's S11 above 20 GHz against the transistors' with the conventional twin, to find the 10 dB gap above.
- The improvement at tt changes with the twin, which is matched at 8 GHz by one choice of coil and capacitor (design note "Conventional twin needs a shunt capacitor to match"). Its reflection phase out of band is set by that choice as much as by the reference's topology.
