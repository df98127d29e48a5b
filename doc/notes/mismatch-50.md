# Fifty mismatch seeds of the calibrated gain

`make record-mismatch` runs the sparam bench at tt on 50 fixed mismatch seeds (`signoff sim signoff/inabsorb.toml sparam --corner tt --samples 50`, on the schematic). Every sample runs the whole calibration transient with its own draw of the pair, the replicas, the sensor mirror, the comparator and the DAC, and then the two-port at the code it found.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| Code found | 11 | 20 | 1.91 |
| Gain at 8 GHz, calibrated (dB) | 8.70 | 9.44 | 0.173 |
| Gain at 8 GHz, reset code (dB) | 8.99 | 9.42 | 0.106 |
| Input reflection 7 to 9 GHz (dB) | -13.77 | -13.66 | 0.023 |
| Least VDS - VDSAT (mV) | 113 | 143 | 6.8 |

Calibration spreads the gain over mismatch more than the reset code does, because the constant-gm balance amplifies the replica's threshold offset, as the review expected. Its 3 sigma of 0.52 dB is inside the 0.65 dB that the gain spread budget gives to replica and comparator mismatch. With the corners of the CI run (7.82 to 9.81 dB) the whole spread stays at 1.98 dB.

## On the macro's route loads

On the sizes of the design note "Margins on the macro's routes", `make record-mismatch` on 12f893c (its circuits are those of the CI runs of 104894d and bcd020f), alone on eight cores in 3 min 52 s and 26.7 CPU minutes, gave:

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| Code found | 9 | 13 | 0.96 |
| Gain at 8 GHz, calibrated (dB) | 11.116 | 11.570 | 0.127 |
| Least gain from 7 to 9 GHz (dB) | 8.486 | 8.946 | 0.125 |
| Input reflection 7 to 9 GHz (dB) | -15.92 | -15.76 | 0.036 |
| Least VDS - VDSAT (mV) | 168.5 | 209.3 | 8.4 |

The codes and their spread are those of the earlier sizes, because the bias did not change, and the gain's sigma is the same 0.127 dB. With 0.10 to 0.13 dB of sigma at the extreme corners, the spread of 1.90 dB over the five corners and their ten seeds stands for about 2.2 dB at 3σ.

On the post-layout netlists with the analog top's route loads from the macro's extraction, `make record-mismatch` on the circuits of 3dd0f19 (beside other records) gave:

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| Code found | 9 | 13 | 0.96 |
| Gain at 8 GHz, calibrated (dB) | 11.215 | 11.681 | 0.127 |
| Least gain from 7 to 9 GHz (dB) | 9.158 | 9.646 | 0.128 |
| Input reflection 7 to 9 GHz (dB) | -18.82 | -18.61 | 0.051 |
| Least VDS - VDSAT (mV) | 168.5 | 209.3 | 8.4 |
