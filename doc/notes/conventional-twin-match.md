# Conventional twin needs a shunt capacitor to match

## Failure

The conventional twin of the input network was first drawn as the architecture describes it: the resistive branch removed, each gate biased from VB through 10 kohm, and a series gate coil in place of the 250 pH section that resonates the gate branch at 8 GHz. With the coil swept from 0.8 to 2.4 nH at the calibrated code at tt (code 11, post-layout netlist), its input reflection at 8 GHz never went below -8.3 dB, where the conventional input must be matched within -10 dB.

## Cause

At the calibrated code the model bench's extraction gives the pair Cgs = 138 fF, Cgd = 55 fF and Cgx = 22 fF a side, with 270 pH of degeneration, so the gate branch alone would resonate with 2.6 nH at a real part of ωT·Ls = 60 ohm. The drain of the pair sees the cascode's source, so the Miller part of Cgd, Cgx and the 30 fF of gate wiring put about 150 fF across the gate, in parallel with that branch. This shunt moves the resonance down to about 1.3 nH and transforms the real part down to 22 ohm a side (43 ohm differential at 1.3 nH), so no series coil can match it.

## Fix

The twin is an L-match of the series gate coil and a capacitor at each pin, the capacitor placed at the 50 ohm side so that the 22 ohm is transformed up. A sweep of both at tt put the best match at 1.8 nH and 380 fF, and `benches/input_network_conventional.sp` holds both values. The noabs bench prints -35.7 dB at 8 GHz with it and 15.2 dB of gain (`signoff sim signoff/inabsorb.toml noabs --corner tt`, transistors on the post-layout netlist), and the twin reflects out of band as a conventional input does. Its S11 is above -3 dB below 6 GHz and above 10.7 GHz, and within 0.15 dB of total reflection from 20 to 50 GHz.

The match is narrow (within -10 dB from about 7.4 to 8.6 GHz in the 0.5 GHz steps of the noabs sweep), which is what the im3 cases compare against. On the model the twin is the same card with R_zl set to 10 kohm, L_zl to zero, the series section to 1.8 nH with its coil loss, and the pin capacitance raised by 380 fF.
