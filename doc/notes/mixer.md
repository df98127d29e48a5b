# Passive mixer

`circuits/mixer_top.sp` is a double-balanced passive mixer ahead of the amplifier, a ring of four PMOS switches. Its devices are the drawn cell `mixer` of `circuits/mixer.sp` (design note "Mixer layout"), and the subcircuit `mixer_top` puts the lumped transformer, balun and coils around that cell's pins. The RF port drives the primary of a lumped RF transformer, whose secondary (centre tap open) feeds the two RF nodes ra and rb of the switch ring. A lumped LO balun drives the gates of the two switch phases, and the ring's IF side reaches INP and INN through a 350 pH coil a side, with no coupling capacitor. The channels therefore sit at the amplifier's VB, which comes through R_zl, and the mixer draws no DC from INP or INN beyond leakage. The transformer and the balun use the project's transformer model with a Q of 10, and the IF coils use its coil model.

| Port | Function |
|---|---|
| rfp, rfn | RF input, differential at the RF transformer's primary, primary centre tap at VSS |
| lop, lon | LO input, differential at the LO balun's primary, primary centre tap at VSS |
| ifp, ifn | IF output, DC-coupled to INP and INN |
| vdd, vss | supply of the gate bias follower |

The bench's sources (`benches/mixer_drive.tcl`) are floating with 50 ohm a side. `mixer::drive_lines` gives the LO at 3 dBm, the level of the reference's measurement (Section IV), and sums every RF tone in one source. `mixer::instance_line` gives the mixer's instance between them and the IF nodes.

## Bias

With the channel at VB (0.70 V at tt, 0.79 V at ss_hot_bcs and ss_cold_hv), an NMOS switch would need its gate near VB + VT, above the 1.08 V supply, and a gate biased at VDD with a swing large enough to turn it on at ss_hot would put VDD plus the swing across gate and body once EN is low. At 1.32 V the 1.65 V rating leaves 0.33 V of swing, and at ss_hot (1.08 V, VB at 0.74 V) that gives a VGS of 0.67 V at the peak, not far above VT with the body effect of a source at 0.74 V. We use PMOS switches instead. Their wells sit at VB too, so no switch sees more than VB plus the LO swing across any pair of its terminals.

VB is sensed without load: 6 kohm of rhigh from each IF side to the well node, with 0.6 pF of MIM on it, carries only the wells' and one gate's leakage. The same node drives the gate of an NMOS follower (W/L = 5/1 µm, about 40 µA through 6 kohm), whose source is the gate bias at the balun's centre tap. Both nodes settle within about 10 ns of the LO's start, which the im3 cases need (design note "Mixer bias settling"); the first cut's 60 kohm and 4 µA took about ten times as long. The follower's VGS, about 0.46 V at tt, stands for the switches' |VTp|, so the gates idle near VB − |VTp| and the switches conduct for about half of the LO cycle. The follower tracks VB exactly. It cannot track |VTp| across corners, but the LO swing of about ±0.5 V is large against the difference between the NMOS and PMOS thresholds. With EN low VB falls to VSS (within 2 mV at every corner), the follower turns off and the gate bias follows it down.

## Sizes

| Device | Size | Reason |
|---|---|---|
| Switch | 96 µm of sg13_lv_pmos at L = 0.13 µm, eight instances of 3 fingers of 4 µm, RF card | most conversion gain of 64, 96 and 128 µm at 3 dBm of LO |
| RF transformer | 400 pH primary, 300 pH secondary, k = 0.8 | 400 pH gave the most gain at 28 GHz; the smaller secondary brings the IF port's real part near 100 ohm |
| LO balun | 400 pH primary, 680 pH secondary, k = 0.8 | resonates the gate capacitance of two switches a phase near 17 GHz, broad enough for LO at 15.3 to 20 GHz |
| IF coils | 350 pH a side | a low-pass section near 50 ohm with the switches' IF-side capacitance |
| Follower | sg13_lv_nmos, 5/1 µm, 6 kohm rhigh load | VGS near 0.46 V at tt, about 1 kohm at the balun's centre tap |
| Sense resistors | 6 kohm of rhigh a side | under 1% of load on each IF side, 2 ns with the well capacitor |
| Well and bias capacitors | 0.6 pF and 1.35 pF of MIM | AC ground for the wells and for the balun's centre tap |

