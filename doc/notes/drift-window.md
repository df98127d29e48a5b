# Recalibration window

After DONE the code and IREF are held, so the pair's current no longer follows the die. We measure how far the gain then moves with temperature and supply, and give the datasheet a window: a part keeps its gain within the calibrated range as long as the die stays within ±40 C and ±0.06 V of the point where it was calibrated. Beyond that, EN must be toggled to recalibrate, which takes under 1 µs.

## The record with the cascodes in three instances

`make record-drift` on e84ba39 (design note "Cascodes in three instances"), its five corners side by side in 133 s of wall time beside the im3 trace record, keeps the window at ±40 C and ±0.06 V, with every run's temperature and supply read back as asked. The edges give 10.27 to 11.50 dB over the five corners, inside the calibrated 10.06 to 11.62 dB with 0.213 dB to spare at the bottom and 0.119 dB at the top, and the far ends 9.16 to 12.22 dB. With a code held the gain falls by 1.07 to 1.21 dB from -40 C to 105 C and rises by 0.24 to 0.30 dB for each 0.1 V more supply, against 1.15 to 1.33 dB and 0.25 to 0.31 dB with one cascode instance a side. A fast part calibrated at 105 C and 1.08 V gives 10.30 dB, 0.24 dB above ss_hot.

## The record on the macro's route loads

`make record-drift` on the circuits of 3dd0f19 (the analog top's route loads from the macro's extraction, design note "The IP macro"), its five corners side by side in 489 s of wall time beside other records, keeps the window at ±40 C and ±0.06 V. Every run read its temperature and supply back from ngspice as asked. The edges give 10.43 to 12.21 dB over the five corners, inside the calibrated 10.21 to 12.33 dB with 0.223 dB to spare at the bottom and 0.122 dB at the top, and the far ends 9.26 to 12.93 dB. From -40 C to 105 C the held gain falls by 1.26 to 1.35 dB, and by 0.26 to 0.32 dB for each 0.1 V less supply. The table of every corner is in the datasheet, section "Recalibration window".

On the sizes of the design note "Margins on the macro's routes", `make record-drift` on e305f36, its five corners side by side beside other records, keeps the window at ±40 C and ±0.06 V, with every run's temperature and supply read back as asked. The edges give 10.55 to 11.81 dB over the five corners, inside the calibrated 10.34 to 11.92 dB with 0.213 dB to spare at the bottom and 0.112 dB at the top, and the far ends 9.40 to 12.54 dB. From -40 C to 105 C the held gain falls by 1.15 to 1.33 dB, and by 0.25 to 0.31 dB for each 0.1 V less supply. The margins are within 0.01 dB of those on the earlier sizes.

## The record on the post-layout netlist

`make record-drift` on c55a25a (damped 3.5 nH primary, every block on its post-layout netlist, the five corners one after another) gave the table below. Every run read its temperature and supply back from ngspice and matched the point asked for. The window stays at ±40 C and ±0.06 V: its edges give 9.50 to 10.68 dB over the five corners, inside the calibrated 9.26 to 10.81 dB of the run in the README with 0.236 dB to spare at the bottom and 0.131 dB at the top, where the run of 748e91d left 0.030 dB at the bottom.

| Corner | Code | Calibrated at | Gain there | At -40 C | At 105 C | At 1.08 V | At 1.32 V | Within ±40 C | Within ±0.06 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 27 C, 1.2 V | 10.235 | 10.650 | 9.505 | 9.860 | 10.523 | 9.884 to 10.515 | 10.061 to 10.387 |
| tt | 14 | 105 C, 1.08 V | 9.536 | 10.677 | 9.536 | 9.536 | 10.220 | 9.536 to 9.942 | 9.536 to 9.748 |
| ss_hot | 13 | 105 C, 1.08 V | 9.261 | 10.506 | 9.261 | 9.261 | 10.011 | 9.261 to 9.702 | 9.261 to 9.497 |
| ss_hot | 8 | -40 C, 1.32 V | 10.432 | 10.432 | 9.134 | 9.640 | 10.432 | 10.178 to 10.432 | 10.269 to 10.432 |
| ss_hot_bcs | 21 | 105 C, 1.08 V | 9.472 | 10.684 | 9.472 | 9.472 | 10.265 | 9.472 to 9.903 | 9.472 to 9.745 |
| ss_hot_bcs | 14 | -40 C, 1.32 V | 10.808 | 10.808 | 9.658 | 10.130 | 10.808 | 10.581 to 10.808 | 10.677 to 10.808 |
| ss_cold_hv | 14 | -40 C, 1.32 V | 10.808 | 10.808 | 9.658 | 10.130 | 10.808 | 10.581 to 10.808 | 10.677 to 10.808 |
| ss_cold_hv | 21 | 105 C, 1.08 V | 9.472 | 10.684 | 9.472 | 9.472 | 10.265 | 9.472 to 9.903 | 9.472 to 9.745 |
| ff_cold_wcs | 6 | -40 C, 1.32 V | 10.496 | 10.496 | 9.329 | 9.794 | 10.496 | 10.258 to 10.496 | 10.347 to 10.496 |
| ff_cold_wcs | 9 | 105 C, 1.08 V | 9.356 | 10.501 | 9.356 | 9.356 | 10.005 | 9.356 to 9.749 | 9.356 to 9.547 |

