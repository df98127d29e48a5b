# Verilog-A model

`model/inabsorb.va` is a small-signal and large-signal model of the whole amplifier, compiled by OpenVAF into `build/model/inabsorb.osdi` (`make model`) and loaded into every simulation through `[spice] osdi` in `signoff/inabsorb.toml`. It has the pins of the RF path only, so a bench drives it exactly as it drives the transistors: a floating 100 ohm differential source between INP and INN and 100 ohm between OUTP and OUTN.

| Pin | Function |
|---|---|
| INP, INN | differential input, DC path to the instance parameter `vb` through R_zl of each side |
| OUTP, OUTN | differential output, the transformer secondary |

Every inner node carries the signal alone. VDD and the secondary's centre tap are signal grounds for the difference, and VB is a source of its own at the instance parameter `vb` (V, default 0), where each R_zl returns. The pair's vgs is counted from `vb`, so its value moves only the DC level of the input pins and of the gate nodes, and a DC-coupled stage ahead of the model (such as a passive mixer) sees the input common mode as it does on the transistors. The model bench sets `vb` to the V_B of its bias run at the calibrated code and writes its card, with that instance line as a comment, to `model_card.sp` in `$SIGNOFF_DIR`. The instance parameter `code` sets the bias code, and every other parameter is a model parameter written by the model bench from block runs at its corner. The defaults in the Verilog-A file only let it compile. The two numerical constants gfloat (1 nS that gives the floating windings a DC level) and rscale (the 1 V for 1 mA of the coil currents) are the only ones the bench leaves at their defaults.

## Equations

The model is the differential half circuit drawn twice. Per side, from the pin inwards:

- Input ladder: C_pad and a shunt of R_sh1 in series with C_sh1 to ground at the pin, then L_in1 with its loss R_in1 to the mid node m, which carries a shunt of R_sh2 in series with C_sh2 and the wire capacitance C_m. L_in2 with its loss R_in2 runs on to the join z, which carries the wire capacitance C_z, and L_g with its loss R_lg runs from z to the gate node g, which carries C_wire to ground. A shunt with no capacitance is open and a coil of 0 H and 0 ohm joins its two nodes, so with both shunts open, L_in2 = L_g = 0 and C_m = C_z = 0 the ladder is the single series section from the pin to the gate node of the earlier model, with L_in1 as its coil.
- Resistive branch: L_zl with its loss R_lzl, then R_zl, from z to VB.
- Gate branch: R_g from g to the inner gate, C_gs to the source, C_gd to the drain, C_gx from g to ground (gate wiring and gate-to-bulk), and L_s with its loss R_ls from the source to ground.
- Pair: the channel current of each side from drain to source is

  i = gm·f(v_gs) − gm·τ_gm·dv_gs/dt − gmb·v_s + (g_ds + C_ds·d/dt)·v_ds, f(v) = v + a_2·v² + a_3·v³ + … + a_7·v⁷

  with C_d and C_s from drain and source to ground. The polynomial f holds from V_low to V_high, and past the edge V_e that v has crossed the law goes on as f(V_e) + f′(V_e)·w·tanh((v − V_e)/w). Below V_low the width is w = (f(V_low) + I_0/gm)/f′(V_low), which takes the side's current towards zero, and above V_high it is w = (I_0/gm)/f′(V_high), which lets the current rise by one bias current more at most. The law is therefore monotonic and bounded however far a transient drives a gate. Because f′(0) = 1, at small signal the current is gm·(1 − jωτ_gm)·v_gs, and its real part at the input is the familiar ωT·Ls.

  Each side follows its own v_gs, so the even orders mix a common-mode voltage at the gates into the difference. With f = v + a_2·v² alone, sides at v_c ± v_d/2 differ by v_d·(1 + 2·a_2·v_c), which is how the pair mixes the mixer's products above the band into the IF (design note "Mixing-product cases behind the mixer").
