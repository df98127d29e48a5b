# Margins on the macro's routes

Once the route loads came from the macro's extraction, the noise figure at 8 GHz missed the specification at ss_hot (7.08 dB against 7) and the gain spread over corners and mismatch sat at 2.44 dB against 2.5. We re-centred the analog top on those routes with four coils and one resistor, and no new device. The project's own goals now hold the noise figure at most 6.7 dB at every corner and the spread at most 2.2 dB over the five corners and their ten seeds, 0.3 dB inside the specification's limits.

| Part | Before (0a348c3) | After (e305f36) |
|---|---|---|
| L_zl | 700 pH | 975 pH |
| L_g | 537 pH | 620 pH |
| L_in1 | 254 pH | 270 pH |
| Primary, secondary | 3.5 nH, 1 nH | 3.3 nH, 0.8 nH |
| Rdamp (rppd, 2 um wide) | 19 um, 2.49 kohm at tt | 10 um, 1.33 kohm at tt |

The coils sit in the analog top and outside the macro, so only the gain stage's layout changed (Rdamp shorter under the same drain plates), and the route loads written again by `layout/route_caps.tcl` moved by under 0.01 fF.

## How the levers were chosen

The design note "Terms of the calibrated gain spread" holds the split of gain and noise figure into one corner setting at a time on these routes. Before the change the spread came from the passives' corner (-0.45 and +0.40 dB) and temperature (-0.49 and +0.30 dB), and the noise figure followed temperature. Each lever was first tried on held-code copies of the sparam, noise and stab decks of a calibrated run at the five corners, with the codes of the calibration, because none of these parts moves the calibration (scratch scripts, not part of the project):

| Lever | Worst NF (dB) | Gain over the five corners (dB) | Worst s11_band (dB) | What it cuts |
|---|---|---|---|---|
| none | 7.08 | 10.21 to 12.33 | -16.2 | |
| L_zl 800, 900 pH | 6.90, 6.73 | 10.42 to 12.62, 10.62 to 12.88 | -15.5, -14.6 | R_zl's share of the noise, at 0.08 dB more spread a 100 pH |
| 20 fF at each gate, ideal, L_zl 700 and 900 pH | 6.98, 6.63 | 10.35 to 12.49, 10.76 to 13.04 | -15.4, -14.3 | the same as 50 pH more of L_zl, for 0.7 dB of in-band match |
| cascode gates at min(VDD, 1.1 V), ideal, L_zl 900 pH | 6.73 | 10.62 to 12.64 | -14.6 | the supply term, 0.25 dB of spread |
| L_zl 900 pH, Ls 300 and 330 pH | 6.78, 6.84 | 10.16 to 12.27, 9.72 to 11.70 | -15.0, -15.4 | every term a little, for 0.45 dB of gain a 30 pH |
| L_zl 900 pH, primary 3.3, 3.1, 3.0 nH | 6.73 | 10.52 to 12.49, 10.26 to 11.94, 10.06 to 11.61 | -14.7 to -14.9 | the passives' and temperature terms, 0.14 dB of spread a 0.1 nH |

The primary was the lever that the earlier terms had not shown. With the tank tuned above 8 GHz the cold corners, whose gain is highest, and the best-case passives sit lower on its slope, and L_zl could then be lengthened for the noise figure. The shorter primary costs stability at the high codes, though: with the landed 2.49 kohm, μ at code 31 fell to 0.878 at ff_cold_wcs with a 3.1 nH primary and L_zl at 950 pH. Rdamp was therefore shortened until every code from 0 to 31 held μ above 1 at every corner, and the secondary shortened and L_g lengthened to win back the gain that the damping took.

## Results

Calibrated runs at the five corners with ten seeds each (`signoff sim signoff/inabsorb.toml sparam noise stab power model` on e305f36; before, the CI run of a2c8280):

