# Runs behind the figures

The README's table gives each row at the five corners, and this note keeps what lies behind it: which device and corner bound each figure, the records that the table does not show, and the runs that made them with their times. Unless a paragraph names another run, its figures come from `.ci/run` on a clean clone of 92f2b14 with an empty HOME. The CI runs of 52c3daf and a1404ed and the record of the cost cuts on b2188f8 gave every figure again, the last within the tolerances of the design note "Cost of CI".

## Corners, headroom and spread

The device with the least headroom is a DAC base unit at tt, ss_cold_hv and ff_cold_wcs, the bit-0 DAC cascode at ss_hot and the pair (M1a) at ss_hot_bcs. The gain spread over the five corners is 1.67 dB, against 2.5 dB, and 1.87 dB over corners and mismatch. At the reset code it is 2.70 dB, so calibration now takes out more than a third of it. With the gm target held against rppd, the pair's gm follows the rppd corner of Rs by about ±10%, and that, temperature and supply are most of what remains (`doc/notes/calibration-five-corners.md`). The lowest calibrated gain in the operating range belongs to a fast part at 105 C and 1.08 V, which no locked corner holds: the drift bench calibrates one as the far end of ff_cold_wcs and gives 7.20 dB.

## Reference current range

`make record-range` runs the sparam bench with IREF at 45 and 55 uA at every corner and seed, and in its run on 336dcb1, whose circuits are those of 92f2b14 and whose calibration transients differ only in xmu (every row, corner and seed of the two commits' CI runs gave the same value, bar one seed that 336dcb1's run lost, `doc/notes/comparator-decision-timestep.md`) every one of the 110 calibrations landed within codes 3 to 28:

| Corner | Codes at 45 uA | Codes at 50 uA (the CI run of 92f2b14) | Codes at 55 uA | Least headroom at 45 or 55 uA (mV) |
|---|---|---|---|---|
| tt | 11 to 15 | 9 to 13 | 8 to 11 | 156.7, a DAC base unit |
| ss_hot | 13 to 16 | 11 to 14 | 9 to 12 | 56.7, Mpy of the cascode bias |
| ss_hot_bcs | 22 to 27 | 19 to 23 | 16 to 20 | 51.6, the pair |
| ss_cold_hv | 14 to 17 | 12 to 14 | 10 to 12 | 153.3, a DAC base unit |
| ff_cold_wcs | 5 to 9 | 4 to 7 | 3 to 6 | 245.7, a DAC base unit |

The lowest code is 3, on one seed at ff_cold_wcs with IREF 10% high, and the highest 27, on one seed at ss_hot_bcs with IREF 10% low. `make record-replica` finds codes from a static search of every code, which agree with these within one code (`doc/notes/replica-sweep.md`).

## Drawn core

The drawn core has 889.6 fF of extracted wiring capacitance (`core.wiring_fF` of `signoff run signoff/core.toml` in the same CI run) on 4671 um². Each gate net of the pair carries 30.55 fF of wiring (`signoff extract signoff/core.toml core`), and the two sides agree within 0.01 fF, against the budget of 30 to 40 fF per side equal within 2 fF. The drain and source trunks are 4.5 um of Metal5, which carries 9 mA at the kit's 2 mA/um for 105 C, against up to 8.6 mA a side over every seed and IREF at ss_hot_bcs in `make record-replica`. In that core configuration's run, replica_match lies within ±2.90% at 3σ over 10 seeds at every corner, against ±4%.

## Held code and the absorbing input

After DONE the code is held, so the gain moves with the die. Calibrated at any point and then held, the gain stays within the calibrated range of 7.33 to 9.00 dB of the five corners while the die stays within 40 C and 0.06 V of where it was calibrated. The drift bench in the same run gives 7.41 to 8.84 dB at the window's edges and corners over the five corners, which leaves 0.085 dB to the bottom of that range and 0.156 dB to its top, and 6.38 to 9.70 dB at the far ends of both ranges. The record that sets the window is in `doc/notes/drift-window.md`. With the resistive branch removed and the gates biased through 10 kohm, the input reflection from 0.5 to 16 GHz is -0.10 dB at tt (the noabs bench), against -18.9 dB with it.

## Logic and model

The calibration logic passes its own testbench (1696 checks, 0 failed) and reset test (0 unknown output bits) in Icarus, and the stock OpenROAD flow routes it with no violation, with a worst slack of 0.397 ns at the slow Liberty corner and 0.136 ns at the fast one under a 5% derate (`doc/notes/logic-signoff.md`). The model reads 0.07 to 0.12 dB above the transistors at 8 GHz at every corner (`doc/notes/model.md`).

## Sign-off and simulator settings

In that run both configurations ended SIGNOFF PASS, and the planted faults swapped_comparator, search_never_clears, transformer_coupling and dac_unit_open were each caught. Every calibration transient puts 10 Gohm from every node to ground, which let one mismatch seed's supply ramp converge (`doc/notes/ramp-timestep.md`). The benches take their figures from ngspice's own sp, noise and meas analyses (`doc/notes/ngspice-analyses.md`).

## CI time

The calibration transients of the command benches put the pair and cascodes on the kit's plain card, with the trapezoidal rule at reltol=1e-3, xmu=0.45 and a 5 ns step limit (`doc/notes/comparator-decision-timestep.md`), and the chain run keeps the RF card with the trapezoidal rule at reltol=3e-4, a breakpoint where its 4.5 ns tone starts (`doc/notes/chain-tone-window.md`). `.ci/run` on that clean clone, on eight cores, took 32 min 28 s of wall time and 185 CPU minutes, of which the spec check of `signoff/inabsorb.toml` took 1374 s and its faults check 505 s. In that run a chain run took 8.3 to 9.3 minutes of wall time on one thread, a drift run 4.2 to 5.1 minutes, a model run 129 to 151 s and a calibrated sparam run 63 to 107 s. `make record-range` took 50 minutes of wall time and 151 CPU minutes, beside another CI run on the same machine. `.ci/run` on a clean clone of 52c3daf, whose changes after 92f2b14 are in the documents and one comment of `layout/core.tcl`, gave the same value for every row, corner and seed, with both configurations at SIGNOFF PASS, in 34 min 37 s of wall time and 202 CPU minutes.

`.ci/run` on a clean clone of a1404ed took 31 min 33 s of wall time and 170.9 CPU minutes, beside other runs for about its first half. After the cuts of the design note "Cost of CI", `.ci/run` on a clean clone of b2188f8, alone on eight cores, took 26 min 19 s and 159.4 CPU minutes, of which the spec check of `signoff/inabsorb.toml` took 1183 s and its faults check 329 s. In that run a chain run took 393 to 435 s of CPU on one thread, a drift run 161 to 213 s, a model run 133 to 154 s and a calibrated sparam run 56 to 95 s. `.ci/run` on a clean clone of 7684495, alone on eight cores, took 24 min 54 s and 143.8 CPU minutes, with both configurations at SIGNOFF PASS. The CPU time of every run before and after the cuts is in `doc/notes/ci-cost-cpu-before.txt` and `doc/notes/ci-cost-cpu-after.txt`.
