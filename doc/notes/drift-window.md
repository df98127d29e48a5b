# Recalibration window

After DONE the code and IREF are held, so the pair's current no longer follows the die. We measure how far the gain then moves with temperature and supply, and give the datasheet a window: a part keeps its gain within the calibrated range as long as the die stays within ±40 C and ±0.06 V of the point where it was calibrated. Beyond that, EN must be toggled to recalibrate.

## The record

`make record-drift` runs the drift bench at each corner with `--at drift_sweep=1` (`signoff sim signoff/inabsorb.toml drift --corner CORNER --samples 0 --at drift_sweep=1`, on the schematic). Each run calibrates twice, at the corner's own point and at the far ends of both ranges, and holds each code found at every 10 K step from its calibration point along temperature (at the calibration supply) and at every 0.02 V step along supply (at the calibration temperature). Every run read its temperature and supply back from ngspice and matched the point asked for. The whole record took about 20 CPU minutes.

| Corner | Calibrated at | Code | Gain there (dB) |
|---|---|---|---|
| tt | 27 C, 1.2 V | 16 | 9.139 |
| tt | 105 C, 1.08 V | 22 | 8.477 |
| ss_hot | 105 C, 1.08 V | 20 | 7.823 |
| ss_hot | -40 C, 1.32 V | 10 | 8.836 |
| ss_cold | -40 C, 1.08 V | 15 | 8.455 |
| ss_cold | 105 C, 1.32 V | 15 | 8.305 |
| ff_cold | -40 C, 1.32 V | 14 | 9.806 |
| ff_cold | 105 C, 1.08 V | 25 | 8.976 |

The gains at the corners' own points equal those of the sparam bench. The calibrated range over the four corners is therefore 7.823 dB (ss_hot) to 9.806 dB (ff_cold), 1.98 dB.

Gain in dB with the code held, against the change of temperature in K from the calibration point, toward the end named:

| Corner | Code | Calibrated at | Toward | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 80 | 100 | End |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 27 C, 1.2 V | -40 C | 9.139 | 9.208 | 9.270 | 9.326 | 9.374 | 9.413 | 9.444 | | | 9.460 |
| tt | 16 | 27 C, 1.2 V | 105 C | 9.139 | 9.065 | 8.986 | 8.902 | 8.813 | 8.721 | 8.626 | | | 8.446 |
| tt | 22 | 105 C, 1.08 V | -40 C | 8.477 | 8.583 | 8.686 | 8.786 | 8.881 | 8.971 | 9.056 | 9.210 | 9.337 | 9.498 |
| ss_hot | 20 | 105 C, 1.08 V | -40 C | 7.823 | 7.936 | 8.046 | 8.153 | 8.255 | 8.353 | 8.446 | 8.615 | 8.757 | 8.954 |
| ss_hot | 10 | -40 C, 1.32 V | 105 C | 8.836 | 8.799 | 8.754 | 8.700 | 8.638 | 8.569 | 8.494 | 8.328 | 8.144 | 7.679 |
| ss_cold | 15 | -40 C, 1.08 V | 105 C | 8.455 | 8.431 | 8.397 | 8.353 | 8.300 | 8.239 | 8.171 | 8.015 | 7.837 | 7.375 |
| ss_cold | 15 | 105 C, 1.32 V | -40 C | 8.305 | 8.415 | 8.523 | 8.627 | 8.729 | 8.827 | 8.921 | 9.095 | 9.249 | 9.490 |
| ff_cold | 14 | -40 C, 1.32 V | 105 C | 9.806 | 9.780 | 9.745 | 9.702 | 9.652 | 9.596 | 9.533 | 9.391 | 9.231 | 8.827 |
| ff_cold | 25 | 105 C, 1.08 V | -40 C | 8.976 | 9.082 | 9.184 | 9.283 | 9.377 | 9.467 | 9.551 | 9.704 | 9.831 | 9.999 |

Gain in dB against the change of supply in V from the calibration point:

