# Calibration over the five corners

The first lock tied slow MOS to worst-case passives and fast MOS to best-case ones. The rppd of the sensor's Rs varies on its own, and a best-case rppd lowers Rs, so the constant-gm target rises by about 22% against a worst-case one. At ss_hot_bcs (ss, 1.08 V, 105 C, bcs) the landed design needed more than code 31 gave, and the search ended at the rail. The lock now holds five corners, and this note records how the gain path and the DAC were re-sized to cover them.

## What ss_hot_bcs asked of the landed design

We first held the landed design at code 16 and raised IREF until the sensor balanced, which gives the current that the target needs whatever the DAC's range. The balance came at 88.6 uA of IREF, against 58.4 uA at ss_hot, with 11.4 mA in each side of the pair.

| Device | VDS − VDSAT at ss_hot (mV) | At ss_hot_bcs (mV) |
|---|---|---|
| pair M1 | 61 | −16 |
| PMOS mirror into Mb | 73 | −23 |
| DAC base cascode | 58 | −21 |

The pair sits one cascode VGS below VDD, and at 11.4 mA a side that leaves it 0.30 V against a VDSAT of 0.31 V. VB rises to 0.87 V, which leaves the PMOS mirror 0.21 V. The gain at that balance is 6.89 dB, lower than at ss_hot although the target gm is higher.

## Attempts

