# Search with and without the driver's capacitance

The driver may add 5 pF per side to VSS, and that capacitance reaches VB through R_zl and L_zl, so it slows every step of the search. `make record-driver-load` runs the chain bench at ff_cold, where the DAC current and so gm_Mb are lowest, once with 1 fF and once with 5 pF per side (`signoff sim signoff/inabsorb.toml chain --corner ff_cold --at cdriver=1f,5p`, on the schematic).

| Driver capacitance per side | DONE (ns) | Code | Gain at 8 GHz (dB) |
|---|---|---|---|
| 1 fF | 761.3 | 14 | 9.791 |
| 5 pF | 761.3 | 14 | 9.791 |

Both runs end at the same code, within the one code that the review asked for, because VB settles in well under the 50 ns cycle that each trial code gets before the comparator fires.

## On the macro's route loads

On the post-layout netlists with the macro's route loads, `make record-driver-load` on the circuits of 3dd0f19 ran at ff_cold_wcs, now the lowest-current corner: with 1 fF and with 5 pF per side DONE rose at 711.3 ns on code 6 both times, and the tone gained 10.745 and 10.982 dB.

On the sizes of the design note "Margins on the macro's routes", with the chain's tone read undamped, `make record-driver-load` on 3fd59f4 at ff_cold_wcs again found code 6 with DONE at 711.3 ns with 1 fF and with 5 pF per side, and the tone gained 11.524 and 11.764 dB.