- Cascode, bulk at signal ground and gate at signal ground through its gate resistance R_g,cas: C_gs,cas, C_gd,cas and C_gx,cas at the inner gate q, a channel current from its drain x to its source (the pair's drain d) of

  i_cas = g_q·(1 − jωτ_q)·v_q − g_cas·(1 − jωτ_cas)·v_d + (g_ds,cas + C_ds,cas·d/dt)·(v_x − v_d)

  and at drain and source a series R-C to ground each (the RF card's substrate network). Across the primary, Rdamp loads each side with 2·G_damp, which the model puts at x.
- Cut-off and knee: the stack current I_0 + i_cas is first given the cascode's EKV law against its own gate-source voltage, I_0·[(F(v_d − v_q)/F(0))² − 1] with F(v) = ln(1 + exp((V_ov − v)/V_t)), and then scaled by h(V_x0 + v_x)/h(V_x0) with h(v) = tanh((v − V_floor)/V_width). Each law has its slope at the bias taken out again, so neither adds anything at small signal. The first cuts the cascode off as the pair's drain rises towards its gate less VT, and the second lowers the stack's current once the primary swings its drain far down.
- Transformer: C_tune across the primary, the coupled windings

  V_1 = R_1·I_1 + d/dt(L_1·I_1 + M·I_2), V_2 = R_2·I_2 + d/dt(M·I_1 + L_2·I_2), M = k·√(L_1·L_2)

  C_sec across the secondary and C_out from each output pin to ground.

The code moves the bias. The pair's current is taken as proportional to (base + code), so the stack current I_0 follows it, gm, gmb, g_q and g_cas follow (base + code)^n_gm and C_gs follows (base + code)^n_cgs, each against its value at the calibrated code. The other small-signal parameters and the pair's law f keep their values at the calibrated code. At the calibrated code the model therefore holds exactly the values that the block runs gave.

Each coil current is the voltage of an internal node (1 V for 1 mA). OpenVAF compiles the textbook `V(b) <+ ddt(L * I(b))`, but its transient stops with 'Timestep too small' once the coil current reaches a few mA (a one-coil module at 2.8 V of drive showed it), while AC is right.

The cascode's delayed transfers g_cas·(v_d − τ_cas·dv_d/dt) and g_q·(v_q − τ_q·dv_q/dt) enter the knee's product through nodes of their own as well. Written as a ddt inside the product, OpenVAF solves it by an implicit equation, and with `vb` set to 0.696 V (tt) every transient of the model stopped with 'Timestep too small' at its first time point on that equation, from −40 dBm up, while with `vb` = 0 it ran. With the node the transient runs at any `vb`, the AC is the same to the last printed digit, and a −40 dBm tone gives the same output at `vb` = 0 and 0.696 V.

## Where each parameter comes from

`benches/model.tcl` runs at the corner that signoff gives it, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the core is the extracted one. It first calibrates as the circuit would (`bench::calibrate`, on the plain card as every command bench does), then runs these blocks.

| Parameters | Block run |
|---|---|
| code_cal | calibration transient of the whole circuit |
| transistors' gain | `bench::two_port` of the held circuit at code_cal, 7.8 to 8.2 GHz |
| V_B, V(dp), V(sp), V_x0 at a code | DC operating point of `bias_dac`, `core`, `input_network`, `gain_stage` and the coils of the analog top with the bits held, at codes 0, 8, 16, 24, 31 and code_cal |
| gm, τ_gm, gmb, g_ds, C_ds, C_gs, C_gd, C_gx, C_d, C_s, R_g, ωT | 8 GHz Y matrix of the extracted pair (side p of `core`), each terminal driven in turn with the others at their bias |
| base, n_gm, n_cgs | line of the pair's current against the code, and power laws of gm and C_gs against that current, over the same codes |
| a_2 to a_7, V_low, V_high | DC current of side p of the extracted pair at code_cal against its own gate voltage from V_B − 0.2 V to V_B + 0.2 V in 5 mV steps, side n's gate at V_B, drain and source held at their bias (the source at the level that L_s's loss gives); the least-squares polynomial of the lowest order up to 7 whose rms error lies within twice the least of the seven orders (`model::fit_law`), divided by its slope at the bias |
| R_g,cas, C_gs,cas, C_gd,cas, C_gx,cas, g_q, τ_q, g_cas, τ_cas, g_ds,cas, C_ds,cas, substrate R-C at drain and source | 8 GHz Y matrix of side p of the gain stage cell as the configuration gives it (its extraction), at its bias, with side n's drain and source held, its gate pin driven as well; R_g,cas = Re(1/Y_gg) of one cascode (half the pin's Y_gg, which holds both), taken off the gate before the other terms are read; the drain's shunt less Ctune and Rdamp, which the model puts across the primary, and the source's shunt each as the series R-C with the same admittance at 8 GHz |
| V_ov, V_t | DC sweep of that cascode's source from V(dp) − 0.35 V to V(dp) + 0.35 V, drain at V_x0 and gate at VDD, fitted by the EKV law |
| I_0, V_floor, V_width | DC sweep of the stack of side p (the core's pair with its drain free and the gain stage's cascode) with the pair's gate at V_B, its drain swept from 0 V to V_x0 |
| L_1, R_1, L_2, R_2, k | open-circuit Z at 8 GHz of the `Xtr` instance of `gain_stage.sp`, with the parameters that `gain_stage` gives it |
| C_tune, C_sec, G_damp | AC of the `XCtune` and `XCsec` MIM instances and of the `XRdamp` rppd of `gain_stage.sp`, the last with one end and its substrate held, and C_tune zero where `gain_stage.sp` holds no `XCtune` |
| R_sh1, C_sh1, R_sh2, C_sh2 | 8 GHz admittance of the drawn `input_network` at inp and at mp, every other port held at V_B, each as the series R-C with the same admittance; both open for a cell with the ports xp xn vb vss alone |
| R_zl | DC current of `input_network` and every coil of the analog top with 1 V across the inputs and V_B held, less the losses of L_in1, L_in2 and L_zl |
| L_in1, L_in2, L_g, L_zl, L_s and their losses | the parameters lin1, lin2, lgate, lzl and lsdeg of `inabsorb_analog.sp` (a top with lin alone gives it as L_in1, with L_in2 = L_g = 0), losses from the coil model's Q and f0 in `coil.sp` |
| C_pad, C_wire, C_m, C_z, C_out, the 15 fF on the drain | wire loads of `inabsorb_analog.sp` (Cwire_inp, Cwire_gp, Cwire_mp, Cwire_zp, Cwire_outp, Cwire_dp), C_m and C_z zero where the top has none |

On the card the ladder is cpad, rshunt1, cshunt1, lin1, rin1, rshunt2, cshunt2, cmid, lin2, rin2, cjoin, lgate, rlgate and cwire, and the pair's law is pair_a2 to pair_a7 with vgs_low and vgs_high (V about the bias).

The Y matrices and the transformer are taken at 8 GHz, where the model is judged. The RF card's substrate network makes the cascode's drain capacitance and loss depend on frequency: at tt its Im(Y_dd)/ω reads 525 fF at 1 GHz and 318 fF at 8 GHz. The cascode's gate resistance and this network set how far the model's input holds away from 8 GHz (section "Input against the transistors"). Operating points of the extracted RF pair take about 4 s each, so the block runs use five codes and the calibrated one, and the bench prints the worst error of the gm law at those codes (`gm_law_error_pct`, 8.3 to 12.9% at the five corners in `make record-model` on c55a25a, worst at ss_hot).

## Bench

`signoff sim signoff/inabsorb.toml model --corner C` prints these figures among the block parameters.

| Figure | Meaning | Row |
|---|---|---|
| gain_error_db | magnitude of gain_model_db − gain_transistors_db at 8 GHz | model_gain, at most 0.5 dB |
| gain_error_signed_db | the same with its sign | |
| gain_transistors_db, gain_model_db | transducer gain at 8 GHz at code_cal | |
| p1db_dbm | input power (available from the 100 ohm source) where the model's gain at 8 GHz is 1 dB below its value at −40 dBm | p1db_in, stretch, above −20 dBm |
| tone_gain_small_db | the model's gain from the tone at −40 dBm, which must agree with gain_model_db | |
| s11_error, s11_error_ghz | worst \|S11_model − S11_transistors\| from 0.5 to 50 GHz, the complex difference in linear magnitude, and where it lies | model_s11, at most 0.035 |
| s11_transistors_40_db, s11_transistors_50_db (and _ghz) | the transistors' worst S11 from 0.5 to 40 and to 50 GHz | |
| s11_model_50_db (and _ghz) | the model's worst S11 from 0.5 to 50 GHz | |
| vb_v | V_B at code_cal, the model's `vb` | |
| pair_law_order, pair_law_a2 to pair_law_a7, pair_law_fit_error | order and terms of the pair's law, and its rms error against the block run relative to the bias current | |
| ladder_lin1_ph, ladder_lin2_ph, ladder_lgate_ph, ladder_shunt_pin_ohm (_ff), ladder_shunt_mid_ohm (_ff) | coils and shunts of the input ladder | |
| p1db_transistors_dbm, p1db_error_db | with `--at p1db_record=1` only: the transistors' input 1 dB compression at 8 GHz and p1db_dbm less it | |