The switches are not the 10 ohm that a passive mixer is usually sized for. At 3 dBm the balun gives about ±0.5 V at the gates (−0.26 to 0.72 V at tt), so a switch sees about 0.95 V of VSG at the LO peak, where 96 µm is about 31 ohm. 10 ohm would take about 300 µm, and with 270 µm the first cut lost 16 dB, 6 dB more than 96 µm, because the switches' capacitance at the RF and IF nodes and on the balun costs more at 28 GHz than the lower on-resistance wins back (design note "Mixer switches sized for 10 ohm"). A switch of one instance has one gate contact, about 24 ohm for 270 µm against 5 ohm for six instances, which damps the LO tank, so each switch is eight instances of 12 µm. Three fingers an instance keep off the RF card's longer charge length of devices with one or two fingers.

The sizing runs were scratch runs of the schematic mixer alone at tt on the kit's models, with 50 ohm a side from the IF nodes to 0.695 V, an RF tone of −30 dBm at 28 GHz and the LO at 20 GHz. Their conversion gain was −9.4 dB for the final sizes, against −3.9 dB for ideal switches in a double-balanced ring, so the pair of mixer and amplifier has a little under 1 dB of gain at tt.

The balun covers the other LO frequencies of the cases too. Scratch runs with the LO at 16.05 and 15.3 GHz (RF at 24.05 and 23.3 GHz) swung the gates a little further (−0.37 to 0.83 V and −0.33 to 0.79 V) and gave about −9.5 and −9.9 dB.

## Rating

