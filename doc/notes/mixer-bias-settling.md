# Mixer bias settling swamped the mixing products

The first im3 runs on the model at tt read the absorptive input's product at −73.5 dBc in case 2 and the conventional twin's at −38.6 dBc. Both figures were wrong. The line at 7.95 GHz, where no third-order term of case 2 lands, read −73.2 and −38.9 dBc in the same runs, so each projection measured a skirt around the IF and not the product.

## Cause

The transient starts from an operating point with the LO off. Once the LO runs, the rectified charge of the switches moves the mixer's bias nodes, and the IF's amplitude follows them. The first mixer sensed VB through 60 kohm a side onto 0.6 pF and fed the balun's centre tap from a follower of 4 µA into 60 kohm and 1.35 pF, so both nodes settled with time constants of 10 to 20 ns. The gate bias moved by 7 mV over the first 45 ns (0.2331 to 0.2263 V) and was still moving at the end. An IF whose amplitude drifts by 0.01 dB over a 20 ns window puts lines of about −75 dBc on both sides of it, 50 MHz away, where the product sits.

The conventional twin adds a slower node of its own. Its gates and the IF port take VB through the twin's 10 kohm, so the port's common mode moved from 0.6922 V at 5 ns to 0.6965 V at 44 ns, and the skirt read −59 dBc even from 25 to 45 ns.

These figures come from scratch copies of the im3 decks of the model at tt, run for 45 ns with the bias nodes written out, and from projections over 5 to 25 ns and 25 to 45 ns.

## Fix

Two changes were made, one in the mixer and one in the bench.

- The sense resistors are 6 kohm of rhigh, and the follower is ten times wider and carries 40 µA into 6 kohm, at the same VGS. The sense resistors still carry no DC, and they load each IF side by under 1%. On the model at tt the mixer's bias then settles within about 10 ns. The line at 7.95 GHz fell to −92 dBc over 10 to 30 ns and to −131 dBc over 25 to 45 ns, and the product of case 2 read −110 dBc at the output from 25 to 45 ns. The mixer bench at tt gave 0.803 dB of conversion gain and −11.68 dB of IF-port reflection, against 0.798 dB and −11.63 dB before.
- The twin's 10 kohm and its slow common mode stay, because they are what the conventional input is. Each case therefore runs twice. The second run turns the phase of the RF tone that makes the product, by 180 degrees for RF2 in cases 2 and 3 and by 90 degrees for RF1 in case 1. The product turns by that phase times its order in the tone, while the IF and its skirt turn with the IF, so the two runs separate the product exactly (`im3::separate`). The separation of the lines near the IF that no kept term reaches gives the floor, and a product less than 6 dB above it is printed as not resolved. On the model at tt every product still lies under its floor, because the twin's common mode and the skirts of other lines first order in the turned tone are still moving in the window (design note "Mixing-product cases behind the mixer").
