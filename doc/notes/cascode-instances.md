# Cascodes in three instances

Each cascode is now three instances a side of 10 fingers of 7 um, 210 um a side as before, each in its own guard with its gate contacted at both ends. The kit's RF card gives every instance one gate contact of 40 ohm (RGO), so one instance of 10 fingers of 21 um carried 44.6 ohm in series with its gate, four times the drawn gate's 11 ohm, and the gain and the stability at the high codes rested on that figure. Three instances of 42.9 ohm each give 14.3 ohm a side. The gain that the loop through RGO gave is taken back by a tank without a tuning MIM, a smaller secondary MIM, the primary and secondary coils re-set, and slightly shorter Ls and longer L_zl.

| Part | Before (c38a494) | After |
|---|---|---|
| Cascode a side | one instance, 10 fingers of 21 um | three instances, 10 fingers of 7 um each |
| Card's gate resistance a side (its `rg`) | 44.6 ohm | 14.3 ohm |
| Ctune across the primary | MIM 3.56 um square | none |
| Csec across the secondary | MIM 9 um square | MIM 7 um square |
| Primary, secondary | 3.3 nH, 0.8 nH | 4.5 nH, 1.0 nH |
| Ls | 270 pH | 230 pH |
| L_zl | 975 pH | 1050 pH |
| Rdamp, L_g, the ladder, the pair, the bias and the sensor | | unchanged |

## How the design was chosen

Every what-if below is a held-code run of the whole circuit's sparam, noise and stab decks at the five corners with the codes of the CI run of c38a494, on a scratch copy in which only the gain stage's post-layout lines and the analog top's coils were rewritten (scratch scripts, not part of the project). A split keeps the total width and shares the drawn junction areas and perimeters among the instances. None of these parts moves the calibration, because the search reads the replicas alone. The stability margin is μ from 6 to 12 GHz with the card's gate resistance of the cascode as rewritten added again on each side's gate net, at least 20 ohm, as the stab bench now takes it. "Spread" is the spread over the five corners without seeds, and "with RG doubled" the calibrated gain with the card's own gate resistance added again.

Splits on the tank as built:

| Cascode a side | Card's RG a side (ohm) | Gain at 8 GHz (dB) | Spread at 7 / 8 / 9 GHz (dB) | Spread with RG doubled (dB) | Gain change with RG doubled (dB) | μ at code 31, margin added | NF at ss_hot (dB) |
|---|---|---|---|---|---|---|---|
| one of 10 x 21 um (as built) | 44.6 | 10.34 to 11.92 | 0.95 / 1.58 / 2.72 | 2.79 | -0.17 to +1.24 | 0.714 | 6.61 |
| two of 5 x 21 um | 24.6 | 9.95 to 11.03 | 0.71 / 1.08 / 2.32 | 1.70 | +0.98 to +1.60 | 1.051 | 6.38 |
| three of 10 x 7 um | 14.3 | 8.90 to 10.01 | 0.86 / 1.12 / 2.10 | 1.38 | +0.69 to +0.95 | 1.197 | 6.34 |
| four of 10 x 5.25 um | 10.8 | 8.70 to 9.81 | 0.86 / 1.11 / 2.05 | 1.30 | +0.54 to +0.73 | 1.203 | 6.31 |

Every split holds μ, and each lowers the spread at 9 GHz, but the gain falls with the gate resistance, because the loop that the margin guards against is the one that lifted the tank's Q near resonance. With three or four instances the least gain lies a dB under the 9.5 dB floor over the seeds.

### Terms at 7, 8 and 9 GHz

One setting moved from tt at a time, each point calibrated by the whole circuit's transient (extra corners of the scratch copy), on four instances of 10 x 5.25 um with the tank as built, and on the three-instance what-if with the tank and input as chosen below (dB against tt):

| Term | Setting | Four instances, 7 / 8 / 9 GHz | Three instances as chosen, 7 / 8 / 9 GHz |
|---|---|---|---|
| temperature | -40 C | +0.06 / +0.16 / +0.22 | +0.09 / +0.21 / +0.28 |
| temperature | 105 C | -0.16 / -0.29 / -0.40 | -0.21 / -0.38 / -0.49 |
| supply | 1.08 V | -0.14 / -0.15 / -0.19 | -0.16 / -0.18 / -0.23 |
| supply | 1.32 V | +0.06 / +0.08 / +0.11 | +0.07 / +0.09 / +0.13 |
| MOS | ss | -0.22 / -0.18 / -0.04 | -0.25 / -0.18 / -0.02 |
| MOS | ff | +0.10 / +0.09 / -0.01 | +0.11 / +0.08 / -0.04 |
| capacitors | wcs | +0.14 / -0.03 / -0.35 | -0.05 / -0.11 / -0.20 |
| capacitors | bcs | -0.15 / -0.02 / +0.30 | +0.04 / +0.10 / +0.18 |
| resistors | wcs | -0.16 / -0.09 / -0.14 | -0.17 / -0.11 / -0.15 |
| resistors | bcs | +0.21 / +0.12 / +0.16 | +0.21 / +0.13 / +0.17 |
| passives | wcs | -0.02 / -0.13 / -0.51 | -0.22 / -0.22 / -0.36 |
| passives | bcs | +0.05 / +0.10 / +0.45 | +0.25 / +0.22 / +0.34 |