It also writes `model_gain_code.dat` in `$SIGNOFF_DIR`, the model's gain at 8 GHz at every code 0 to 31, with the header line `code gain_db`, for the datasheet's gain against code. The transistors' S11 comes from the same sp sweep as their gain at 8 GHz, 0.5 to 50 GHz in 0.25 GHz steps at the calibrated code (8 GHz lies on the grid, so the gain is the one that the 7.8 to 8.2 GHz sweep gave), and the model's from one AC run on the same grid, both written to `model_s11_compare.dat` (columns `frequency s11_model_db s11_transistors_db difference`). The difference is taken between the complex reflections, because the wave reflected back into a stage ahead is what the mixer cases see, and a phase error moves it as much as a magnitude error does. The compression comes from a transient of the model with an 8 GHz tone from −40 to +10 dBm in 2 dB steps, read over 16 periods after 4 ns. Any failed ngspice run, missing or garbled row, or a gain that never falls 1 dB stops the bench with a non-zero exit. The parsing and the fits are tested in `tests/model.test`.

## Pair's law

The model's pair first had one law for the difference, a tanh fitted to the DC transfer with the gates driven in opposite directions. That transfer is odd, so it held no even order, and at the extracted card its fit came out linear (a = 1), while one side of the pair is close to a square law. The model could therefore not mix the mixer's products above the band on its pair as the transistors do (design note "Mixing-product cases behind the mixer"). Each side now follows its own law (section "Equations"). The sides are equal at every corner of CI, so the law gives the differential transfer as f(v) − f(−v), and the tanh fit was dropped. At tt the law reproduces the old bench's differential run within 1.1 µA over ±0.2 V, 5.5·10⁻⁵ of the difference current at 0.2 V, where the tanh fit over that run's ±0.8 V had an rms error of 3.2% of its span.

The block run sweeps side p's gate ±0.2 V about V_B. The im3 cases put at most 10.2 mV of vgs on either side at tt (`case3_absorptive_gate_swing_mv`, section "Results on the model" of the im3 note), and the compression sweep −74 to +68 mV at −8 dBm, just below its 1 dB point (a scratch run of the bench's tone deck at tt with the vgs of that step measured). A fit over ±50 mV gives the same second order within 0.01% (2.3210 against 2.3209 /V at tt). The fitted polynomial must rise over the whole sweep, and a fit that falls anywhere stops the bench. At tt a side's gm runs from 27 mS at −0.1 V to 70 mS at +0.1 V about its 48 mS at the bias.

From `signoff sim signoff/inabsorb.toml model --corner C --samples 0` on the tree of 004a90d (post-layout netlists), against the figures of the five corners below on 7749d7f:

| Corner | Code | Order | a_2 (/V) | a_3 (/V²) | a_4 (/V³) | Fit error | gain_error_db | p1db_dbm before / after | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 6 | 2.321 | 0.072 | −4.45 | 3.1·10⁻⁵ | 0.218 | −7.87 / −7.73 | 71.2 |
| ss_hot | 13 | 5 | 1.779 | −1.054 | −2.97 | 4.5·10⁻⁵ | 0.289 | −6.77 / −7.55 | 57.9 |
| ss_hot_bcs | 21 | 5 | 1.348 | −1.386 | −1.57 | 3.0·10⁻⁵ | 0.238 | −5.52 / −6.47 | 74.7 |
| ss_cold_hv | 14 | 5 | 2.204 | −0.383 | −3.98 | 5.9·10⁻⁵ | 0.192 | −6.73 / −6.73 | 76.4 |
| ff_cold_wcs | 6 | 6 | 2.878 | 1.511 | −4.75 | 2.9·10⁻⁵ | 0.204 | −9.55 / −8.07 | 78.5 |

model_gain and p1db_in hold at every corner, and model_s11 misses as before (0.1152 to 0.1372). The gain and S11 figures are the small-signal ones of before, because the law's slope at the bias is taken out. The compression point moves by −0.95 to +1.48 dB. Against the transistors' record of b837f1d (section "Compression against the transistors"), the model now lies 0.10 dB below at tt and 0.31 dB below at ss_hot, where it lay 0.24 dB below and 0.47 dB above. The small-signal tone gain at −40 dBm agrees with gain_model_db within 0.014 dB (ss_hot). The bench's CPU time lies within the spread of the shared machine, and at tt the same bench on eb6ad90 took 61.5 s just before.

## Input ladder

The input is a lossy ladder (design note "Input ladder"), and the model holds it (section "Equations"). The model bench takes its coils from the analog top's parameters lin1, lin2 and lgate (254, 623 and 537 pH), its wire loads at the mid node and the join from Cwire_mp and Cwire_zp, and its two shunts from an 8 GHz AC of the drawn `input_network` with the ports `inp inn mp mn xp xn vb vss`, the pin shunts at inp and inn and the mid shunts at mp and mn. A cell with any other port list stops the bench. The conventional twin of the im3 bench keeps its 1.8 nH as L_in1 with no shunts, no L_in2 or L_g and no ladder wiring.

At tt the model bench on the tree of 004a90d printed every AC figure of the bench on eb6ad90 to the last digit (gain_model_db 10.452, s11_error 0.1228 at 38.75 GHz, s11_model_50_db −2.21, rzl_ohm 48.55), and `model_gain_code.dat` and `model_s11_compare.dat` are the same files byte for byte. A hand run of the old card on the ladder model, with lin and rin renamed and every other parameter at its default, gave the model's gain at every code and its S11 from 0.5 to 50 GHz within 4.6·10⁻⁹ of the old model, the last digit that wrdata prints.

