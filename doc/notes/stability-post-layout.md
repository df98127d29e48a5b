# Stability on the post-layout netlist

The gain stage holds a damping resistor Rdamp across the primary, an rppd 2 um wide. It was first drawn 19 um long (about 2.5 kohm at tt) beside a 3.5 nH primary, which the sections below describe, and is now 10 um long (1.33 kohm) beside a 3.3 nH primary, so that every code holds μ above 1 (design note "Margins on the macro's routes"). The resistor lies under the drain plates and Ctune, so the block keeps its outline of 29.56 by 51.14 um. With it the amplifier is stable at every corner on both the post-layout netlist and Magic's netlist, and it stays stable with twice the gate resistance that the RF card gives the cascodes. It costs about 2 dB of the excess gain and 0.06 dB of noise figure, and it narrows the gain spread and raises the compression point.

## Cause

On the post-layout netlist (`layout/pex.tcl`) each cascode is one instance of 10 fingers of 21 um. The kit's RF card gives every instance one gate contact of 40 ohm (RGO), and with the poly of its fingers the instance has about 44 ohm of gate resistance. Magic's netlist simulates the same cascode as ten one-finger devices in parallel, about 8.5 ohm, and the drawn poly and contacts come to about 11 ohm (design note "Gain stage layout"). The cascode's gate is an AC ground only through that resistance. The tank's swing on the drain then reaches the gate through Cgd and comes back to the source through Cgs, and near the tank's resonance the high-Q double-tuned load turns that feedback into negative resistance at the output.

The landed design (31bb4a0, primary 3.8 nH), with `signoff sim signoff/inabsorb.toml stab --corner CORNER --samples 0` on each netlist, gave:

| Corner | Code | mu on the post-layout netlist | mu on Magic's netlist (CI run of 748e91d) |
|---|---|---|---|
| tt | 11 | 1.0050 at 8.0 GHz | 1.0058 at 50 GHz |
| ss_hot | 13 | 1.0056 at 50 GHz | 1.0050 at 50 GHz |
| ss_hot_bcs | 21 | 1.0077 at 50 GHz | 1.0069 at 50 GHz |
| ss_cold_hv | 14 | 0.8934 at 8.2 GHz | 1.0068 at 50 GHz |
| ff_cold_wcs | 6 | 0.9212 at 7.9 GHz | 1.0050 at 50 GHz |

The margin follows the gate resistance. In the ss_cold_hv stab deck of the post-layout netlist, with a resistor added in series with each cascode's gate, mu fell from 0.893 to 0.817 with 10 ohm and 0.759 with 20 ohm. The least mu at 50 GHz is not set by the gain stage (design note "Gain stage layout").

## How the attempts were run

Each attempt below was first run on the stab deck of a calibrated run, `signoff sim signoff/inabsorb.toml stab --corner CORNER --samples 0`, copied and rerun by ngspice with the code held and only the gain stage's subcircuit or the primary's inductance changed. The deck adds the gain at 8 GHz and its peak from a 0.01 GHz sweep of 7 to 9 GHz, the least gain from 7 to 9 GHz, the worst S11 from 7 to 9 GHz, and the least mu from 6 to 12 GHz beside the row's 0.1 to 50 GHz. The first decks took the landed layout through a scratch rewrite of Magic's netlist that joined each cascode's fingers into one instance and the pair's fingers in twos, which gives the same mu as `layout/pex.tcl` (0.8934, 0.9212 and 1.0050 at ss_cold_hv, ff_cold_wcs and tt). Synthetic cascodes scale the junction areas with the fingers.

"Twice the gate resistance" means 44 ohm more in series with each cascode's gate. That doubles the card's figure and is more than the 35 ohm between the two views, so we take it as the test of margin against that spread.

## Attempts

### The kit's RF PCell as one instance

The cascode drawn by `sg13g2::sg13_lv_rfnmos_draw` with the same parameters differs from the landed draw only in 2.5 um² of poly at the gate heads, and it passes DRC and LVS. Its post-layout netlist holds the same two devices with the same parameters, and a few wiring capacitances move by under 1 fF. `signoff sim signoff/inabsorb.toml stab --corner ss_cold_hv --samples 0` on a scratch copy gave 0.8934, as before. The kit's RF PCell takes at most 10 um and 40 fingers an instance, so it helps only once the cascode is split into such instances (below).

### Several instances with their own gate contacts

Synthetic gain stages with each cascode split into instances on the same nets (primary 3.8 nH):