The capacitors' term changes sign across the band: a best-case MIM raises the tank's resonance, and 9 GHz, on its upper slope, gains what 7 GHz loses. At 9 GHz it adds to the passives' resistor term and to temperature, which is why the spread grows from 7 to 9 GHz. Sizing Ctune and Csec by 1/0.9 at the capacitors' best case took only half of the capacitors' term at 9 GHz away, and the ladder's MIMs hold the rest.

### Levers

Single levers on the four-instance point (five corners, no seeds):

| Change | Least gain at 8 GHz (dB) | Spread at 8 / 9 GHz (dB) | Worst s11_band (dB) | S11 to 40 GHz, worst (dB) | μ at code 31, margin added | Other |
|---|---|---|---|---|---|---|
| none | 8.70 | 1.11 / 2.05 | -16.65 | -10.82 | 1.203 | |
| Rs 12% shorter (more calibrated gm) | 9.12 | 1.04 / 1.93 | -16.74 | -10.82 | 1.203 | ss_hot_bcs at code 29, least headroom 34 mV there |
| Ls 240 pH | 9.16 | 1.23 / 2.15 | -16.28 | -10.82 | 1.200 | |
| L_g 700 pH | 8.94 | 1.10 / 2.06 | -17.28 | -10.79 | 1.200 | S11 10 to 14 GHz 0.9 dB worse |
| L_zl 1050 pH | 8.84 | 1.15 / 2.07 | -15.87 | -10.82 | 1.202 | NF 0.12 dB lower |
| primary 3.1 nH | 8.39 | 1.00 / 1.86 | -16.64 | -10.82 | 1.188 | |
| primary 3.5 nH | 8.88 | 1.27 / 2.20 | -16.69 | -10.82 | 1.221 | |
| coupling 0.6 | 8.38 | 1.07 / 1.90 | -16.43 | -10.82 | 1.176 | least gain 7 to 9 GHz 5.76 dB |
| Rdamp 13 um | 9.22 | 1.19 / 2.25 | -16.56 | -10.82 | 1.177 | |
| Rdamp 16 um | 9.56 | 1.25 / 2.39 | -16.49 | -10.82 | 1.150 | |
| no Ctune, primary 4.2 nH, Rs 7% shorter, Ls 240 pH, L_g 700 pH, 10 x 6.5 um | 9.84 | 1.68 / 2.15 | -16.80 | | 1.228 | against 1.38 / 2.26 with Ctune at 3.1 nH |
| the same with Csec 7 um and a 1 nH secondary | 9.78 | 1.59 / 2.03 | -16.86 | -10.70 | 1.260 | |

More calibrated gm is the lever the plan put first, and it cut the spread at every frequency, but it cannot be had here. The DAC's range already lands ff_cold_wcs with IREF 10% high on code 3, its lowest allowed, and a 12% shorter Rs needs 17% more current at ff_cold_wcs and 26% more at ss_hot_bcs, because the hot corner runs at a lower gm/Id. No mirror ratio then keeps both ends inside codes 3 to 28, so the base units of the core's DAC would have to change, and the pair's own headroom at ss_hot_bcs falls to 67 mV with Rs 11% shorter (and the least headroom of any device to 34 mV at code 29 on today's mirror). A wider pair needs a new core. So the gain comes from the tank and the input, in the order of their cost in spread. Taking Ctune out lets every corner's tank resonate on the cascodes' drain capacitance alone, which the MIM's corner does not move, and a smaller Csec with a longer secondary does the same on the secondary. Together they cut the spread at 9 GHz by 0.2 to 0.3 dB for each lever's gain and move it toward 8 GHz, where the goal at 8 GHz has room. Ls buys the most gain for the least out-of-band cost, and L_zl lowers the noise figure. L_g and more gm are not used.

### The number of instances

With the tank and input as chosen (no Ctune, Csec 7 um, primary 4.4 nH on the old wiring, secondary 1 nH, Ls 230 pH, L_zl 1050 pH):

| Cascode a side | Card's RG a side (ohm) | Gain at 8 GHz (dB) | Spread at 7 / 8 / 9 GHz (dB) | Spread with RG doubled (dB) | Gain change with RG doubled (dB) | μ at code 16 / 31, margin added | Worst s11_band (dB) |
|---|---|---|---|---|---|---|---|
| two of 5 x 21 um | 24.6 | 11.20 to 12.72 | 1.18 / 1.53 / 2.18 | 2.16 | +1.04 to +1.67 | 0.971 / 0.906 | -14.43 |
| two of 10 x 10.5 um | 21.5 | 10.46 to 12.07 | 1.29 / 1.60 / 2.15 | 2.11 | +0.96 to +1.47 | 1.182 / 1.099 | -14.55 |
| three of 10 x 7 um | 14.3 | 10.00 to 11.53 | 1.29 / 1.53 / 2.03 | 1.82 | +0.78 to +1.07 | 1.218 / 1.224 | -15.07 |
| four of 10 x 5.25 um | 10.8 | 9.77 to 11.29 | 1.30 / 1.52 / 1.98 | 1.72 | +0.62 to +0.82 | 1.230 / 1.237 | -15.33 |

