# Device sweep of the pair's finger at L = 0.13 um

We size the gain pair from the kit's own data. `tclsh records/device_sweep.tcl` (also `make sweep`) sweeps one 2 um finger of `sg13_lv_nmos` at VDS = 0.45 V at each corner, on the plain model and on the RF model (`rfmode=1`). The finger is what the extraction of the drawn core gives for every unit, one device a finger with no `ng`. Cgg is Im(Yg)/ω at 1 GHz with the drain grounded for AC, and fT is |h21| times the frequency at 8 GHz, so the RF card's gate network and non-quasi-static charge are in both. The table was printed by that script on this machine.

| corner | model | VGS (V) | gm/Id (1/V) | fT (GHz) | Id/W (uA/um) | Cgg (fF/um) | VDSAT (V) |
|---|---|---|---|---|---|---|---|
| tt | plain | 0.70 | 7.52 | 33.1 | 46.7 | 1.699 | 0.240 |
| tt | RF | 0.65 | 8.82 | 23.3 | 31.1 | 1.893 | 0.212 |
| tt | RF | 0.70 | 7.52 | 28.8 | 46.7 | 1.952 | 0.240 |
| tt | RF | 0.75 | 6.45 | 34.0 | 66.2 | 2.007 | 0.268 |
| ss_hot | RF | 0.75 | 6.24 | 27.8 | 52.8 | 1.901 | 0.264 |
| ss_hot | RF | 0.80 | 5.37 | 31.0 | 70.5 | 1.953 | 0.289 |
| ss_cold | RF | 0.75 | 8.80 | 26.5 | 36.4 | 1.939 | 0.205 |
| ss_cold | RF | 0.80 | 7.39 | 32.3 | 54.5 | 1.994 | 0.234 |
| ff_cold | RF | 0.70 | 7.36 | 33.2 | 58.9 | 2.087 | 0.249 |

## What we took from it

- The RF card has the plain model's DC, but a one-finger device carries 15% more gate charge (1.95 against 1.70 fF/um at tt) and its fT at 8 GHz is 13% lower. A device of three or more fingers gets back to about 1.50 fF/um in the schematic, but the extraction splits every finger apart, so the drawn pair always sees the one-finger figure. We therefore keep the schematic's unit at two fingers of 2 um, whose RF Cgg (1.90 fF/um) is within 3% of the extracted one.
- At the pair's operating point (VGS near 0.75 V at tt after calibration, about 60 uA/um) the effective gate capacitance gm/ωT of one side is near 340 fF. With R = 50 ohm that puts L_zl = R²·Cgs near 850 pH, and ωT·Ls = R needs Ls near 270 pH. The values in `circuits/input_network.sp` and `circuits/gain_stage.sp` were then set on the extracted core and sit a little below these, where gain and match balance.
- VDSAT is at most 0.31 V at every corner at the pair's density, so at 1.08 V the cascode with its gate at VDD leaves M1 about 0.1 V of margin.