| Cascode per side | mu 6 to 12 GHz, ss_cold_hv | mu 6 to 12 GHz, ff_cold_wcs | with twice the gate resistance, ss_cold_hv | Gain at 8 GHz, tt (dB) | Peak at tt (GHz) |
|---|---|---|---|---|---|
| one of 10 fingers (landed) | 0.893 at 8.2 GHz | 0.921 at 7.9 GHz | 0.674 at 7.6 GHz | 12.22 | 7.86 |
| two of 5 | 1.002 at 8.5 GHz | 1.025 at 8.2 GHz | | 12.12 | 8.06 |
| three of 3, 3 and 4 | 1.044 at 8.7 GHz | 1.068 at 8.4 GHz | 0.652 at 8.0 GHz | 12.02 | 8.12 |
| five of 2 | 1.078 at 8.7 GHz | 1.114 at 8.6 GHz | 0.695 at 7.9 GHz | 11.91 | 8.10 |
| 21 of 10 um in 2 fingers, the RF PCell's range | 1.219 | 1.239 | | 9.77 | 7.43 |

Splitting works only as far as the card's RGO is right. Each split still fails with twice the gate resistance, so its margin depends on which view models the gate. Five instances of 2 fingers also carry the 40 nm that the card adds to the charge length below three fingers. The 21 PCell-sized instances detune the tank to 7.4 GHz and would need a new draw of 21 guard-ringed devices a side, with the source and drain metal and its electromigration sized again. None of the splits lowers the gain's spread: the five-of-2 split gives 10.92 dB at ss_hot and 12.65 dB at ss_cold_hv.

### Resistive damping

An ideal resistor across the primary (scratch rewrite, primary 3.8 nH) takes the least mu in band to the band's lower edge at 6 GHz:

| Across the primary | mu 6 to 10 GHz, ss_cold_hv | Gain at 8 GHz, ss_cold_hv (dB) | mu 6 to 10 GHz, ff_cold_wcs | Gain at 8 GHz, ff_cold_wcs (dB) |
|---|---|---|---|---|
| 1 kohm | 1.337 | 9.19 | 1.396 | 8.44 |
| 1.5 kohm | 1.260 | 10.36 | 1.300 | 9.55 |
| 2 kohm | 1.220 | 11.00 | 1.250 | 10.15 |
| 3 kohm | 1.179 | 11.70 | 1.199 | 10.80 |

A resistor across the secondary damps less for the gain it costs, because the secondary is already loaded by the 100 ohm output:

| Across the secondary | mu 6 to 12 GHz, ss_cold_hv | with twice the gate resistance | Gain at 8 GHz, ss_cold_hv (dB) |
|---|---|---|---|
| 300 ohm | 1.120 at 10.4 GHz | 1.057 at 8.8 GHz | 10.98 |
| 400 ohm | 1.109 at 10.1 GHz | 1.002 at 8.3 GHz | 11.50 |
| 600 ohm | 1.085 at 9.5 GHz | 0.905 at 8.0 GHz | 12.06 |

Across the primary, 2.5 kohm keeps 1.15 with twice the gate resistance at ss_cold_hv for 11.2 dB there, so the damping stays on the primary.

With the kit's rppd (1 um wide, so about 259 ohm per um of length plus 70 ohm of heads) the gain moves with the rppd corner as well. The least mu from 6 to 12 GHz lay at 6 GHz in every case and the least from 0.1 to 50 GHz at 50 GHz, so only the doubled gate resistance tells the lengths apart:

| Length (um) | About (kohm) | Gain at 8 GHz, tt / ss_hot / ss_cold_hv (dB) | mu 6 to 12 GHz with twice the gate resistance, worst corner |
|---|---|---|---|
| 5.5 | 1.5 | 9.45 / 8.49 / 10.05 | |
| 7.5 | 2.0 | 10.08 / 9.03 / 10.77 | 1.182 at ff_cold_wcs |
| 9.5 | 2.5 | 10.47 / 9.36 / 11.23 | 1.146 at ff_cold_wcs |
| 11.5 | 3.0 | 10.74 / 9.59 / 11.55 | 1.071 at ss_cold_hv |
| 15 | 3.9 | 11.05 / 9.84 / 11.92 | 0.968 at ss_cold_hv |