ss_hot_bcs and ss_cold_hv are the same slow part with best-case passives calibrated at opposite ends, so their rows agree.

## The record on earlier sizes

`make record-drift` runs the drift bench at each corner with `--at drift_sweep=1`. Each run calibrates twice, at the corner's own point and at the far ends of both ranges, and holds each code found at every 10 K step from its calibration point along temperature (at the calibration supply) and at every 0.02 V step along supply (at the calibration temperature). Every run read its temperature and supply back from ngspice and matched the point asked for.

The record below was run on the extracted core (`signoff sim signoff/inabsorb.toml drift --corner CORNER --samples 0 --at drift_sweep=1`, the four corners side by side on a loaded machine). The sweeps of all four corners finished. At tt and ss_hot the bench then ran past the 30 minutes that signoff allowed a bench at the time, while taking its own window points after the sweep, so those two runs printed their sweeps but no figures. The bench now has `minutes = 90`. The bench's own figures for all four corners come from the sign-off run named in the README.

| Corner | Code | Calibrated at | Gain there | At -40 C | At 105 C | At 1.08 V | At 1.32 V | Within ±40 C | Within ±0.06 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 27 C, 1.2 V | 8.633 | 8.955 | 7.999 | 8.170 | 8.945 | 8.334 to 8.858 | 8.429 to 8.801 |
| tt | 23 | 105 C, 1.08 V | 7.704 | 8.727 | 7.704 | 7.704 | 8.648 | 7.704 to 8.097 | 7.704 to 8.034 |
| ss_hot | 21 | 105 C, 1.08 V | 7.539 | 8.647 | 7.539 | 7.539 | 8.581 | 7.539 to 7.957 | 7.539 to 7.917 |
| ss_hot | 10 | -40 C, 1.32 V | 8.957 | 8.957 | 7.920 | 8.113 | 8.957 | 8.768 to 8.957 | 8.799 to 8.957 |
| ss_cold | 16 | -40 C, 1.08 V | 8.489 | 8.489 | 7.421 | 8.489 | 9.377 | 8.320 to 8.489 | 8.489 to 8.805 |
| ss_cold | 16 | 105 C, 1.32 V | 8.347 | 9.377 | 8.347 | 7.421 | 8.347 | 8.347 to 8.711 | 8.185 to 8.347 |
| ff_cold | 14 | -40 C, 1.32 V | 9.154 | 9.154 | 8.242 | 8.484 | 9.154 | 8.994 to 9.154 | 9.024 to 9.154 |
| ff_cold | 26 | 105 C, 1.08 V | 7.873 | 8.926 | 7.873 | 7.873 | 8.744 | 7.873 to 8.274 | 7.873 to 8.172 |

All gains are in dB, with the code held and only the one setting moved. The calibrated range over the four corners is 7.539 dB (ss_hot) to 9.154 dB (ff_cold). A code found at the far ends is not the code of the corner's own point, and it gives its own calibrated gain there (7.70 dB for a typical part calibrated at 105 C and 1.08 V).

With the code held the gain falls by 0.9 to 1.1 dB from -40 C to 105 C and by about 0.3 to 0.4 dB for each 0.1 V less supply, with every code and at every corner. That is about 30% less than on the first cut, because the stronger degeneration of the RF design holds the gain against the device as well as against the code. At the far ends a held code gives 7.42 to 9.38 dB, so no held code falls below 6 dB anywhere in the operating range, but the spread of 1.96 dB would add to the calibrated spread.

## Choice of the window

The window must hold wherever the die is within it, so the bench checks the edges and the corners of the box of ±DT and ±DV around each calibration point, where both settings have moved. We keep the window found on the first cut, ±40 C and ±0.06 V: within it every gain of the record stays inside the calibrated range (the least is the calibration point of ss_hot itself, the highest that of ff_cold), so the window adds nothing to the corner spread. The goals `drift_margin_top_db` and `drift_margin_bottom_db` fail if a window edge leaves the range. The record would allow a wider window on this design, which was not measured at the bench's own points and is not claimed.

