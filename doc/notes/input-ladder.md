# Input ladder

Each input side runs from the pin through a ladder to the node zp, where the R_zl branch and the gate coil meet. The ladder is the reference's gate section made lossy (Section II.B, equation (15), and Section III.A, where the series gate coil becomes LC sections whose shunt capacitors are low-Q junctions): a lossy shunt at the pin, L_in1, a lossy shunt at the middle node, L_in2, and then L_g from zp to the gate. The shunts are drawn in `input_network` (a MIM in series with rppd to VSS) and the coils sit in the analog top. Below the band the ladder is a low-pass near 50 ohm that carries the IF to the constant-resistance pair of branches. Toward 30 GHz the middle shunt turns resistive (ωRC = 1 at 30 GHz, 50 GHz for the pin shunt), so the ladder dissipates what the mixer puts there, where the single 250 pH section handed it to the gates.

| Part | Per side | Where | Why this size |
|---|---|---|---|
| Pin shunt | 40 fF with 79 ohm (MIM 10.27 by 2.53 um, rppd 2.53 by 0.5 um) | input_network, XCinp and XRinp | small and lossy, so that it holds S11 from 20 to 40 GHz with the pin's 30 fF of wiring and costs little in band |
| L_in1 | 254 pH | analog top, lin1 | first series arm of the low-pass |
| Middle shunt | 236 fF with 22.3 ohm (MIM 17.35 by 8.99 um, rppd 8.99 by 0.5 um) | input_network, XCmp and XRmp | the main shunt; its resistance lies near the coils' impedance at 30 GHz, so it dissipates there, and more resistance costs noise in band |
| L_in2 | 623 pH | analog top, lin2 | second series arm, to the node zp |
| L_g | 537 pH | analog top, lgate | one more pole from zp to the gates above the band, and 1.5 dB more gate voltage in band |
| L_zl, R_zl | 700 pH, 48.4 ohm | unchanged | the constant-resistance branch |
| Wire loads | 30 fF at the pin, 10 fF at mp and at zp | analog top | estimated routes between blocks |

The shunts' drawn values and rows are in the design note "Input network layout".

## How the sizes were found

The sizes come from a search over the five corners on a nodal model of one side of the differential input. The model takes the gates' differential impedance from an sp run of the post-layout amplifier with the source at the gates and the R_zl branch held off the gates by 1 H, and the amplifier's four noise parameters at 8 GHz from noise runs of the same deck with five source impedances. The coils carry the project's coil loss (Q of 10 at 8 GHz), the shunts their MIM and rppd values at each corner from AC runs of the kit's cards, with the drawn wiring and bottom-plate capacitance, and R_zl its corner value. Its noise sums the source at 290 K, every resistor at the corner temperature and the amplifier's noise at the source impedance that the gates see. At the sizes above the model gives S11 within 0.2 dB of the post-layout runs below 40 GHz (−13.4 against −13.5 dB at 40 GHz at tt), the gates' voltage within 0.04 dB, and the noise figure within 0.02 dB at every corner. Its scripts were scratch and are not kept, and the search that chose the sizes ran on an earlier model of the same kind whose files were not kept either.

The search held the architecture's budgets for the ladder: S11 at most −10 dB from 0.5 to 40 GHz at every corner, the gates' voltage from 24 to 54 GHz at least 10 dB under that of the single section at tt, gain at 8 GHz at most 1 dB lower and noise figure at most 0.3 dB higher at every corner. μ was checked afterwards on the transistors.

## Results

The figures below come from `signoff sim signoff/inabsorb.toml BENCH --corner C --samples 0` for the sparam, noise, stab and model benches, on b5fd5a4 with the ladder and on eb6ad90 with the single 250 pH section (post-layout netlists, the code calibrated at each corner, the same codes on both). The gates' voltage is the noise bench's `gates_*` figures, |V(gp) − V(gn)| against the 1 V differential EMF of the 100 ohm source, and S11 at 40 and 50 GHz is read from the model bench's transistor sweep.

| Corner (code) | Gain at 8 GHz (dB) | NF at 8 GHz (dB) | S11 7 to 9 GHz (dB) | Worst S11 0.5 to 40 GHz (dB) | S11 at 40 / 50 GHz (dB) | Least μ, 0.1 to 50 GHz |
|---|---|---|---|---|---|---|
| tt (11), single section | 10.23 | 5.30 | −19.2 | −5.6 | −5.6 / −2.1 | 1.0066 |
| tt (11), ladder | 11.78 | 5.78 | −16.9 | −13.3 | −13.5 / −10.1 | 1.0068 |
| ss_hot (13), single section | 9.26 | 6.39 | −17.8 | −5.5 | −5.5 / −2.1 | 1.0056 |
| ss_hot (13), ladder | 10.54 | 6.91 | −15.0 | −14.2 | −14.2 / −10.7 | 1.0058 |
| ss_hot_bcs (21), single section | 9.47 | 6.30 | −20.2 | −5.5 | −5.5 / −2.1 | 1.0079 |
| ss_hot_bcs (21), ladder | 11.26 | 6.58 | −17.0 | −11.4 | −12.5 / −9.3 | 1.0082 |
| ss_cold_hv (14), single section | 10.81 | 4.41 | −20.0 | −5.5 | −5.5 / −2.0 | 1.0078 |
| ss_cold_hv (14), ladder | 12.60 | 4.82 | −16.9 | −11.9 | −12.9 / −9.5 | 1.0082 |
| ff_cold_wcs (6), single section | 10.49 | 4.49 | −17.4 | −5.8 | −5.8 / −2.1 | 1.0057 |
| ff_cold_wcs (6), ladder | 11.81 | 5.08 | −14.5 | −14.4 | −14.4 / −10.8 | 1.0058 |