Damping the tank also moves its peak. At tt the landed primary of 3.8 nH peaks at 7.86 GHz on the post-layout netlist, below 8.0 GHz, with or without the resistor. With 2.5 kohm the peak at tt came out as 8.03 GHz at 3.6 nH, 8.12 GHz at 3.5 nH, 8.21 GHz at 3.4 nH and 8.31 GHz at 3.3 nH, for 10.35, 10.24, 10.09 and 9.92 dB at 8 GHz. The primary is now 3.5 nH. We then drew the resistor 2 um wide, which halves the RF current density at the compression point and the effect of the width tolerance, with these lengths at 3.5 nH:

| Length at 2 um (um) | Gain at 8 GHz, tt / ss_hot / ss_cold_hv (dB) | Least gain 7 to 9 GHz, worst corner (dB) | mu 6 to 12 GHz with twice the gate resistance, worst corner |
|---|---|---|---|
| 15 | 9.85 / 8.94 / 10.36 | 7.31 at ss_hot_bcs | 1.169 at ff_cold_wcs |
| 19 | 10.23 / 9.26 / 10.79 | 7.60 at ss_hot_bcs | 1.130 at ff_cold_wcs |
| 23 | 10.49 / 9.48 / 11.09 | 7.80 at ss_hot_bcs | 1.052 at ss_cold_hv |

## The fix chosen

Rdamp is 19 um long, which keeps mu at 1.13 or more in band with twice the gate resistance at every corner for about 2 dB of gain. We chose it over the splits because its margin does not rest on the card's gate terms, and because it costs nothing in area or layout while the gain it takes was excess:

| At tt unless named | Landed, post-layout netlist | Chosen, post-layout netlist |
|---|---|---|
| mu 6 to 12 GHz, worst corner | 0.893 at ss_cold_hv | 1.193 at ss_cold_hv |
| the same with twice the gate resistance | 0.674 at ss_cold_hv | 1.131 at ff_cold_wcs |
| Gain at 8 GHz (dB) | 12.22 | 10.24 |
| Gain over the five corners (dB) | 10.78 to 13.30 | 9.26 to 10.81 |
| Noise figure at ss_hot (dB) | 6.32 | 6.39 |
| Gain of a −40 dBm tone / at −12 dBm (dB) | 12.21 / 11.58 | 10.23 / 9.99 |
| Input 1 dB compression (dBm) | about −10.5 | about −7.6 |
| Gain stage outline | 29.56 x 51.14 um | the same |

The corner spread on the post-layout netlist was 2.52 dB before damping, already over the 2.5 dB that corners and mismatch together may take. Damping brings it to 1.55 dB. Rdamp now sets much of the tank's loss, and it is an rppd like the sensor's Rs, so a best-case rppd that raises the calibrated gm also lowers the load. The best-case corners lost the most gain, 2.49 dB at ss_cold_hv and 2.09 dB at ss_hot_bcs, against 1.52 dB at ss_hot and 1.74 dB at ff_cold_wcs. The noise figures are from `signoff sim signoff/inabsorb.toml noise --corner ss_hot --samples 0`, the landed one on a scratch copy of 31bb4a0. The tone gains are from transients of the held circuit at code 11 on the post-layout netlist, an 8 GHz tone behind a floating 100 ohm source into 100 ohm, projected on the tone from 2 to 5 ns. The input compression point is interpolated between −11 and −10 dBm for the landed design and between −8 and −7 dBm for the chosen one.

## Results

Every figure is from the extracted layout of the chosen design, on the post-layout netlist unless Magic's is named, with `--samples 0`. The sparam figures are from `signoff sim signoff/inabsorb.toml sparam --corner CORNER`, the row's mu from the stab bench of the same configuration, and Magic's netlist from the same bench with `-D pex=`. The least mu from 6 to 12 GHz comes from each run's stab deck as above.

| Corner | Code | Gain at 8 GHz (dB) | Least gain 7 to 9 GHz (dB) | s11_band (dB) | mu, post-layout | mu 6 to 12 GHz, post-layout | mu, Magic's netlist | mu 6 to 12 GHz, Magic's netlist |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 10.235 | 8.447 | −19.21 | 1.0066 at 50 GHz | 1.209 | 1.0059 at 50 GHz | 1.232 |
| ss_hot | 13 | 9.261 | 7.828 | −17.85 | 1.0056 at 50 GHz | 1.236 | 1.0051 at 50 GHz | 1.249 |
| ss_hot_bcs | 21 | 9.472 | 7.629 | −20.22 | 1.0079 at 50 GHz | 1.232 | 1.0069 at 50 GHz | 1.238 |
| ss_cold_hv | 14 | 10.808 | 8.555 | −19.95 | 1.0078 at 50 GHz | 1.193 | 1.0069 at 50 GHz | 1.216 |
| ff_cold_wcs | 6 | 10.496 | 8.909 | −17.45 | 1.0057 at 50 GHz | 1.195 | 1.0051 at 50 GHz | 1.230 |