## Bench runs at the chosen window

`signoff sim signoff/inabsorb.toml drift --corner CORNER --samples 0` at ss_cold and ff_cold, on the extracted core, as part of the record above:

| Corner | Codes | Window edges and corners (dB) | Far ends (dB) |
|---|---|---|---|
| ss_cold | 16, 16 | 8.185 to 8.805 | 7.421 to 9.377 |
| ff_cold | 14, 26 | 8.172 to 9.024 | 7.533 to 9.682 |

## The five corners

The lock now holds five corners, and the sizes changed for them (design note "Calibration over the five corners"). The window stays at ±40 C and ±0.06 V. In the CI run of 92f2b14 the drift bench gave, at the window's edges and corners over the five corners, 7.41 to 8.84 dB, inside the calibrated range of 7.33 dB (ss_hot) to 9.00 dB (ss_cold_hv), so drift_margin_bottom_db is 0.085 dB and drift_margin_top_db 0.156 dB. At the far ends a held code gives 6.38 to 9.70 dB.

The tightest edge is no longer a locked corner's own. The ff_cold_wcs run calibrates a fast part at 105 C and 1.08 V as its far end, which finds code 9 and 7.20 dB, below ss_hot, and that code held at 1.14 V gives the least edge, 7.41 dB. With the primary at 3.2 nH and Ls at 300 pH this edge fell 0.019 dB under the calibrated range, and the primary at 3.0 nH took it back inside.

## Record on the drawn blocks

`make record-drift` was run again on 748e91d, with every block drawn and the cascodes in 10 fingers (the five corners side by side with `--out build/record/drift/CORNER`, on a machine shared with the range and model records). Every sweep finished:

| Corner | Code | Calibrated at | Gain there | At -40 C | At 105 C | At 1.08 V | At 1.32 V | Within ±40 C | Within ±0.06 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 27 C, 1.2 V | 11.913 | 12.298 | 11.218 | 11.607 | 12.147 | 11.581 to 12.173 | 11.771 to 12.036 |
| tt | 14 | 105 C, 1.08 V | 11.301 | 12.364 | 11.301 | 11.301 | 11.855 | 11.301 to 11.686 | 11.301 to 11.474 |
| ss_hot | 13 | 105 C, 1.08 V | 11.014 | 12.195 | 11.014 | 11.014 | 11.625 | 11.014 to 11.438 | 11.014 to 11.208 |
| ss_hot | 8 | -40 C, 1.32 V | 12.051 | 12.051 | 10.799 | 11.395 | 12.051 | 11.808 to 12.051 | 11.917 to 12.051 |
| ss_hot_bcs | 21 | 105 C, 1.08 V | 11.508 | 12.578 | 11.508 | 11.508 | 12.134 | 11.508 to 11.897 | 11.508 to 11.726 |
| ss_hot_bcs | 14 | -40 C, 1.32 V | 12.595 | 12.595 | 11.559 | 12.056 | 12.595 | 12.396 to 12.595 | 12.492 to 12.595 |
| ss_cold_hv | 14 | -40 C, 1.32 V | 12.595 | 12.595 | 11.559 | 12.056 | 12.595 | 12.396 to 12.595 | 12.492 to 12.595 |
| ss_cold_hv | 21 | 105 C, 1.08 V | 11.508 | 12.578 | 11.508 | 11.508 | 12.134 | 11.508 to 11.897 | 11.508 to 11.726 |
| ff_cold_wcs | 6 | -40 C, 1.32 V | 11.945 | 11.945 | 10.786 | 11.357 | 11.945 | 11.710 to 11.945 | 11.820 to 11.945 |
| ff_cold_wcs | 9 | 105 C, 1.08 V | 10.886 | 12.008 | 10.886 | 10.886 | 11.425 | 10.886 to 11.275 | 10.886 to 11.044 |

All gains are in dB, with the code held and only the one setting moved. Over the five corners the calibrated range is 11.01 dB (ss_hot) to 12.60 dB (ss_cold_hv). With the code held the gain falls by 1.04 to 1.25 dB from -40 C to 105 C and by 0.54 to 0.66 dB from 1.32 V to 1.08 V. Within ±40 C and ±0.06 V of each locked corner's own calibration point the held gain stays inside the calibrated range. The fast part calibrated at 105 C and 1.08 V (the far end of ff_cold_wcs) finds 10.89 dB at its own point, below every locked corner, and within its window it reaches 11.04 to 11.28 dB. The drift bench judges that window's edges, whose least is 11.04 dB, 0.03 dB above the calibrated range. The window therefore stays at ±40 C and ±0.06 V.