| Corner | Code | Calibrated at | Toward | 0 | 0.02 | 0.04 | 0.06 | 0.08 | 0.10 | 0.12 | End |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 27 C, 1.2 V | 1.08 V | 9.139 | 9.065 | 8.987 | 8.905 | 8.819 | 8.727 | 8.630 | 8.630 |
| tt | 16 | 27 C, 1.2 V | 1.32 V | 9.139 | 9.211 | 9.279 | 9.344 | 9.408 | 9.469 | 9.528 | 9.528 |
| tt | 22 | 105 C, 1.08 V | 1.32 V | 8.477 | 8.581 | 8.677 | 8.768 | 8.852 | 8.932 | 9.008 | 9.391 |
| ss_hot | 20 | 105 C, 1.08 V | 1.32 V | 7.823 | 7.937 | 8.042 | 8.140 | 8.230 | 8.315 | 8.394 | 8.790 |
| ss_hot | 10 | -40 C, 1.32 V | 1.08 V | 8.836 | 8.768 | 8.697 | 8.624 | 8.548 | 8.469 | 8.387 | 7.797 |
| ss_cold | 15 | -40 C, 1.08 V | 1.32 V | 8.455 | 8.572 | 8.681 | 8.782 | 8.878 | 8.968 | 9.053 | 9.490 |
| ss_cold | 15 | 105 C, 1.32 V | 1.08 V | 8.305 | 8.246 | 8.185 | 8.122 | 8.055 | 7.986 | 7.913 | 7.375 |
| ff_cold | 14 | -40 C, 1.32 V | 1.08 V | 9.806 | 9.747 | 9.687 | 9.625 | 9.560 | 9.494 | 9.424 | 8.944 |
| ff_cold | 25 | 105 C, 1.08 V | 1.32 V | 8.976 | 9.071 | 9.160 | 9.244 | 9.323 | 9.398 | 9.468 | 9.831 |

With the code held, the gain falls by 1.0 to 1.2 dB from -40 C to 105 C and by about 0.4 dB for each 0.1 V less supply, with every code and at every corner, and both changes add in dB. Note that a code found at the far ends is not the code of the corner's own point. The fast part found code 25 at 105 C and 1.08 V, against 14 at ff_cold, and with that code held at -40 C and 1.32 V it gives 10.87 dB, 1.06 dB above the top of the calibrated range.

## Choice of the window

The window must hold wherever the die is within it, so we check the whole box of ±DT and ±DV around each calibration point and not only its edges. The points where both temperature and supply have moved were estimated from the record by adding the two changes in dB, which the bench confirms (at tt, -13 C and 1.26 V, 9.579 dB estimated and 9.585 dB measured). The window is the largest box, in steps of 10 K and 0.02 V, in which every code stays within the calibrated range of 7.823 to 9.806 dB, so that the window adds nothing to the corner spread. Every gain in it is far above 6 dB.

| Window | Least gain, other codes (dB) | Highest gain, other codes (dB) | Inside 7.823 to 9.806 dB |
|---|---|---|---|
| ±40 C, ±0.06 V | 8.122 | 9.645 | yes |
| ±40 C, ±0.08 V | 8.055 | 9.724 | yes |
| ±40 C, ±0.10 V | 7.986 | 9.799 | yes, by 0.007 dB |
| ±50 C, ±0.06 V | 8.122 | 9.735 | yes |
| ±50 C, ±0.08 V | 8.055 | 9.814 | no |
| ±60 C, ±0.04 V | 8.171 | 9.735 | yes |

"Other codes" leaves out the two codes whose calibration points set the ends of the range (ss_hot's code 20 at 7.823 dB and ff_cold's code 14 at 9.806 dB). Their points are ends of both ranges, so within their own boxes their gain can only move toward the middle of the range. The top is always set by the fast part's code 25 found hot and at 1.08 V, cooled and with its supply raised, and the bottom by the slow part's code 15 found at 105 C and 1.32 V with its supply lowered. The boxes on the edge trade temperature for supply, and we take ±40 C and ±0.06 V, which keeps 0.16 dB below the top of the range for mismatch and for the estimate of the corners of the box.

## Bench runs at the chosen window

`signoff sim signoff/inabsorb.toml drift --corner CORNER --samples 0` at each corner, on the schematic, with the window at ±40 C and ±0.06 V. Each run made 2 calibration transients and 14 to 19 held-code runs of 3 AC points around 8 GHz, and the four took 14 CPU minutes.

| Corner | Codes | Window edges and corners (dB) | Far ends (dB) | CPU (s) |
|---|---|---|---|---|
| tt | 16, 22 | 8.583 to 9.585 | 7.947 to 10.472 | 229 |
| ss_hot | 20, 10 | 8.140 to 8.638 | 6.765 to 10.006 | 214 |
| ss_cold | 15, 15 | 8.122 to 8.782 | 7.375 to 9.490 | 207 |
| ff_cold | 14, 25 | 9.244 to 9.652 | 8.027 to 10.869 | 188 |

Over the four corners the window's edges lie from 8.122 to 9.652 dB, inside the calibrated range, so the spread goal with the window stays at 1.98 dB. At the far ends the gain runs from 6.77 dB (the slow part's code found at -40 C and 1.32 V, held at 105 C and 1.08 V) to 10.87 dB, a spread of 4.1 dB, which is why the datasheet gives the window and never claims the held code alone.