The kit's SG13G2 Process Specification (Rev. 1.2, among the kit's documents in libs.doc), section 2 "Process Control Parameters", subsections 2.1 "NMOS" and 2.2 "PMOS", rates the thin-oxide devices at VGS ≤ 1.65 V at 125 °C, with a drain breakdown BVDSS of at least 2.0 V (NMOS) and 2.2 V (PMOS). We hold every terminal pair of every mixer MOS device to 1.65 V. The rhigh resistors and the MIM capacitors see the same node voltages and are rated far above them (the MIM's breakdown is at least 15 V).

The bench records every terminal of every mixer device over ten LO cycles after the start-up, with EN high and with EN low, and prints the largest difference. The largest is the follower's drain to body, which is the supply itself, so the margin is 1.65 V less VDD. The switches alone see at most 1.07 V with EN high (gate at its negative peak against the channel and well at VB) and 0.66 V with EN low.

## Bench

The mixer bench (`benches/mixer.tcl`) calibrates the amplifier as the other command benches do, holds the code with DONE high, and runs two short transients with the amplifier and one on the mixer alone.

- **Conversion gain and LO leakage.** The held circuit on the post-layout netlists, with the pair and cascodes on the RF card, gets the mixer at INP and INN, the RF tone at 28 GHz and −40 dBm, the LO at 20 GHz and 3 dBm, and 100 ohm across OUTP and OUTN. The run is 2.5 ns at a 1.5 ps step limit (24 points a period at 28 GHz). The output is projected on 8 GHz and on 20 GHz from 2 to 2.5 ns, two periods of 250 ps, which hold whole periods of every tone and product, since all are multiples of 4 GHz. The conversion gain is the IF power in 100 ohm over the RF source's available power. The LO leakage is printed in dBm and in dBc against the IF, and the row is on dBm, because the leakage is set by the LO drive and the balance of the ring, while the dBc figure moves dB for dB with the test tone's level. The balanced ring and balun cancel the LO, so on the nominal draw the leakage stands near −120 dBm, the floor of the simulation. The row at −60 dBm holds any break of that balance.
- **IF-port reflection.** The mixer alone, with its RF port on the RF source's 100 ohm and the LO running at 20 GHz, is driven at its IF port from a floating 100 ohm source whose centre sits at the calibrated VB. The source sums 26 tones of −30 dBm each. With the LO running, a tone at f also appears at n·20 GHz ± f, and every such image lies at the same distance from the nearest multiple of 10 GHz as the tone itself. `port::tone_grid` therefore moves each asked frequency to the nearest point of a 250 MHz grid whose distance no other tone has, and none sits on a multiple of 10 GHz, so no tone lands on another's image and a 4 ns window (one period of the grid) after 1 ns of settling holds whole periods of all of them. The port voltage and current are projected on each tone (`tone::phasor`), and `port::reflection` takes b/a = (V − 100 I)/(V + 100 I). The log holds the whole table, and the figures are the worst from 0.5 to 16 GHz and from 0.5 to 50 GHz. With the LO off (−100 dBm), the same measurement agreed with ngspice's sp analysis of the mixer within 0.25 dB at 0.5, 4, 8, 16, 36 and 50 GHz (−5.81 against −5.85 dB at 0.5 GHz, −0.57 against −0.58 dB at 50 GHz, scratch run at tt), which checks the waves and the phasors on a port that does not convert.
- **Bias check with EN low.** The held circuit with EN low, the reset code and DONE low, on the plain card because only its DC matters, gets the same mixer, LO and RF tone. VB falls to VSS, and the terminal voltages are recorded from 0.5 to 1 ns. The switches' largest terminal-pair voltage had settled to within 3 mV by 0.2 ns (0.637 V from 0.2 to 0.7 ns and 0.635 V from 1 to 1.5 ns at tt, in an earlier run of 1.5 ns). The EN-high check uses the conversion run's record from 2 to 2.5 ns.

The conversion and EN-low runs use the trapezoidal rule at reltol 3e-3, which gave the IF within 0.012 dB of gear at the configuration's 1e-4 in about a quarter of the time (74 s against about 300 s for a 3 ns run at tt). The port run uses it at 1e-3, which gave every tone within 0.1 dB of gear at 1e-4 in a quarter of the time (17 s against 66 s at tt).

## Figures

Every figure below is from the mixer and mixer_alone benches of `.ci/run` on a clean clone of 96778fc (`signoff run signoff/inabsorb.toml`), the amplifier on its post-layout netlists and the mixer from its schematic, with the bias that settles within 10 ns (design note "Mixer bias settling").

| Figure | Row | tt | ss_hot | ss_hot_bcs | ss_cold_hv | ff_cold_wcs |
|---|---|---|---|---|---|---|
| Code | | 11 | 13 | 21 | 14 | 6 |
| Conversion gain, RF 28 GHz to IF 8 GHz (dB) | at least −4 | 0.803 | −0.673 | −0.637 | 1.707 | 1.529 |
| Conversion gain of the mixer alone, worse end of VB (dB) | at least −12 | −9.545 | −9.956 | −10.198 | −9.134 | −9.002 |
| LO leakage at the output (dBm) | at most −60 | −115.0 | −117.0 | −120.8 | −119.5 | −116.0 |
| LO leakage against the IF (dBc) | | −75.8 | −76.3 | −80.1 | −81.3 | −77.5 |
| Worst IF-port reflection, 0.5 to 16 GHz (dB) | at most −8 | −11.68 | −11.47 | −10.86 | −11.77 | −11.96 |
| Worst IF-port reflection, 0.5 to 50 GHz (dB) | stretch | −0.80 | −0.79 | −0.86 | −0.81 | −0.76 |
| VB with EN high (V) | | 0.6951 | 0.7355 | 0.7873 | 0.7884 | 0.6352 |
| VB with EN low (V) | | −0.0011 | −0.0014 | −0.0013 | −0.0007 | −0.0009 |
| Largest terminal-pair voltage of the switches, EN high (V) | | 0.942 | 1.008 | 1.054 | 1.034 | 0.854 |
| Largest terminal-pair voltage of the switches, EN low (V) | | 0.635 | 0.654 | 0.654 | 0.655 | 0.609 |
| Stress margin against 1.65 V (mV) | at least 0 | 449.2 | 569.5 | 568.9 | 329.2 | 329.3 |
| CPU time of the mixer bench (s) | | 85 | 80 | 81 | 87 | 83 |

The worst IF-port reflection below 16 GHz lies at the top of the band (15.75 GHz) at every corner, where the RF side's images at 4.25 and 35.75 GHz have left the RF transformer's band. Above it the port turns inductive and reflects almost all at 50 GHz, so the products above 20 GHz that reach the port are not absorbed by the mixer (the stretch row). At tt the table was:

| f (GHz) | 0.5 | 2 | 4 | 6 | 8 | 9.75 | 11.75 | 13.75 | 15.75 | 19.75 | 27.75 | 35.5 | 43.5 | 49.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| S22 (dB) | −16.4 | −15.7 | −15.7 | −16.9 | −18.1 | −16.9 | −15.9 | −14.0 | −11.7 | −7.8 | −3.7 | −2.0 | −1.2 | −0.8 |

The conversion gain bar is the amplifier's own floor of 6 dB less 10 dB for the mixer, whose loss on the mixer alone is 9.3 to 9.5 dB at tt. A passive mixer's conversion gain is low in the reference as well (Section III.C, Fig. 11). The reflection bar is the one the amplifier's input is held to over the same band, so both sides of the interface meet the same bar.

## Settling

The amplifier starts from its operating point and the mixer from its own, with the LO switched on at time zero. A window from 1 to 2 ns gave an IF 0.02 dB lower than the window from 2 to 3 ns, and one from 1.5 to 2.5 ns 0.006 dB lower (scratch copies of the conversion deck at tt), so the bench settles for 2 ns. A record that moves the window a nanosecond later, `signoff sim signoff/inabsorb.toml mixer --corner tt --samples 0 --at mixer_settle=3n` on the tree of fa00035, gave the same figures: conversion gain 0.798 dB and IF −39.202 dBm with the window from 3 to 3.5 ns, against 0.798 dB and −39.202 dBm from 2 to 2.5 ns. The LO leakage moved from −120.6 to −118.7 dBm, which is the simulation's floor and not a leakage.

## Planted fault

`tests/faults/mixer_phases_swapped.patch` swaps the LO phases of the switch pair at RF node ra. Both RF nodes then reach the same IF side in each phase, the RF signal reaches the amplifier as common mode only, and the conversion gain collapses. The fault is aimed at the `mixer_alone` bench, which runs the mixer alone into 50 ohm a side at VB of 0.65 and 0.85 V, the ends of VB's range, and prints the worse conversion gain (row mixer_alone_gain, at least −12 dB). It takes about 16 s of CPU a corner, against about 135 s for the mixer bench, which calibrates first. Unpatched, `signoff sim signoff/inabsorb.toml mixer_alone --corner C --samples 0` gave −9.55, −9.96, −10.20, −9.13 and −9.00 dB at tt, ss_hot, ss_hot_bcs, ss_cold_hv and ff_cold_wcs. On a patched copy of the same tree it gave −40.83 dB at tt, −44.01 dB at ss_hot_bcs and −42.50 dB at ff_cold_wcs. The mixer bench's own conversion row, with the amplifier, gave −53.06 dB at tt and −46.56 dB at ss_hot on a patched copy of the tree of fa00035, and the LO leakage rose to −7.3 and −8.4 dBm, because the swapped pair no longer cancels the LO at the IF port.

## Cost

The bench took 80 to 87 s of CPU a corner in the CI run of the figures above, and 124 to 150 s in earlier runs two at a time on a shared machine, where at tt the calibration transient took about 30 s, the conversion run about 65 s, and the port run and the EN-low run about 20 s each. CI runs it at five corners for its rows, about 7 CPU minutes. The planted fault reruns the mixer_alone bench at five corners, about 16 s a corner, where aiming it at the mixer bench would have cost as much again as the bench's own runs.
