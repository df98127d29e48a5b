# Halved transformer coupling no longer lowers the gain at 8 GHz

The planted fault transformer_coupling enters the transformer's coupling as 0.35 in place of 0.7, a slip that the architecture expects gain_8g to catch. With the gain stage drawn it is no longer caught. In the faults check of `make test` on 25e410b the fault's sparam runs gave 10.25 to 11.99 dB at 8 GHz over the five corners, against the row's 6 dB:

| Corner | Gain at 8 GHz, fault (dB) | Least gain from 7 to 9 GHz, fault (dB) | Least gain from 7 to 9 GHz, design (dB) |
|---|---|---|---|
| tt | 11.23 | 4.66 | 9.67 |
| ss_hot | 11.47 | 4.63 | 9.35 |
| ss_hot_bcs | 10.25 | 4.03 | 9.01 |
| ss_cold_hv | 10.60 | 4.47 | 9.75 |
| ff_cold_wcs | 11.99 | 5.02 | 10.00 |

The design's figures in the last column are from the spec check of the same run. The drawn cascodes carry far less substrate loss than the schematic's single device (design note "Gain stage layout"), so the double-tuned load now has a high Q. Halving the coupling then splits the response into a narrow peak of 15.3 dB near 8.75 GHz at tt, and 8 GHz lies on its lower skirt with about as much gain as the design gives there. The fault's stability (mu of 1.0018 to 1.0021) and noise figure stayed within their rows in scratch runs of the patched tree (`signoff sim signoff/inabsorb.toml stab --samples 0`, and the same for noise).

No row of the specification judged the band's shape, so the project now has its own row gain_band, the least gain from 7 to 9 GHz (the band of s11_band), held to the 6 dB floor of gain_8g. The sparam bench takes it from the same two-port sweep. A second fault entry, transformer_coupling_band, plants the same patch and must fail gain_band. The entry against gain_8g stays in, and its miss is listed in `signoff/pending`.