| Corner | Gates' voltage at 24 / 32 / 40 / 48 GHz, single section (dB) | The same with the ladder (dB) | Drop at 24 / 32 / 40 / 48 GHz (dB) |
|---|---|---|---|
| tt | −4.61 / −3.44 / −3.89 / −6.10 | −16.59 / −22.67 / −28.92 / −34.20 | 12.0 / 19.2 / 25.0 / 28.1 |
| ss_hot | −4.67 / −3.53 / −4.07 / −6.29 | −17.18 / −23.24 / −29.41 / −34.54 | 12.5 / 19.7 / 25.3 / 28.3 |
| ss_hot_bcs | −4.57 / −3.53 / −4.16 / −6.38 | −16.22 / −22.44 / −28.75 / −34.16 | 11.7 / 18.9 / 24.6 / 27.8 |
| ss_cold_hv | −4.44 / −3.25 / −3.72 / −5.97 | −15.80 / −21.98 / −28.34 / −33.78 | 11.4 / 18.7 / 24.6 / 27.8 |
| ff_cold_wcs | −4.83 / −3.55 / −3.89 / −6.08 | −17.22 / −22.95 / −29.08 / −34.23 | 12.4 / 19.4 / 25.2 / 28.2 |

`.ci/run` on a clean clone of 2e48c74 gave the same figures with the ladder to the last printed digit. The gates' voltage peaks at 24 GHz with the ladder (−16.6 dB at tt) and at 33 to 35 GHz with the single section (−3.4 dB), 13.2 dB apart. Every budget is met except the noise figure's: S11 stays at or below −11.4 dB to 40 GHz at every corner, the gates' voltage lies 11.4 to 12.5 dB under the single section's at 24 GHz, where the drop is least, and about 28 dB under at 48 GHz, the gain rises by 1.28 to 1.79 dB, and μ is unchanged. The gain spread over the corners grows from 1.55 to 2.06 dB, against the 2.5 dB goal. The in-band match falls by 2.3 to 3.2 dB but stays at −14.5 dB or better, and the compression point of the model falls by 1.9 dB at tt (design note "Verilog-A model", section "With the ladder").

## Noise

The noise figure rises by 0.48, 0.53, 0.28, 0.41 and 0.59 dB at tt, ss_hot, ss_hot_bcs, ss_cold_hv and ff_cold_wcs, against the budget of 0.3 dB, and stays under the specification's 7 dB (6.91 dB at ss_hot). The noise bench's own deck at tt, run by hand with parts made noiseless, splits the rise. With the four shunt resistors as noiseless resistors of their tt values the figure is 5.571 dB, so the shunts make 0.20 dB of noise (and so make noise in the bench, as they must). With the three ladder coils' loss noiseless it is 5.304 dB, so the coils' 7 ohm of loss a side at Q = 10 makes 0.47 dB. The two add to more than the whole rise, because the gate coil's 1.5 dB of gate voltage lowers the pair's own share. The coils' Q is the project's lumped assumption (the kit has no inductor model), so the figure follows whatever coil the integrator builds.

## Attempts on the noise budget

| Attempt | What it gave | Why it was not kept |
|---|---|---|
| The lumped sizing of the architecture (two shunts of 103 fF with 19 ohm and 265 fF with 7.5 ohm, 368, 290 and 683 pH), ideal shunts on the transistors at tt, a what-if at the review on e11b01e | NF −0.23 dB, gain +2.2 dB, S11 −10.7 dB in band and −17.5 dB near 12 GHz | the in-band match |
| The search above, with the coils and shunts free and the budgets as limits | the sizes of this note, NF +0.28 to +0.59 dB | kept, best figure |
| The middle shunt at 15 and 11 ohm (rppd 13.37 and 18.26 um wide) on the post-layout netlists, scratch copies of b5fd5a4 | NF +0.37 and +0.23 dB at ff_cold_wcs, but S11 −8.35 and −6.48 dB at 20 to 22 GHz at ss_hot_bcs | S11 to 40 GHz |
| The search with S11 from 10 to 14 GHz held as well, nodal model | S11 −15.8 dB at 12 GHz at tt, NF +0.45 to +0.68 dB, 7.05 dB at ss_hot | the specification's 7 dB |

A capacitor across L_zl, the constant-resistance dual of the gate coil (Lg/R_zl², about 215 fF), was tried in the nodal model only. With the other sizes unchanged it lowers the noise figure below that of the single section (−0.26 dB at tt) and holds S11 to −12.3 dB to 40 GHz, but lets the in-band match fall to −12.7 dB and the gates' drop at 24 GHz to 9.4 dB at ss_cold_hv, and a search with it found sizes that trade the match near 12 GHz against the noise figure again (−19 to −25 dB at 10 to 14 GHz with NF +0.17 to +0.61 dB). It would need the port pair zp and zn on `input_network`, a MIM between zp and xp and a term in the model, and it is not built.

## Near the band

The ladder's low-pass lies closer to the band than the single section did, so the match between 10 and 30 GHz is worse: at tt S11 is −16.0 dB at 11.95 GHz (−41.0 dB before), −14.3 dB at 24.1 GHz (−22.9 dB) and −15.3 dB at 28.05 GHz (−17.9 dB), and better from 30 GHz up (−13.5 against −5.6 dB at 40.1 GHz). The mixer's RF2 − LO at 11.95 GHz in case 2 is therefore reflected more than before, which the im3 cases show (design note "Mixing-product cases behind the mixer").