The ladder's extraction was checked on a scratch deck with an eight-port cell of ideal shunts (19 ohm with 103 fF at the pins, 7.5 ohm with 265 fF at the mid nodes), whose bench lines gave back both to 10⁻⁸. The model card of the tt run with the architecture's lumped sizing put in by hand (those shunts, 368, 290 and 683 pH with their coil losses, 5 fF at m and z) ran the bench's S11 sweep and its compression transient to +10 dBm without a solver failure. These are checks of the model and the bench, not figures of a design.

## Input against the transistors

The mixer cases run the mixer's transistors into the model, so the model's input must hold far from 8 GHz. The model bench compares the model's S11 with the transistors' at the calibrated code from 0.5 to 50 GHz (section "Bench"). With the single 250 pH series section of eb6ad90, the transistors' S11 stays below −10 dB up to 34.5 GHz and reaches −5.8 dB at 40 GHz and −2.2 dB at 50 GHz at tt. Up to 10 GHz the model agrees within 0.014, but above 20 GHz its phase drifts from the transistors', and the worst difference lies near 39 GHz.

| GHz | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | 50 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors, tt (dB) | −22.7 | −30.6 | −30.1 | −25.9 | −22.0 | −15.6 | −9.7 | −5.8 | −3.5 | −2.2 |
| Model, tt (dB) | −22.3 | −27.3 | −34.4 | −27.4 | −25.8 | −21.4 | −13.0 | −7.5 | −4.1 | −2.3 |
| Difference, tt | 0.004 | 0.014 | 0.020 | 0.041 | 0.066 | 0.092 | 0.117 | 0.124 | 0.108 | 0.082 |
| Difference, tt, before | 0.004 | 0.024 | 0.030 | 0.060 | 0.076 | 0.103 | 0.138 | 0.156 | 0.141 | 0.110 |

These are from `signoff sim signoff/inabsorb.toml model --corner tt --samples 0` on the post-layout netlists (code 11), the "before" row with the model of a14aa3e, whose cascode was the two-port of the first row of the attempts below. The model's magnitude lies 3 to 6 dB below the transistors' from 25 to 35 GHz, where the RF tones of case 2 and the LO's second harmonic of cases 1 and 3 fall, so there the model absorbs more than the transistors do. Its magnitude was closer there before, but with the wrong phase.

The row model_s11 holds s11_error to 0.035. The reference's improvements of 6.3 to 10.7 dB (Section III.D) put the absorptive input's reflection at 0.29 to 0.48 of the conventional input's, which reflects nearly all of an out-of-band wave, and a product re-mixed from a reflected wave scales with that reflection. For a case figure from the model to lie within 1 dB of the transistors', the model's reflection must lie within 12% of 0.29 at every frequency that a tone, an LO harmonic or a sum product reaches, which is 0.035. With the single series section the row missed (below), and with the ladder it holds (section "With the ladder").

We traced the difference node by node. An AC run of the held transistors with the bench's floating source, against the model with the same drive, showed the input network and the pair agreeing to 50 GHz (the pair's Y matrix from its own block run gives the same gm, Cgs, Cgd and gate resistance from 1 to 49 GHz within 5%), while the model's cascode drain lagged the transistors' by 30 to 50° from 30 GHz up. The cascode is one instance of 10 fingers on the RF card, and its Y matrix from the gain stage's block run moves with frequency far more than the pair's.

