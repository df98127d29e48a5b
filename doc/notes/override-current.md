# Current at code 31

Override can hold code 31 at any temperature and supply, so the routes, the supply ring and the primary's ends must carry the current of code 31 at 105 C with IREF 10% high. The drain and source paths were sized for 12.3 mA a side (design notes "Gain stage layout" and "Core layout"), and the architecture rates the supply ring for about 25 mA (section "The IP macro"). The power bench now prints that current. It holds code 31 with DONE high at 105 C and 1.32 V whatever the corner's own point, reads back the temperature and supply that ngspice ran at, and takes the mean over 50 to 100 ns of a transient, once at the bench's IREF (50 uA) and once at 55 uA. Each side of the pair is read from the branch of its degeneration coil Ls, which carries the whole source current.

From `signoff sim signoff/inabsorb.toml stab power --corner tt,ss_hot,ss_hot_bcs,ss_cold_hv,ff_cold_wcs --samples 0 -j 2` on the design of 0a348c3:

| Corner | Supply current, IREF 50 uA (mA) | Pair, a side (mA) | Supply current, IREF 55 uA (mA) | Pair, a side (mA) |
|---|---|---|---|---|
| tt | 27.36 | 13.17 | 29.74 | 14.31 |
| ss_hot | 26.31 | 12.68 | 28.67 | 13.81 |
| ss_hot_bcs | 25.92 | 12.50 | 28.24 | 13.61 |
| ss_cold_hv | 25.92 | 12.50 | 28.24 | 13.61 |
| ff_cold_wcs | 29.00 | 13.95 | 31.46 | 15.13 |

ss_hot_bcs and ss_cold_hv read the same, because they differ only in temperature and supply, which the bench sets. At IREF 55 uA every corner lies above the sizing, up to 15.13 mA a side and 31.46 mA in all at ff_cold_wcs, and even at 50 uA every corner exceeds 12.3 mA a side. This is open. Either the routes, the ring and the primary's ends are rated again for these figures, or override is limited in the logic to codes near the part's own (the architecture's section "Margins on the final layout, and a release").

A second transient after `alter` of IREF in the same ngspice run started from another operating point and read 31.25 mA at ff_cold_wcs, 0.6% under a run of its own, whose operating point a 1 us transient confirmed. Each IREF therefore has a deck of its own. The two decks added about 10 s of CPU a corner: the bench took 296.9 s over the five corners against 246.0 s before.
