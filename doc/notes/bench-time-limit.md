# Bench time limit on the extracted core

A calibrated run takes about twice as long on the extracted core as on the schematic (about 380 s of CPU for a sparam run at ss_hot on a loaded machine, against about 185 s), because the extraction gives the RF card 70 one-finger devices a side in place of 35 two-finger units. The drift record at tt and ss_hot then ran past the 30 minutes that signoff allows a bench by default, after its sweeps had finished, and printed no figures.

Every command bench now states its own limit in `signoff/inabsorb.toml` (45 minutes, 60 for the chain, 90 for the drift bench). The calibration transient was also shortened: EN rises at 150 ns instead of 200 ns, still 10 ns before a CLK edge and after VDD is in range and CLK has run two cycles, so the search runs as before one clock period earlier and every calibration ends 50 ns sooner.
