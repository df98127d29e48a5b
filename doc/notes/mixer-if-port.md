# Mixer IF port reflection without IF coils

## Failure

With the switches at 96 µm and their IF side wired straight to the IF port, the port reflected −9.3 dB at 0.5 GHz and −5.5 dB at 16 GHz with the LO running (scratch run of the schematic mixer alone at tt, LO 20 GHz at 3 dBm, 100 ohm differential port at VB, the measurement of the mixer bench). At low frequency the port's real part was about 200 ohm differential, the on-resistance of two switches averaged over the LO cycle on top of the RF source seen through the ring. Towards 16 GHz the switches' capacitance at the IF nodes (the junctions and the overlap to the gates, which sit at AC ground through the balun) shunted the port.

## Fix

Three changes, each from a scratch run of the same kind:

| Change | Reflection at 0.5 GHz (dB) | Worst from 0.5 to 16 GHz (dB) | Conversion gain (dB) |
|---|---|---|---|
| none | −9.3 | −5.5 | −9.6 |
| 350 pH IF coil a side, RF secondary 400 pH | −9.5 | −9.3 | −9.2 |
| and RF secondary 300 pH | −12.0 | −11.7 | −9.4 |
| and gate bias 0.46 V below VB in place of 0.36 V | −16.8 | −11.6 | −9.4 |

The IF coils make a low-pass section near 50 ohm a side with the switches' IF-side capacitance. The smaller secondary steps the RF source down, which lowers the real part at the IF port, and a gate bias nearer the threshold lengthens the switches' overlap at the phase crossings, which lowers it further at no cost in gain. A secondary of 200 pH reached −14 dB over the band but lost 1.6 dB of conversion gain, so 300 pH was kept. The reflection that remains below 16 GHz peaks at the top of the band, where the RF side's images at 20 GHz ± f leave the RF transformer's band.