At tt the gain peaks at 8.08 GHz on the post-layout netlist (8.39 GHz on Magic's). The noise figure at ss_hot is 6.385 dB (`signoff sim signoff/inabsorb.toml noise --corner ss_hot --samples 0`). The least mu from 0.1 to 50 GHz now lies at 50 GHz at every corner on both netlists, as it did on Magic's netlist before.

The gain spreads by 1.55 dB over the five corners. Over the nominal draw and 10 seeds (`signoff sim signoff/inabsorb.toml sparam --corner CORNER --samples 10`) it runs from 9.127 to 9.379 dB at ss_hot, 10.583 to 10.912 dB at ss_cold_hv and 10.187 to 10.747 dB at ff_cold_wcs, so corners and mismatch together spread it by 1.79 dB against 2.5 dB. The other two corners were not sampled, because their nominal gains lie inside that range by 0.3 dB or more.

The model bench needed the damping resistor counted twice in its drain loss (design note "Verilog-A model", section "Damping resistor across the primary"). It then reads 0.149 to 0.247 dB above the transistors at the five corners, and its compression point is −9.88 dBm at tt and −7.91 to −11.08 dBm over the corners (`signoff sim signoff/inabsorb.toml model --corner CORNER --samples 0`).

The planted fault transformer_coupling, with the patch on the 3.5 nH primary, gave 9.035 dB at 8 GHz and 3.82 dB as the least gain from 7 to 9 GHz at tt (`signoff sim signoff/inabsorb.toml sparam --corner tt --samples 0` on a patched scratch copy). With the damped primary the fault lies 1.2 dB under the design at 8 GHz, but above 6 dB, so gain_band still catches it and gain_8g still misses it.

`signoff run signoff/gain_stage.toml` ends SIGNOFF PASS on the post-layout netlist, with Rdamp in the schematic and in the layout script. The primary_cap row gives:

| Corner | primary_cap (fF) | Differential conductance at 8 GHz (uS) |
|---|---|---|
| tt | 76.934 | 572 |
| ss_hot | 79.342 | 565 |
| ss_hot_bcs | 75.533 | 644 |
| ss_cold_hv | 74.082 | 620 |
| ff_cold_wcs | 78.549 | 512 |

The tt figure lies 1% under the design value of 77.694 fF, so Ctune stays at 3.56 um. Most of the conductance is Rdamp's 400 uS.

## Margin on the macro's routes and at the ends of the code range

Override can hold any code from 0 to 31, so the stab bench also prints the least mu from 0.1 to 50 GHz with code 0 and code 31 held (DONE high), and the least mu from 6 to 12 GHz with twice the cascodes' gate resistance at the calibrated code and at code 31, each with the frequency where it lies. For the doubled gate resistance the bench writes the cells' netlist again in its run folder with 44 ohm in series with each cascode's gate, as the attempts above did. That rewrite needed exactly one cascode a side. It now takes the resistance per side (section "Gate margin per side, for a split cascode").

The figures are from `signoff sim signoff/inabsorb.toml stab power --corner tt,ss_hot,ss_hot_bcs,ss_cold_hv,ff_cold_wcs --samples 0 -j 2` on the design of 0a348c3, with the ladder and the macro's routes:

| Corner | Code | mu, calibrated | mu, code 0 | mu, code 31 | mu 6 to 12 GHz with twice the gate resistance, calibrated | the same at code 31 |
|---|---|---|---|---|---|---|
| tt | 11 | 1.0067 at 50 GHz | 1.0068 at 50 GHz | 1.0066 at 50 GHz | 0.918 at 7.6 GHz | 0.787 at 7.7 GHz |
| ss_hot | 13 | 1.0057 at 50 GHz | 1.0058 at 50 GHz | 1.0057 at 50 GHz | 1.076 at 7.5 GHz | 1.039 at 7.8 GHz |
| ss_hot_bcs | 21 | 1.0080 at 50 GHz | 1.0082 at 50 GHz | 1.0079 at 50 GHz | 1.081 at 7.8 GHz | 1.088 at 8.0 GHz |
| ss_cold_hv | 14 | 1.0080 at 50 GHz | 1.0082 at 50 GHz | 1.0078 at 50 GHz | 0.791 at 7.8 GHz | 0.700 at 7.8 GHz |
| ff_cold_wcs | 6 | 1.0057 at 50 GHz | 1.0058 at 50 GHz | 0.980 at 8.3 GHz | 0.838 at 7.4 GHz | 0.649 at 7.5 GHz |

Two failures show. At ff_cold_wcs code 31 takes mu under 1 at 8.3 GHz, because a fast part at −40 C carries about three times its calibrated current there, and the loop through the cascodes' gate resistance grows with the pair's gm. And the margin against twice the gate resistance is gone at the calibrated code at tt, ss_cold_hv and ff_cold_wcs, where the fix chosen above kept 1.131 or more at every corner. Those figures were taken before the input ladder and the macro's routes. The undoubled margin has shrunk too: a copy of the ff_cold_wcs stab deck measured 1.102 at 8.2 GHz from 6 to 12 GHz at code 6, against 1.195 in the results above. Which of those changes took the margin was not run, and neither failure is fixed here. The ways out are those of the architecture's section "Margins on the final layout, and a release": stability with that margin at codes 0 and 31 at every corner, or override limited in the logic to a few codes around the part's own.

The extra sp runs cost about 13 s of CPU a corner: the bench took 245.7 s over the five corners (`bench.cpu` in each run folder) against 181.7 s before.

## Gate margin per side, for a split cascode

The cascode is now drawn as three instances a side (design note "Cascodes in three instances"), and the post-layout netlist keeps each drawn instance one device. A margin of 44 ohm in series with each instance would shrink with their number, so the stab bench takes it per side. It reads the RF card's gate resistance of every cascode instance from one op run on the corner's models, each instance with its own line's parameters (PSP's operating-point `rg`, which holds RGO and the poly of its fingers), and puts the instances of a side in parallel. That resistance, at least 20 ohm for the gate straps that the capacitance-only extraction leaves out, is added again on each side. The rewrite moves the gates of every instance of a side onto one node (gate_series_dp, gate_series_dn) with one resistor to the gate net. The bench prints the card's figure and the added one as `cascode_gate_card_ohm` and `cascode_gate_added_ohm`, and holds code 16, the reset code that the pins hold while CLK is stopped, beside codes 0 and 31.