Two instances of 5 fingers lose the margin at ff_cold_wcs, and two of 10 fingers hold it but meet the spread with RG doubled and s11_band by under 0.1 and 0.6 dB before any seed. Three instances are the fewest that hold every goal with room, and they keep 0.2 dB more of the least gain than four. Over ten seeds at ss_hot, ss_hot_bcs, ss_cold_hv and ff_cold_wcs the three-instance point gave a spread of 1.87 dB at 8 GHz and 2.34 dB at 9 GHz, a least gain of 9.73 dB, NF at most 6.18 dB, s11_band at worst -14.99 dB, μ with the margin at least 1.230 at every code run, and a least headroom of 69.7 mV (the pair at ss_hot_bcs).

## On the drawn block

The block as drawn (design note "Gain stage layout", section "Three cascode instances a side") has 57.77 fF across the primary at tt, against 59.07 fF for the what-if on the old wiring, and 50.57 fF from drain to source a side, against 49.9 fF. Held-code runs on its post-layout netlist put the peak at tt at 8.25 GHz with a 4.5 nH primary, where 4.4 and 4.6 nH gave the least gain 9.98 and 10.12 dB and the spread at 9 GHz 2.01 and 2.07 dB, so the primary is 4.5 nH.

`.ci/run` on a clean clone of 8bb8330 with an empty HOME (the same figures as `signoff run signoff/inabsorb.toml --only spec,goals` on 80beeec), with ten seeds at every corner:

| Corner | Code | Gain at 8 GHz (dB) | Over the seeds (dB) | Gain at 7 / 9 GHz (dB) | 1-dB bandwidth (GHz) | NF at 8 GHz (dB) | s11_band (dB) | Gain change with RG doubled (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11.08 | 10.93 to 11.12 | 9.32 / 10.61 | 1.87 | 5.02 | -16.6 | +0.93 |
| ss_hot | 13 | 10.06 | 9.92 to 10.05 | 8.41 / 9.49 | 1.88 | 6.16 | -15.1 | +0.80 |
| ss_hot_bcs | 21 | 10.45 | 10.44 to 10.50 | 8.84 / 10.07 | 2.00 | 5.69 | -17.3 | +0.83 |
| ss_cold_hv | 14 | 11.62 | 11.44 to 11.62 | 9.72 / 11.53 | 1.94 | 4.06 | -17.3 | +1.10 |
| ff_cold_wcs | 6 | 11.31 | 11.02 to 11.31 | 9.42 / 10.69 | 1.73 | 4.45 | -15.6 | +0.96 |

| Corner | μ, calibrated / code 0 / 16 / 31 | μ 6 to 12 GHz with the card's 14.3 ohm a side added again (20 ohm), calibrated / code 0 / 16 / 31 |
|---|---|---|
| tt | 1.0145 / 1.0150 / 1.0143 / 1.0141 | 1.255 / 1.287 / 1.254 / 1.263 |
| ss_hot | 1.0124 / 1.0128 / 1.0124 / 1.0122 | 1.275 / 1.305 / 1.276 / 1.304 |
| ss_hot_bcs | 1.0172 / 1.0179 / 1.0173 / 1.0170 | 1.302 / 1.326 / 1.297 / 1.322 |
| ss_cold_hv | 1.0170 / 1.0177 / 1.0170 / 1.0167 | 1.246 / 1.268 / 1.246 / 1.251 |
| ff_cold_wcs | 1.0124 / 1.0127 / 1.0121 / 1.0119 | 1.223 / 1.244 / 1.218 / 1.224 |

Over the corners and seeds the gain spreads by 1.47, 1.54, 1.71, 1.95 and 2.18 dB at 7, 7.5, 8, 8.5 and 9 GHz, against 1.27, 1.46, 1.90, 2.65 and 3.07 dB in the CI run of c38a494, and by 1.56 dB over the corners alone at 8 GHz. With the card's gate resistance doubled the calibrated gain spreads by 1.86 dB over the corners, and every corner gains 0.80 to 1.10 dB, where the single instance gave -0.17 to +1.24 dB. The noise figure is at most 6.16 dB, s11_band at worst -15.06 dB, S11 to 40 GHz at worst -10.81 dB, the least headroom 77.4 mV on a DAC unit and 78.5 mV on the pair (both at ss_hot_bcs over its seeds, the pair's row holding the source path's whole drop of 5.30 mV at 55.30 mV), and the supply 15.17 mW at tt. Every stability row now holds with margin, so override's window stays as the routes' current rating sets it, 8 codes either side of the search's result (design note "Current at code 31"), and no longer needs to cover stability.
