# Terms of the calibrated gain spread

The terms below were taken on the first lock's four corners with Ls of 225 and 325 pH. The design note "Calibration over the five corners" records the spread of the present sizes (Ls 270 pH, primary 3.0 nH) over the five corners of the present lock.

The spread of the calibrated gain is set by whatever the search cannot see. We split it into its terms by moving one corner setting at a time away from tt (27 C, 1.2 V, typical MOS, resistors and capacitors) and running the static search and the 8 GHz gain at each point.

## How it was run

Each point runs the analog top with the logic's outputs held, the sensor on, and every code from 0 to 31 in turn. The calibrated code is the last code at which the comparator's inputs still have the sign that sets the bit, which is the code the SAR logic ends at (16 at tt, 21 at ss_hot, 16 at ss_cold and 14 at ff_cold, the same as the calibration transient gives). The gain at that code is then taken from the same two-port as the sparam bench. The scratch scripts are not part of the project, and the figures below are their printed results on this machine. "Extracted" is the netlist from `signoff extract signoff/inabsorb.toml core` in place of `circuits/core.sp`.

## Terms, in dB against tt

| Term | Setting | First cut, plain model, schematic | RF model, extracted, Ls 225 pH, L_zl 750 pH | Now: RF model, extracted, Ls 325 pH, L_zl 700 pH |
|---|---|---|---|---|
| temperature | 105 C | -0.39 | -0.54 | -0.45 |
| temperature | -40 C | +0.08 | +0.31 | +0.27 |
| resistors and capacitors | wcs | -0.65 | -0.34 | -0.22 |
| resistors and capacitors | bcs | +0.36 | +0.24 | +0.13 |
| MOS | ss | -0.05 | +0.08 | +0.09 |
| MOS | ff | -0.05 | +0.01 | -0.01 |
| supply | 1.08 V | -0.30 | -0.43 | -0.33 |
| supply | 1.32 V | +0.15 | +0.24 | +0.19 |
| gain at tt (dB) | | 9.14 | 10.27 | 8.63 |
| corner spread, ff_cold less ss_hot (dB) | | 1.99 | 2.19 | 1.61 |

## What we learned

- The rppd corner of Rs moves the calibrated gm by about ±7.4%, but R_zl, also rppd, moves the input the other way, so the resistor term is smaller than gm alone would give. The larger L_zl of the RF design leaves less of the input to R_zl and halved this term.
- The temperature term is mostly not the sensor. At 105 C with the code raised until the pair's gm equals its tt value, the gain is still 0.36 dB low on the RF model and 0.12 dB low on the plain model, so the RF card's gate and substrate network cost most of it. Tying R2's bulk to its source in a scratch copy left the temperature term as it was, so the body effect of R2 is not its cause either.
- Three quarters of the supply term is the pair's own VDS, which follows VDD through the cascode. With the cascode gate held at 1.2 V while VDD was 1.08 V, the supply term fell from -0.43 to -0.10 dB.
- Stronger degeneration is negative feedback on every term at once. Raising Ls from 225 to 325 pH and lowering L_zl from 750 to 700 pH cut the corner spread from 2.19 to 1.61 dB, for 1.6 dB less gain at tt and a better match, with the NF at ss_hot at 6.0 dB.

## Tried and dropped

| Attempt | Result |
|---|---|
| Rs as rppd with a third of rhigh in series, for a negative temperature coefficient | The rhigh spread (±25%) adds to the resistor term at the two ss corners as much as its temperature coefficient takes from the temperature term at ss_hot, so the corner spread stays at about 2.2 dB. |
| Cascodes 1.5 to 2 times wider, for more VDS on the pair at 1.08 V | The supply term fell by 0.1 dB, but the extra drain capacitance forces a smaller primary and cost 2.2 dB of gain. |
| Cascode gate from VDD through 10 kohm with a two-diode clamp | A passive clamp's knee is soft: clamping at 1.32 V without pulling the gate below 1.08 V at 105 C leaves it within 0.05 V of VDD, so it removes little of the supply term. An active regulator was not tried. |

## Terms on the macro's routes

The table below repeats the split on the drawn blocks' post-layout netlists with the macro's route loads, each point moving one setting from tt and taking the code from a static search of the held analog top with the sensor on (five DC operating points, one a bit, as the SAR logic decides them). That search gives the calibration transient's code at four of the five lock corners and 13 where the transient finds 14 at ss_cold_hv, whose comparator input at code 14 is 0.3 mV from balance. Gain is the sparam bench's two-port at 8 GHz and the noise figure the noise bench's, at that code. "Before" is the landed design of 0a348c3 (L_zl 700 pH, L_g 537 pH, primary 3.5 nH with a 1 nH secondary, Rdamp 2.49 kohm at tt), "after" the sizes of the design note "Margins on the macro's routes" (L_zl 975 pH, L_g 620 pH, L_in1 270 pH, primary 3.3 nH with a 0.8 nH secondary, Rdamp 1.33 kohm). The scratch scripts are not part of the project.

| Term | Setting | Code | Gain before (dB) | Gain after (dB) | NF before (dB) | NF after (dB) |
|---|---|---|---|---|---|---|
| tt | | 11 | 11.48 | 11.37 | 5.92 | 5.44 |
| temperature | -40 C | 10 | +0.30 | +0.26 | -0.81 | -0.76 |
| temperature | 105 C | 13 | -0.49 | -0.43 | +0.83 | +0.79 |
| supply | 1.08 V | 12 | -0.20 | -0.18 | +0.04 | +0.04 |
| supply | 1.32 V | 10 | +0.11 | +0.09 | -0.02 | -0.02 |
| MOS | ss | 12 | -0.10 | -0.14 | +0.08 | +0.07 |
| MOS | ff | 9 | +0.03 | +0.05 | -0.04 | -0.03 |
| resistors and capacitors | wcs | 9 | -0.45 | -0.24 | +0.17 | +0.22 |
| resistors and capacitors | bcs | 14 | +0.40 | +0.20 | -0.16 | -0.22 |

On these sizes the passives and temperature set the spread, and the supply term is under half of what it was on the first lock's sizes. The passives' term halved when the tank was tuned above 8 GHz and damped harder. A best-case rppd raises the calibrated gm and lowers Rdamp at once, so the two partly cancel, and the passives' corner also moves the tank's peak, which counts for less once 8 GHz lies on the peak's lower slope. The noise figure follows temperature almost alone, and the longer L_zl took 0.48 dB off every point.