| Corner | Code | Gain at 8 GHz (dB) | Over the seeds (dB) | NF at 8 GHz (dB) | s11_band (dB) | mu |
|---|---|---|---|---|---|---|
| tt | 11 | 11.48 -> 11.37 | 11.25 to 11.66 -> 11.15 to 11.55 | 5.92 -> 5.44 | -18.8 -> -15.8 | 1.0067 -> 1.0090 |
| ss_hot | 13 | 10.21 -> 10.34 | 10.03 to 10.34 -> 10.16 to 10.48 | 7.08 -> 6.61 | -16.4 -> -14.6 | 1.0057 -> 1.0076 |
| ss_hot_bcs | 21 | 10.98 -> 10.76 | 10.93 to 11.07 -> 10.71 to 10.86 | 6.73 -> 6.15 | -20.2 -> -16.5 | 1.0080 -> 1.0109 |
| ss_cold_hv | 14 | 12.33 -> 11.92 | 12.16 to 12.46 -> 11.74 to 12.06 | 4.95 -> 4.46 | -20.1 -> -16.4 | 1.0080 -> 1.0109 |
| ff_cold_wcs | 6 | 11.50 -> 11.58 | 11.13 to 11.65 -> 11.21 to 11.74 | 5.21 -> 4.82 | -16.2 -> -14.8 | 1.0057 -> 1.0076 |

The spread over the corners went from 2.12 to 1.58 dB and over corners and seeds from 2.44 to 1.90 dB, the worst noise figure from 7.08 to 6.61 dB. The least gain over the seeds is 10.16 dB, S11 to 40 GHz -10.82 dB at ss_hot_bcs, the least in-band gain from 7 to 9 GHz 8.12 dB, the power at tt 15.2 mW and the least headroom over the seeds 76.3 mV, as before, because the bias did not change. The model still agrees within its rows (gain 0.215 to 0.366 dB, S11 0.0255 to 0.0287).

The in-band match is the price. L_zl now lies about 15% above R²·Cgs, so s11_band is -14.6 dB at ss_hot against -16.4, 0.6 dB inside the -14 dB floor that the project holds for trading.

## Not built

- A MIM of about 20 fF at each gate, beside the gate strap, bought no more noise figure than 50 pH of L_zl and took 0.7 dB of in-band match, and it would have needed a device in the macro outside every block.
- An upper clamp on the cascode gates takes 0.25 dB off the spread with an ideal source. A passive clamp's knee is too soft (design note "Terms of the calibrated gain spread"), and an active one needs a reference that holds within 20 mV of VDD at 1.08 V and 105 C. The primary gave more for less.

## Stability at every code

Override can hold any code, and a fast part at -40 C carries about three times its calibrated current at code 31. With the landed 2.49 kohm and 3.5 nH, μ at code 31 was 0.980 at 8.3 GHz at ff_cold_wcs. The stab bench now also holds codes 0 and 31, and takes μ from 6 to 12 GHz with 44 ohm more in series with each cascode's gate, twice the RF card's gate resistance (design note "Stability on the post-layout netlist"). On e305f36 (`signoff sim signoff/inabsorb.toml stab --samples 0` at the five corners):

| Corner | mu, calibrated code | mu, code 0 | mu, code 31 | Twice the gate resistance, calibrated code | Twice the gate resistance, code 31 |
|---|---|---|---|---|---|
| tt | 1.0090 | 1.0092 | 1.0088 | 1.147 | 0.942 at 7.9 GHz |
| ss_hot | 1.0076 | 1.0077 | 1.0075 | 1.173 | 1.184 |
| ss_hot_bcs | 1.0109 | 1.0112 | 1.0108 | 1.180 | 1.193 |
| ss_cold_hv | 1.0109 | 1.0112 | 1.0106 | 1.066 at 7.9 GHz | 0.874 at 8.0 GHz |
| ff_cold_wcs | 1.0076 | 1.0077 | 1.0073 | 1.069 at 7.5 GHz | 0.718 at 7.7 GHz |

The least μ from 0.1 to 50 GHz now lies at 50 GHz at every code. Before the change, with twice the gate resistance, the calibrated code itself fell to 0.918, 0.791 and 0.838 at tt, ss_cold_hv and ff_cold_wcs, because the figures of 1.13 and more in the stability note were taken before the input ladder and the macro's routes.