| Attempt | s11_error at tt | Cause | Kept |
|---|---|---|---|
| Cascode as the two-port (drain and source) of its 8 GHz Y with the gate at ground, as before | 0.156 at 40.25 GHz | the card gives the cascode 32 ohm of gate resistance, so its gate is no AC ground (ωR_gC_gg = 0.3 at 8 GHz and 1.5 at 40 GHz), and its transfer from the source fell from 62 mS at 1 GHz to 14 mS at 40 GHz | |
| Cascode behind its gate resistance, from its three-port Y at 8 GHz with the gate pin driven | 0.152 at 40.5 GHz | with R_g,cas taken off, the three-port at 8 GHz reproduces the two-port to 1.4 mS up to 9 GHz and to 12 mS at 41 GHz, against 63 mS for the plain two-port, but the drain's and source's shunts were still parallel G and C | yes |
| The shunts at the cascode's drain and source as series R-C (the substrate network), each with the 8 GHz admittance | 0.124 at 39 GHz | the source's shunt is 107 ohm in series with 59 fF from 1 to 21 GHz within 10%; the drain's falls from 132 to 45 fF over 1 to 49 GHz, which no single R-C holds | yes |
| The same shunts as series R-C with the cascode's gate at ground | 0.206 at 38.25 GHz | the gate resistance is the larger term | |
| 4 and 7 fF at the R_zl tap (the rppd and its wiring in the input network's extraction) | 0.127 and 0.130 | the tap's phase came closer by 5° at 40 GHz, but the difference grew | |

What remains is the cascode's intrinsic transfer and output conductance: with its gate resistance taken off, its transfers from gate and source still fall by 35% from 1 to 41 GHz and its output conductance rises from 3.4 to 10.3 mS, which the card's non-quasi-static charge and its substrate network behind the junctions give and which a device taken at one frequency cannot hold. A mend would take the cascode's internal bulk node and junctions from the card as a network of their own.

### With the ladder

From `signoff sim signoff/inabsorb.toml model --corner C --samples 0` on b5fd5a4 (post-layout netlists with the ladder's shunts drawn), against the same bench on eb6ad90 with the single 250 pH section:

| Corner | Code | Transistors (dB) | Model (dB) | gain_error_db | p1db_dbm | s11_error (at GHz) | Transistors' worst S11 to 40 / 50 GHz (dB) | s11_error on eb6ad90 |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11.777 | 12.067 | 0.291 | −9.76 | 0.0228 (50) | −13.30 / −10.11 | 0.1228 |
| ss_hot | 13 | 10.537 | 10.888 | 0.351 | −9.27 | 0.0232 (50) | −14.15 / −10.71 | 0.1306 |
| ss_hot_bcs | 21 | 11.258 | 11.573 | 0.315 | −8.96 | 0.0223 (50) | −11.42 / −9.28 | 0.1372 |
| ss_cold_hv | 14 | 12.599 | 12.875 | 0.276 | −9.05 | 0.0223 (50) | −11.89 / −9.46 | 0.1335 |
| ff_cold_wcs | 6 | 11.812 | 12.085 | 0.272 | −9.91 | 0.0229 (50) | −14.36 / −10.82 | 0.1152 |

model_s11 now holds at every corner, so it has left the pending list, and model_gain and p1db_in hold. The ladder takes the gates' voltage 12 to 28 dB down from 24 to 48 GHz, where the model's cascode differed from the transistors', so little of what the cascodes reflect there reaches the pins on either. The gain error rose by 0.06 to 0.08 dB with the gate coil. The compression point fell by 1.9 dB at tt, because the gate coil raises the gates' voltage in band by 1.5 dB. The ff_cold_wcs run first stopped in the bias sweep (design note "Model bench's bias sweep stopped on a singular matrix"), and the five figures above are from the bench with that fix.

## Compression against the transistors

`make record-p1db` runs the model bench at tt and ss_hot with `--at p1db_record=1`. After the model's own figures, the bench drives the held transistors (post-layout netlist, RF card, code held at the calibrated one) from a floating 100 ohm source into 100 ohm with an 8 GHz tone, one transient per power, −40 dBm and then −20 dBm upwards in 2 dB steps until the gain has fallen 1 dB, each read over 24 periods after 3 ns. It prints the transistors' p1db and the model's p1db less it (`p1db_error_db`), and the target fails if that exceeds ±1 dB at either corner. The bench also prints the least drain voltage of the primary, the swing of the pair's drain and the mean of VB at every step.

| Corner | Transistors, p1db (dBm) | Model before (dBm) | Model after (dBm) |
|---|---|---|---|
| tt | −7.63 | −9.85 | −7.87 |
| ss_hot | −7.24 | −9.44 | −6.77 |

With the input ladder, `make record-p1db` on 6a4226b (circuits of b5fd5a4, post-layout netlists, codes 11 and 13) gave −9.78 dBm at tt and −8.92 dBm at ss_hot on the transistors, with the model 0.02 dB above and 0.35 dB below them (−9.76 and −9.27 dBm), and ended with its target met. The transistors' tone gain at −40 dBm was 11.753 and 10.500 dB, within 0.04 dB of their sp gain, and the record took 275 and 282 CPU seconds (bench.cpu) on a shared machine. The gate coil raises the gates' voltage in band by 1.5 dB, so the compression point fell by 2.1 and 1.7 dB from the figures of 775d23d (−7.66 and −7.26 dBm).

On the macro's route loads, `make record-p1db` on the circuits of 3dd0f19 (codes 11 and 13, beside other records) gave −9.46 dBm at tt and −8.53 dBm at ss_hot on the transistors, with the model 0.10 and 0.52 dB below them (−9.56 and −9.05 dBm), and ended with its target met. The transistors' tone gain at −40 dBm was 11.446 and 10.165 dB, within 0.04 dB of their sp gain.

With the cascodes in three instances, `make record-p1db` on e84ba39 (698 s of wall time beside other records, codes 11 and 13) gave −9.25 dBm at tt and −8.59 dBm at ss_hot on the transistors, with the model 0.34 and 0.73 dB below them (−9.59 and −9.32 dBm), and ended with its target met. The transistors' tone gain at −40 dBm was 11.079 and 10.060 dB, within 0.003 dB of their sp gain.

On the sizes of the design note "Margins on the macro's routes", `make record-p1db` on e305f36 gave -9.41 dBm at ss_hot on the transistors with the model 0.06 dB above (-9.35 dBm). Its tt folder hit the bench's 30-minute time-out on a machine loaded with about twenty other simulations, so the target failed; the same `signoff sim signoff/inabsorb.toml model --corner tt --samples 0 --at p1db_record=1` run again alone took 669 s of CPU and gave -10.00 dBm on the transistors, with the model 0.17 dB above (-9.83 dBm). The record's 1 dB limit holds at both corners.

The table's figures are from `make record-p1db` on b837f1d (post-layout netlists, codes 11 and 13), which ended with its target met, and the "before" column from `signoff sim signoff/inabsorb.toml model --corner C --samples 0 --at p1db_record=1` with the model of a14aa3e, whose transistor figures were the same to the last digit. The record took 775 CPU seconds at tt and 738 at ss_hot, nine transients of about 75 s each after the bench itself. The transistors' tone gain at −40 dBm agrees with their sp gain within 0.03 dB, and the mean of VB over the window stays at the same value to 0.1 mV at every step. The model was 2.2 dB pessimistic at both corners.

At −6 dBm, just past the 1 dB point, the transistors' primary swings from its bias of 1.15 V down to 0.46 V at tt, while the pair's drain swings from 0.37 to 0.81 V about 0.57 V. The old knee came from the cascode's drain swept with its source held at the pair's drain bias, so the stack's current fell to nothing once the primary reached 0.57 V. With the pair's drain free the stack keeps 90% of its current down to 0.5 V and 68% at 0.2 V at tt, because the pair's drain follows the cascode's drain down. The swing of the pair's drain comes mostly from the primary through the cascode's 103 fF of drain-source capacitance, and when it rises the cascode's gate-source voltage falls to about 0.4 V, where the cascode cuts off. The model now takes that cut-off from the cascode's current against its source voltage (an EKV law, V_t of 67 mV and V_ov of 166 mV at tt, which holds the sweep with an rms error of 1.7% of the bias current) and the knee from the whole stack.

| Attempt | Model p1db at tt (dBm) | At ss_hot (dBm) | Finding |
|---|---|---|---|
| Knee of the cascode alone, source held, against the drain voltage (before) | −9.85 | −9.44 | its current falls to nothing at 0.57 V, where the stack keeps 93% |
| The same knee against the cascode's own drain-source voltage | −6.40 | −5.41 | without the cut-off, nothing clips the current when the pair's drain rises |
| That, with the primary's capacitance rising as the cascode enters triode (16 fF at 0.7 V of swing, from an 8 GHz drive of the stack's drain) | −6.68 | | small |
| Knee of the whole stack against the drain voltage, no cut-off | −2.29 | | the stack alone hardly compresses |
| Knee fitted to the in-phase current of the stack's drain driven at 8 GHz, no cut-off | −3.65 | | |
| Cut-off law with the knee against the cascode's drain-source voltage | −10.23 | | far too early |
| Cut-off law with no knee | −7.35 | | |
| Cut-off law and the whole stack's knee (chosen) | −7.87 | −6.77 | |

With the knee against the cascode's own drain-source voltage, the +24 dBm step of the model's own sweep stopped with 'Timestep too small' as the knee turned the current round. The sweep now ends at +10 dBm, because the 1 dB point lies below −5 dBm at every corner and the steps above only cost time. The runs of the table without an ss_hot figure took the parameters of a tt bench run into model cards of their own, with the knee or law of their row, and the others are model bench runs. At −6 dBm, against −40 dBm, the chosen model's output is 1.92 dB down where the transistors' is 1.48 dB down, and its input and source voltages follow the transistors' within 0.7 dB. The pair's drain swings 1.1 dB more than in proportion in the model and 0.1 dB more in the transistors, so the model reaches its 1 dB point partly by another path. Its pair has no triode of its own, which is the likeliest cause.

## Figures at the five corners

From `signoff sim signoff/inabsorb.toml model --corner C --samples 0 --out build/final/C` on 7749d7f (post-layout netlists, the model of this note). The CPU time is the bench's own (`bench.cpu`, one thread), before on the tree of 43365ff run the same way on the same machine.

| Corner | Code | Transistors (dB) | Model (dB) | gain_error_db | p1db_dbm | s11_error (at GHz) | Transistors' worst S11 to 40 / 50 GHz (dB) | V_B (V) | CPU before / after (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 10.235 | 10.452 | 0.217 | −7.87 | 0.1245 (39.00) | −5.82 / −2.16 | 0.696 | 57.7 / 67.2 |
| ss_hot | 13 | 9.261 | 9.549 | 0.288 | −6.77 | 0.1324 (38.75) | −5.70 / −2.17 | 0.737 | 55.5 / 65.9 |
| ss_hot_bcs | 21 | 9.472 | 9.709 | 0.237 | −5.52 | 0.1389 (38.25) | −5.68 / −2.20 | 0.789 | 50.6 / 60.1 |
| ss_cold_hv | 14 | 10.808 | 10.998 | 0.191 | −6.73 | 0.1353 (38.75) | −5.69 / −2.10 | 0.790 | 68.9 / 76.9 |
| ff_cold_wcs | 6 | 10.496 | 10.698 | 0.202 | −9.55 | 0.1169 (39.00) | −6.02 / −2.18 | 0.636 | 67.6 / 73.7 |

model_gain and p1db_in hold at every corner, and model_s11 misses at every corner. The model reads 0.19 to 0.29 dB high, against 0.15 to 0.25 dB before. The cascode's three-port raised the model's gain at tt by 0.043 dB (10.409 to 10.452 dB in a hand run with the same card otherwise). The likeliest cause is the gain stage's wiring from the pin VDD to each cascode's source (16.8 fF in the extraction), which the three-port puts behind the gate resistance where the layout has it outside, but we did not separate it. The fitted cut-off runs from V_t = 44 mV and V_ov = 244 mV (ss_hot_bcs) to 79 mV and 120 mV (ff_cold_wcs). The two trade against each other in the fit, so V_t is no thermal voltage.

The bench's CPU time rose by 6 to 10 s a corner. Timed apart at tt, the stack's DC sweep takes 2.9 s, the cut-off fit 1.2 s and the model's S11 run 0.4 s, while the transistors' sp at 199 points took 3.70 s against 3.78 s at the 5 points before (one operating point sets its time) and the gate pin's AC runs changed the pair and cascode deck's 9.1 s by less than its spread between runs. The rest is the spread of the shared machine. The five corners add about 0.7 CPU minutes to CI.

## Results at the four corners

From `signoff sim signoff/inabsorb.toml model --corner C --samples 0 --out build/corner/C` on commit cfe0d65 (the model, bench and extraction as committed there).

| Corner | Code | Transistors (dB) | Model (dB) | gain_error_db | p1db_dbm | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 16 | 8.633 | 8.727 | 0.094 | −5.61 | 118 |
| ss_hot | 21 | 7.539 | 7.655 | 0.116 | −4.69 | 120 |
| ss_cold | 16 | 8.489 | 8.593 | 0.104 | −4.78 | 126 |
| ff_cold | 14 | 9.154 | 9.225 | 0.071 | −6.33 | 126 |

The model reads 0.07 to 0.12 dB high at every corner. After the last change to the bench (V_B of the R_zl run taken from the bias run, and unused 1 GHz values dropped), the tt run was repeated (`--out build/corner/tt-check`) and gave the same figures to the last printed digit, in 125 s of CPU. The CPU time (user plus system of the signoff command, one thread) is about 2 minutes a corner. At tt the calibration transient took 64 s of wall time, the two-port 11 s, the bias points 6 s, the pair and cascode runs 26 s and the model runs 7 s. The transistors' gain matches the sparam bench's gain_db of the CI run in the README within 0.01 dB.

The compression is set by the output knee, not by the pair. The pseudo-differential pair on the kit's card is nearly linear: at tt its DC transfer gives 94% of the small-signal gm at ±0.4 V per side and 90% at ±0.8 V, so the pair alone would not compress by 1 dB below +24 dBm. The knee comes from the cascode's own current against its drain voltage with its source held at the pair's drain bias, which leaves out the pair's own drain moving once the cascode is in triode, so p1db_dbm is an estimate.

## Records

`make record-model` on e84ba39, the cascodes in three instances (design note "Cascodes in three instances"), ran its five corners side by side in 93 s of wall time beside other records and ended with its target met. The model's IIP3 at 8 GHz from two tones of -40 dBm is 0.71, 2.52, 3.83, 4.72 and 5.53 dBm at ff_cold_wcs, tt, ss_cold_hv, ss_hot and ss_hot_bcs, 10.3 to 14.6 dB above its compression point of -9.62 to -8.63 dBm.

`make record-model` on e305f36 (the re-centred sizes) ran its five corners side by side in 857 s of wall time beside other records and ended with its target met. The model's IIP3 at 8 GHz from two tones of -40 dBm is -2.13, 0.06, 1.66, 3.04 and 4.01 dBm at ff_cold_wcs, tt, ss_cold_hv, ss_hot and ss_hot_bcs, and its compression point -10.71 to -8.70 dBm.

`make record-model` on the circuits of 3dd0f19, whose route loads come from the macro's extraction beside the application's pad routes (design note "The IP macro"), ran its five corners side by side in 182 s of wall time on a machine shared with other records, and gave:

| Corner | Code | Gain at 8 GHz, codes 0 to 31 (dB) | Peak gain at the code (dB at GHz) | Gain at 0.1 / 30 GHz (dB) | Worst S11 7 to 9 GHz (dB) | Worst S11 0.5 to 16 GHz (dB) | Worst S11 0.1 to 30 GHz (dB) | IIP3 (dBm) | p1db (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 7.66 to 13.77 | 11.85 at 8.04 | −35.8 / −32.6 | −17.8 | −13.0 | −12.8 | 3.9 | −9.56 |
| ss_hot | 13 | 5.97 to 12.60 | 10.68 at 7.86 | −36.5 / −34.7 | −15.8 | −14.7 | −14.3 | 8.4 | −9.05 |
| ss_hot_bcs | 21 | 5.16 to 12.22 | 11.40 at 8.23 | −36.3 / −30.4 | −20.0 | −11.0 | −10.9 | 7.4 | −8.67 |
| ss_cold_hv | 14 | 8.35 to 13.77 | 12.79 at 8.23 | −35.2 / −29.9 | −18.7 | −11.3 | −11.2 | 4.3 | −8.76 |
| ff_cold_wcs | 6 | 5.79 to 14.47 | 11.90 at 7.86 | −35.7 / −34.9 | −12.3 | −11.1 | −11.1 | 1.9 | −9.76 |

Against the record below on the estimated loads, the peak gain at the calibrated code is 0.21 to 0.24 dB lower, the in-band match 1.2 to 3.6 dB better (0.9 dB worse at ff_cold_wcs), the intercept within 0.4 dB and the compression point 0.15 to 0.29 dB higher.

`make record-model` on 93b0727, whose circuits are those of b5fd5a4 with the input ladder, gave at the five corners (its five corners side by side in `build/record/model/CORNER`, on a machine shared with other runs). The gain and S11 columns are the model's, the gain range and the worst S11 over every code 0 to 31, and the intercept the one from −40 dBm per tone. The model's sweep has a step of about 0.2 GHz near 8 GHz, so its peak frequencies are only as fine as that.

| Corner | Code | Gain at 8 GHz, codes 0 to 31 (dB) | Peak gain at the code (dB at GHz) | Gain at 0.1 / 30 GHz (dB) | Worst S11 7 to 9 GHz (dB) | Worst S11 0.5 to 16 GHz (dB) | Worst S11 0.1 to 30 GHz (dB) | IIP3 (dBm) | p1db (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 7.85 to 14.06 | 12.07 at 8.04 | −35.8 / −33.5 | −16.2 | −13.1 | −12.9 | 3.6 | −9.76 |
| ss_hot | 13 | 6.19 to 12.86 | 10.90 at 7.86 | −36.5 / −35.6 | −14.6 | −14.6 | −14.3 | 8.2 | −9.27 |
| ss_hot_bcs | 21 | 5.37 to 12.46 | 11.62 at 8.23 | −36.3 / −31.3 | −16.4 | −11.1 | −11.0 | 7.1 | −8.96 |
| ss_cold_hv | 14 | 8.54 to 14.09 | 13.03 at 8.23 | −35.2 / −30.9 | −16.1 | −11.4 | −11.3 | 3.9 | −9.05 |
| ff_cold_wcs | 6 | 6.13 to 14.77 | 12.11 at 7.86 | −35.7 / −35.7 | −13.2 | −11.9 | −11.9 | 1.7 | −9.91 |

Against the record of 9ed4ad1 with the single series section (IIP3 −1.1 to 6.1 dBm, p1db −9.55 to −5.52 dBm, gain at 30 GHz −18.6 to −14.7 dB), the ladder takes the gain at 30 GHz down by about 17 dB, raises the intercept by 1.0 to 4.4 dB, and lowers the compression point by 0.4 to 3.4 dB, because the gate coil raises the gates' voltage in band. The worst S11 over 0.1 to 30 GHz is 2.9 to 8.3 dB higher than before, because the ladder's low-pass lies closer to the band (design note "Input ladder", section "Near the band").

The rest of this section is the record of earlier sizes, kept for its method.

### Record of earlier sizes

`make record-model` runs the model bench at the four corners with `model_record=1`, which adds the gain and S11 from 0.1 to 30 GHz at every code (`model_wide_code.dat`, columns `frequency code gain_db s11_db`), a two-tone run at 7.95 and 8.05 GHz at −40, −35 and −30 dBm per tone (third-order product at 8.15 GHz, 20 ns after 4 ns), and the gain of every step of the compression sweep.

The figures below are from one `make record-model` with the model and bench of commit cfe0d65, whose runs are in `build/record/model/C`. The gain and S11 columns are the model's at the calibrated code, the gain range and the worst S11 are over every code 0 to 31, and the intercept is the one from −40 dBm per tone (the −35 and −30 dBm steps agree within 0.1 dB).

| Corner | Code | Gain at 8 GHz, codes 0 to 31 (dB) | Peak gain (dB at GHz) | Gain at 0.1 / 30 GHz (dB) | Worst S11 7 to 9 GHz (dB) | Worst S11 0.5 to 16 GHz (dB) | Worst S11 0.1 to 30 GHz (dB) | IIP3 (dBm) | p1db (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 6.49 to 9.50 | 9.33 at 8.82 | −35.8 / −10.9 | −19.8 | −19.8 | −11.3 | −0.3 | −5.61 |
| ss_hot | 21 | 5.03 to 8.24 | 8.10 at 8.62 | −37.0 / −12.6 | −18.1 | −18.1 | −11.2 | +1.3 | −4.69 |
| ss_cold | 16 | 6.36 to 9.41 | 9.07 at 8.62 | −36.2 / −12.2 | −18.0 | −18.0 | −11.7 | +1.6 | −4.78 |
| ff_cold | 14 | 7.37 to 9.91 | 10.02 at 8.82 | −35.2 / −9.2 | −20.3 | −18.3 | −11.7 | −1.2 | −6.33 |

The peak frequencies fall on the record's grid of 100 points a decade. The model's gain at 8 GHz against the code, from the same runs' `model_gain_code.dat`, is in dB:

| Corner | 0 | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.49 | 7.31 | 7.92 | 8.38 | 8.73 | 9.00 | 9.22 | 9.39 | 9.50 |
| ss_hot | 5.03 | 5.78 | 6.38 | 6.86 | 7.26 | 7.58 | 7.86 | 8.09 | 8.24 |
| ss_cold | 6.36 | 7.17 | 7.77 | 8.23 | 8.59 | 8.88 | 9.11 | 9.30 | 9.41 |
| ff_cold | 7.37 | 8.13 | 8.68 | 9.07 | 9.36 | 9.57 | 9.73 | 9.84 | 9.91 |

From code 0 to 31 the gain rises by 2.5 dB at ff_cold and by 3.0 to 3.2 dB at the other corners, and near the calibrated codes one code moves it by 0.07 to 0.1 dB. Away from the six codes of the block runs the gain rests on the model's power laws. The worst S11 over 0.1 to 30 GHz lies between 23 and 30 GHz, far from 8 GHz where the model's parameters are taken, so it is the least exact figure here. The model reads 0.07 to 0.12 dB above the transistors at 8 GHz, and no transistor run of the wide sweep or of the two tones was made to compare with. The intercept lies only 5.2 to 6.4 dB above p1db, because the output knee compresses more sharply than a pure third-order term.

## Transformer coupling fault

`tests/faults/transformer_coupling.patch` enters the coupling of `gain_stage.sp` as 0.35 in place of 0.7. It was applied to a copy of the project in `build/fault/project`, and `signoff sim signoff/inabsorb.toml sparam --corner ss_hot --samples 0` there gave gain_db = 5.527 dB (7.54 dB without it), so gain_8g fails at ss_hot. The model bench on the same copy at ss_hot read the coupling as 0.35 from its transformer block run and gave gain_model_db = 5.609 dB against 7.655 dB without the patch, with gain_error_db = 0.081 dB. The whole faults check of `signoff run` was not run, because it reruns the chain at tt as well.

## Development record

These runs of the bench's decks were made on the tt run folder `build/sim-model` of the first bench run (code 16, transistors 8.633 dB), reusing its calibration transient, before the commit above.

| Attempt | Model at tt | Cause | Fix |
|---|---|---|---|
| Cascode from its 1 GHz Y as a plain conductance and capacitance | −0.54 dB | its drain capacitance read 525 fF at 1 GHz, putting the model's peak at 5.2 GHz | take every Y matrix at 8 GHz, with the substrate losses as conductances |
| Y at 8 GHz, cascode with g_ds only between drain and source | 1.77 dB | the 238 fF between the cascode's drain and source, most of Im(Y_sd), was missing, so the feedback from the primary was wrong | full two-port of the cascode, then the same for the pair (C_ds, C_s, gmb, τ_gm) |
| Full two-ports | 8.727 dB (error 0.094 dB) | | kept |

The compression transient first stopped with 'Timestep too small' at the +10 dBm step, which a one-coil test module traced to OpenVAF's coil form (see Equations). With the pair's transfer alone the gain never fell 1 dB up to +24 dBm, and the bench stopped without a figure until the output knee was added. In ngspice 45, `ac lin 2 1e9 8e9` gave a single point, so the block runs use `lin 3`.

The bench's tone amplitudes were first read by a Tcl Fourier sum over the linearized record. They now come from ngspice's own `meas integ` projections (`tone::projection_lines`, as in the chain deck). On the solver's uneven time points the two-tone run at tt then read the third-order product at −106.3 dBm at −40 dBm a tone, so that the intercept came out at −2.44, −0.76 and −0.42 dBm at the three powers, because the 8.05 GHz tone leaked into the 8.15 GHz projection at about −75 dBc. With the record linearized before the projections, `signoff sim signoff/inabsorb.toml model --corner tt --samples 0 --at model_record=1` gave −0.26, −0.27 and −0.31 dBm, p1db −5.61 dBm and the small-signal tone gain 8.735 dB, the same as the Fourier sum.

## Cascode from the drawn gain stage

Once the gain stage was drawn, the bench still took its cascode from the schematic's instance `XM2a`, one device of 20 fingers, while the transistor runs simulate the extraction's 20 one-finger devices with the block's wiring. At tt the model then read 2.59 dB below the transistors (12.13 dB), against the row's 0.5 dB. The schematic's device carries far more substrate loss (2.65 mS at the drain and 4.27 mS at the source, against 0.20 and 0.48 mS for the extracted block), and it lacks the 68.6 fF of drain-to-source wiring. The bench now drives side p of the gain stage cell itself, with side n's drain and source held, so that Ctune reaches ground at side n. The fit's C_x then holds Ctune once, and Ctune is taken off it because the model puts Ctune across the primary. The model then read 0.155 dB high at tt (`signoff sim signoff/inabsorb.toml model --corner tt --samples 0`). With the cascodes redrawn in 10 fingers, the model bench of the CI run of 748e91d fits 56.5 to 69.8 mS of transfer, 0.35 to 0.37 mS of loss at the drain and 0.84 to 0.94 mS at the source over the five corners, and the model reads 0.113 to 0.209 dB high.


## Damping resistor across the primary

With Rdamp across the primary (design note "Stability on the post-layout netlist") the model read 0.949 dB above the transistors at tt (11.183 against 10.235 dB), against the row's 0.5 dB. With side n held, Rdamp reaches ground at side n like Ctune, so the fit's drain loss held its conductance once (1.931 mS against 1.531 mS without it). Across the primary a resistor loads each side with twice its conductance for the differential signal, so the model saw half the damping. The bench now runs `XRdamp` alone with one end and its substrate held, reads its conductance at 8 GHz and adds it to g_x once more, and it prints the resistor as `rdamp_ohm`. The model then read 0.149 to 0.247 dB high over the five corners (`signoff sim signoff/inabsorb.toml model --corner CORNER --samples 0` on the post-layout netlist), for rdamp_ohm of 2225 at ss_cold_hv to 2774 at ss_hot.