Each attempt below is a static search of the held analog top (the blocks' schematics with the extracted core, the logic's outputs held by sources, the sensor on, the sign of the comparator's inputs at every code, and the successive-approximation rule on those signs), followed by the two-port and .noise of the sparam and noise benches at the code found. The scratch decks are not part of the project, and the figures are their printed results on this machine. The sign-off run named in the README gives the figures of the design as it stands.

| # | Change | Result at ss_hot_bcs | Cost |
|---|---|---|---|
| 1 | PMOS mirror into Mb twice as wide (400 um) | mirror −23 to +17 mV, pair still −16 mV | none, but the pair is not helped |
| 2 | Cascodes a third wider (280 um) | pair −16 to +24 mV | gain −1.27 dB at tt and −1.04 dB at ss_hot, because the cascodes' drain capacitance sets most of the tank. A smaller primary (2.7 nH) lost more. Dropped. |
| 3 | gm target 9% and 17% lower (Rs l = 2.45 and 2.7 um), Ls kept at 325 pH | pair 9.7 and 8.4 mA a side, pair margin +27 and +62 mV | gain at ss_hot 7.38 and 7.08 dB, at tt 8.31 and 7.94 dB |
| 4 | Target 18% lower with Ls re-centred from 260 to 300 pH | pair 8.3 mA, margin 55 to 68 mV | see below |

The lower target is the change that fixes the cause. It lowers the current at every corner by about a fifth, and the gain that it costs comes back from less degeneration. Over the grid of attempt 4 the gain at ss_hot and the spread from ss_hot to ss_cold_hv move together along one line, about 0.4 dB of spread for each dB of gain, while the target itself moves the gain with almost no change of spread. So the target is set as high as the pair's headroom at ss_hot_bcs allows, and Ls sets the trade between the least gain and the spread.

| Rs l (um) | Ls (pH) | L_zl (pH) | ss_hot (dB) | ss_hot_bcs (dB) | ss_cold_hv (dB) | Spread (dB) | Pair margin at ss_hot_bcs (mV) |
|---|---|---|---|---|---|---|---|
| 2.65 | 260 | 700 | 7.85 | 8.05 | 9.73 | 1.88 | 55 |
| 2.65 | 280 | 700 | 7.63 | 7.81 | 9.41 | 1.78 | 55 |
| 2.75 | 260 | 700 | 7.70 | 8.02 | 9.57 | 1.87 | 68 |
| 2.75 | 280 | 700 | 7.49 | 7.78 | 9.27 | 1.78 | 68 |
| 2.75 | 280 | 650 | 7.35 | 7.61 | 9.09 | 1.74 | 68 |

These points hold IREF at the continuous balance, so they carry no code step. Rs l = 2.75 um (52 ohm at tt) leaves the pair about 70 mV at ss_hot_bcs and 50 mV on its worst seed.

## DAC range

The codes must cover the corners, mismatch and IREF within ±10% together. At the continuous balance the current needed runs from ff_cold_wcs to ss_hot_bcs over a ratio of 2.2, so with IREF high at one end and low at the other the span is about 2.7, and mismatch adds a code or two at each end. A linear DAC with I = Iu·(b + code) covers (b + 28)/(b + 3) between codes 3 and 28, which puts b at 9 or less. The old base of 16 units covered 2.3.

The first cut of the new DAC had b = 4 and a 1:14 mirror at L = 0.3 um. Its codes ran from 6 (ff_cold_wcs, IREF 55 uA) to 25 (ss_hot_bcs, IREF 45 uA), but the DAC units had only 22 mV at ss_hot_bcs with IREF 45 uA. Their VDS is Ix·Rb, and Ix follows IREF while Rb follows the rppd corner, so the two lows meet there. Rb was raised from 42 to 48 kohm, and the PMOS pair that copies Ix into the cascode bias (Mpx, Mpy) was widened from 2 to 8 um, because Mpy had only 51 mV at ss_hot with IREF 55 uA and the higher vcas would have taken that away. The units then kept 58 mV.

The PMOS mirror's own gain moved the codes further than the corners did: at 1.08 V and VB near 0.83 V its output sees 0.25 V, and at 1.32 V and VB near 0.64 V it sees 0.68 V, so channel-length modulation gave 24 uA of Mb current per unit at ss_hot_bcs and 28 uA at ff_cold_wcs. Moving the mirror from L = 0.3 to 0.5 um took two codes out of the span, which allowed a larger base and smaller steps.

| DAC | Ls (pH) | ss_hot over 10 seeds (dB) | ss_cold_hv over 10 seeds (dB) | Spread (dB) | Codes, ff_cold_wcs at 55 uA | Codes, ss_hot_bcs at 45 uA | Least margin at IREF 50 uA (mV) |
|---|---|---|---|---|---|---|---|
| b = 4, 1:14, L = 0.3 um | 280 | 7.19 to 7.51 | 9.01 to 9.33 | 2.14 | 4 to 6 | 22 to 26 | 105 at ss_hot (a DAC cascode) |
| b = 7, 1:12, L = 0.5 um | 280 | 7.29 to 7.54 | 8.94 to 9.35 | 2.06 | 3 to 5 | 22 to 27 | 112 at ss_hot (a DAC cascode) |
| b = 6, 6:76, L = 0.5 um | 300 | 7.10 to 7.35 | 8.67 to 9.03 | 1.94 | 3 to 6 | 22 to 26 | 52 at ss_hot_bcs (pair) |
| b = 4, 6:82, L = 0.5 um | 300 | 6.99 to 7.37 | 8.72 to 9.03 | 2.04 | 4 to 7 | 22 to 26 | 51 at ss_hot_bcs (pair) |

The first two rows ran with Rb at 45 kohm and the last two at 48 kohm. The first two have no seeds at ss_hot_bcs with IREF 50 uA, and at 45 uA their least margins were 46 and 47 mV on a DAC unit. The design takes the third row: 6 base units, so that dac0 keeps the centre of the common-centroid array, and a 6:76 mirror, I(Mb) = 12.7 Iu·(6 + code). It is the only row that holds both the 7 dB and the 2 dB aims. Its one weakness is the low end, where the seed with the least current at ff_cold_wcs and IREF 55 uA lands at code 3, the last code inside the range. b = 4 keeps a code more at that end, for 0.1 dB more spread and 0.1 dB less gain.

The step of one code is now about 5% of the current at the two corners that set the spread, against 3% before. The search ends on the code below the balance, so a seed can sit up to one step low. With the lighter degeneration the gain follows the current at about 2 to 2.5 dB per unit of ln(I), so a step moves the gain by about 0.12 dB, and the code steps and mismatch together spread each corner's seeds over 0.25 to 0.36 dB.

## The tank, and a fast part at 105 C

The drift bench calibrates each corner's part at the far ends of both ranges as well, so the ff_cold_wcs run calibrates a fast part at 105 C and 1.08 V. With the sizes above (Ls 300 pH, primary 3.2 nH) that part calibrated at code 9 with 7.04 dB, below ss_hot's 7.26 dB, so ss_hot no longer held the lowest gain in the operating range. The pair's calibrated gm was the same at both (41.7 and 41.3 mS a side), so the difference lies in the rest of the gain path, not in the sensor. Its window edge at 1.14 V gave 7.24 dB, under the least calibrated gain of the five corners, and the goal drift_margin_bottom_db failed by 0.019 dB in the sign-off run of f0abbe6 (where the chain at ss_hot and ff_cold_wcs also failed, see the note "Chain tone window without a point").

A scan of the input network and the load at fixed codes showed which parts move that difference:

| Change from Ls 300 pH, primary 3.2 nH | Fast part at 105 C, 1.14 V, less ss_hot (dB) | ss_cold_hv less ss_hot (dB) |
|---|---|---|
| none | −0.017 | 1.71 |
| Ls 280 or 325 pH | −0.007, −0.028 | 1.80, 1.61 |
| L_zl 650 or 750 pH | −0.015, −0.019 | 1.68, 1.75 |
| L_in 200 or 300 pH | −0.017, −0.018 | 1.73, 1.70 |
| primary 3.0 or 3.4 nH | +0.072, −0.105 | 1.54, 1.89 |

Only the tank moves it. The cascodes' drain capacitance sets most of the tuning, and a smaller primary puts the peak above 8 GHz, where the gain moves less with the corner. A second scan over the primary and Ls gave:

| Primary (nH) | Ls (pH) | ss_hot (dB) | ss_cold_hv (dB) | Spread (dB) | Fast part at 105 C, 1.14 V, margin (dB) |
|---|---|---|---|---|---|
| 2.9 | 270 | 7.15 | 8.73 | 1.58 | +0.13 |
| 3.0 | 270 | 7.32 | 8.99 | 1.67 | +0.09 |
| 3.0 | 280 | 7.21 | 8.83 | 1.62 | +0.08 |
| 3.1 | 270 | 7.46 | 9.22 | 1.76 | +0.04 |
| 3.1 | 280 | 7.36 | 9.07 | 1.71 | +0.04 |

The design takes 3.0 nH and 270 pH, which raises the least corner gain by 0.06 dB and lowers the spread by 0.05 dB against 3.2 nH and 300 pH, and puts the peak at 8.1 GHz at ss_hot and 8.2 GHz at tt. The fast part calibrated at 105 C and 1.08 V gives 7.20 dB, still below ss_hot's 7.33 dB, but its window now stays 0.085 dB above the least corner. The lowest calibrated gain in the operating range is therefore that of a fast part at 105 C and 1.08 V, which no locked corner holds, and the drift bench is where it shows.

## What moved with it

- The pair carries up to 8.6 mA a side on the highest seed at ss_hot_bcs (`make record-replica`), against 8.4 mA at ss_hot before, so the drain and source trunks of the core went from 4.2 to 4.5 um of Metal5 (9 mA at 2 mA/um for 105 C).
- Mb carries 0.40 mA at tt, against 0.46 mA, and the match bench of the core feeds that current.
- At ff_cold_wcs Mb carries about 0.30 mA, so VB settles more slowly on its 10 pF of driver allowance. The chain and sparam benches calibrate through the 5 pF per side of the driver at every corner.
- The reset code 10000 now gives more current than typical needs (tt calibrates at code 11), so the uncalibrated rows at tt print a higher gain and power than the calibrated ones.
