# Current at code 31

Before it was limited, override could hold code 31 at any temperature and supply, so the routes, the supply ring and the primary's ends had to carry the current of code 31 at 105 C with IREF 10% high. The drain and source paths were sized for 12.3 mA a side (design notes "Gain stage layout" and "Core layout"), and the architecture rates the supply ring for about 25 mA (section "The IP macro"). The power bench now prints that current. It holds code 31 with DONE high at 105 C and 1.32 V whatever the corner's own point, reads back the temperature and supply that ngspice ran at, and takes the mean over 50 to 100 ns of a transient, once at the bench's IREF (50 uA) and once at 55 uA. Each side of the pair is read from the branch of its degeneration coil Ls, which carries the whole source current.

From `signoff sim signoff/inabsorb.toml stab power --corner tt,ss_hot,ss_hot_bcs,ss_cold_hv,ff_cold_wcs --samples 0 -j 2` on the design of 0a348c3:

| Corner | Supply current, IREF 50 uA (mA) | Pair, a side (mA) | Supply current, IREF 55 uA (mA) | Pair, a side (mA) |
|---|---|---|---|---|
| tt | 27.36 | 13.17 | 29.74 | 14.31 |
| ss_hot | 26.31 | 12.68 | 28.67 | 13.81 |
| ss_hot_bcs | 25.92 | 12.50 | 28.24 | 13.61 |
| ss_cold_hv | 25.92 | 12.50 | 28.24 | 13.61 |
| ff_cold_wcs | 29.00 | 13.95 | 31.46 | 15.13 |

ss_hot_bcs and ss_cold_hv read the same, because they differ only in temperature and supply, which the bench sets. At IREF 55 uA every corner lies above the sizing, up to 15.13 mA a side and 31.46 mA in all at ff_cold_wcs, and even at 50 uA every corner exceeds 12.3 mA a side. Either the routes, the ring and the primary's ends had to be rated again for these figures, or override limited in the logic to codes near the part's own (the architecture's section "Margins on the final layout, and a release"). The logic now takes the second way. With the cascodes in three instances (`signoff sim signoff/inabsorb.toml power` at the five corners on e84ba39) the figures are 27.45, 26.37, 25.98, 25.98 and 29.13 mA at IREF 50 uA, 13.21 to 14.01 mA a side, and up to 15.20 mA a side and 31.61 mA in all at 55 uA, within 0.07 mA of these. The split's strips are rated for the same 12.3 mA a side (design note "Gain stage layout"), and every stability row now holds at every code (design note "Cascodes in three instances"), so the window of 8 codes is set by the routes' current rating alone.

A second transient after `alter` of IREF in the same ngspice run started from another operating point and read 31.25 mA at ff_cold_wcs, 0.6% under a run of its own, whose operating point a 1 us transient confirmed. Each IREF therefore has a deck of its own. The two decks added about 10 s of CPU a corner: the bench took 296.9 s over the five corners against 246.0 s before.

## Override limited to a window

Override now sets CODE_IN only within 8 codes either side of the code that the last search found, and within 8 to 24 before any search (design note "Tracking and override in the calibration logic", section "Override window"). The DAC gives I(Mb) = 12.7 Iu·(6 + code), so at 105 C, 1.32 V and IREF 55 uA code c carries at most 15.13 / 37 = 0.409 mA a side per unit of 6 + c (ff_cold_wcs in the table above). A calibrated part carries at most about 8.6 mA a side (ss_hot_bcs, design note "Replica gm sweep and DAC range"). The highest code that override can set after a search therefore carries at most 8.6 + 8 × 0.409 = 11.9 mA a side, within the 12.3 mA rating whatever code the search found. Before any search the top is code 24, at most 30 × 0.409 = 12.27 mA a side, also within it. Code 31 is now reached only after a search to 23 or above, which only ss_hot_bcs gives in the operating range.

The bound takes the part at the temperature and supply of its search, because the 8.6 mA is a calibrated current. A supply that rises after the search raises the current at every code, and override does not follow it. At ss_hot_bcs with IREF 50 uA the seeds find up to code 23 at 1.08 V, where the window's top is 31, and the table above gives code 31 12.50 mA a side at 105 C and 1.32 V, 0.2 mA over the rating. That case lies outside what the window covers, and no bench has run a held code through a change of supply.