A side of several devices of which one has a single finger is refused, because that is how Magic's own netlist lists the fingers of one drawn instance, and the card would give those fingers a tenth of the drawn instance's gate resistance. So the bench still stops on Magic's netlist (`-D pex=`).

The card gives 44.63 ohm for one instance of 10 fingers of 21 um, 49.26 ohm for one of 5 fingers of 21 um, 42.89 ohm for one of 10 fingers of 7 um (14.3 ohm for the three of a side as drawn, so 20 ohm is added) and 43.03 ohm for one of 10 fingers of 5.25 um at tt. The figures at every corner on the drawn split are in the design note "Cascodes in three instances". Before the split, at tt, on the design of c38a494 (`signoff sim signoff/inabsorb.toml stab --corner tt --samples 0`), and on a copy whose post-layout netlist of the gain stage holds each cascode as two instances of 5 fingers of 21 um with half the junction areas each:

| Cascode a side | Card a side (ohm) | mu, calibrated (code 11) | mu, code 0 | mu, code 16 | mu, code 31 | mu 6 to 12 GHz with the card's added, calibrated | code 0 | code 16 | code 31 |
|---|---|---|---|---|---|---|---|---|---|
| one instance of 10 fingers (as built) | 44.63 | 1.0090 | 1.0092 | 1.0089 | 1.0088 | 1.1461 at 6 GHz | 1.1983 at 6 GHz | 1.0878 at 7.8 GHz | 0.9382 at 7.8 GHz |
| two instances of 5 fingers | 24.63 | 1.0084 | 1.0086 | 1.0083 | 1.0082 | 1.1796 at 6 GHz | 1.2010 at 6 GHz | 1.1781 at 6 GHz | 1.1667 at 9.6 GHz |

Every mu from 0.1 to 50 GHz lies at 50 GHz. The sparam bench adds the card's figure again in the same way at the calibrated code, on the nominal draw alone, and prints the gain at 8 GHz with it. At tt that raises the gain from 11.370 to 11.735 dB as built and from 10.688 to 11.936 dB with two instances. The other corners were not run.

The four extra sp runs and the card's op run take the stab bench at tt from 22.1 and 23.9 s of CPU in two runs to 29.0 to 35.3 s in three (`bench.cpu`), and the sparam bench's extra run takes it from 15.4 s to 18.1 and 19.3 s in two.