The margin at the high codes of the cold corners is still missing. At ff_cold_wcs it is lost from code 8 up (0.989 at code 8, 0.82 at the reset code 16, which the pins hold when CLK is stopped), so no limit on override can keep it at every code that the pins can set. Held-code sp runs of each corner's held circuit with 44 ohm in series with each cascode's gate, as the stab bench puts it, at codes 0, 4, 8, 12, 16, 20, 24, 28 and 31 and from two below to three above the calibrated code, run outside the benches on the cells of the design as built (whose gains at the calibrated codes equal the CI run's), give the highest code that keeps μ from 6 to 12 GHz at 1 or more:

| Corner | Calibrated code | Highest code with the margin | μ there, and one code above |
|---|---|---|---|
| tt | 11 | 22 | 1.004, 0.994 |
| ss_hot | 13 | 31 | 1.172 at its least (code 16) |
| ss_hot_bcs | 21 | 31 | 1.178 at its least (code 16) |
| ss_cold_hv | 14 | 17 | 1.008, 0.992 |
| ff_cold_wcs | 6 | 7 | 1.026, 0.989 |

Only a window of one code above the search's result would keep the margin at ff_cold_wcs, and the track record loads codes up to 7 away from it through override, so the window stays at 8. μ with the card's own gate resistance stays above 1.007 at codes 0 and 31 and at the calibrated code (rows stability_code0, stability_code31 and stability); the other codes were not run with it. A lever not yet drawn is the cascode as several instances, each with its own gate contacts, which divides the card's 40 ohm per instance among them (architecture, "Post-layout netlists"). Held-code sp runs outside the benches, on the same cells with each cascode's line rewritten as ng=5 with m=2 or ng=2 with m=5 (the same width, standing for two or five drawn instances, the drain and source areas shared among them) and the rest of the circuit as built:

| Cascode | Series resistance added at each gate | Gain at 8 GHz, calibrated code, tt / ss_hot / ss_hot_bcs / ss_cold_hv / ff_cold_wcs (dB) | μ 6 to 12 GHz at code 31, least over the corners |
|---|---|---|---|
| one instance, 10 fingers (as built) | none | 11.37 / 10.34 / 10.76 / 11.92 / 11.58 | 1.137 |
| one instance, 10 fingers (as built) | 44 ohm | | 0.717 |
| two of 5 fingers | none | 10.69 / 9.94 / 10.18 / 11.03 / 10.89 | 1.201 |
| two of 5 fingers | 24 ohm | | 1.058 |
| five of 2 fingers | none | 10.20 / 9.59 / 9.80 / 10.53 / 10.33 | 1.212 |
| five of 2 fingers | 10 ohm | | 1.201 |

The added resistances for the split cascodes are estimates of the card's own per side (its 40 ohm per instance divided among them, with the poly's share), not readings of the card, and the stab bench's rewrite handles one cascode a side only. Split in two, the cascode keeps μ above 1 at code 31 at every corner with that margin, and loses 0.4 to 0.9 dB of gain, because the gate resistance's feedback that lifts the tank's Q near resonance is the same loop that the margin guards against. The damping resistor would then be lengthened to win the gain back, which moves the spread and the noise figure, so the split is a re-centring of its own and is not built here. Held-code runs of the same decks with the damping resistor shorter:

| Rdamp (um of rppd, kohm at tt) | Coils | Least gain over the corners (dB) | Twice the gate resistance, code 31, ff_cold_wcs |
|---|---|---|---|
| 12, 1.59 | primary 3.1 nH, secondary 0.9 nH, L_g 620 pH, L_zl 950 pH | 10.25 | 0.648 |
| 10, 1.33 | as built | 10.34 | 0.718 |
| 8, 1.07 | primary 3.1 nH, secondary 0.9 nH, L_g 620 pH, L_zl 950 pH | 9.34 | 0.875 |

The 8 um resistor already costs a dB of gain at ss_hot and puts the least gain under the 9.5 dB floor over the seeds, and it still misses, so the row stands in `signoff/pending`.

The split was then built as three instances a side of 10 fingers of 7 um, with the tank and input re-set around it, and every code now holds the margin at every corner (design note "Cascodes in three instances"). The single instance's figures above are the history.
