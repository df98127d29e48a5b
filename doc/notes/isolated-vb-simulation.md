# Simulating the isolated VB

Once the pair's bias VB follows VS through Riso alone after DONE, VB has no DC path but the 100 kohm of Riso, and four runs failed on the way to the first clean CI run. None of them was a fault of the circuit, but each stopped a bench, so each is kept here with its cause and fix.

| Run | What failed | Cause | Fix |
|---|---|---|---|
| sensor_kick at ss_hot_bcs | ngspice warned of a singular matrix at node xdut.xdac.net_58_68_79_135, a joint of Riso's segments, and the bench stopped on the warning | the switching deck's first operating point starts with the direct Newton iteration, which fails on the node held only through Riso before gmin stepping takes over | the transient's operating point goes straight to gmin stepping (`option noopiter`), as the bench's own static search and every held-code bench already did |
| the same, first fix tried | with 10 Gohm from every node to ground in the held circuit (`.options rshunt=1e10`) ss_hot_bcs passed, but the switching transient at ff_cold_wcs stopped at 5 ps with 'Timestep too small' on iref | rshunt changed the start of that transient, which the held circuit had never needed | taken out again, for noopiter above. The records track, clock, p1db and range ran while it was in, on the netlists of 775d23d |
| `make record-drift`, ss_hot_bcs and ss_cold_hv | the bench found 27 printed temperatures where 28 were due | ngspice's stdout, block-buffered into the pipe, was split in the middle of a printed value by a note on stderr ("Starting dynamic gmin stepping"), which every operating point with noopiter prints | `bench::run` starts ngspice under `stdbuf -oL`, so that stdout reaches the log a whole line at a time. The record then ran through at all five corners |
| faults check, swapped_comparator | the chain of the copy, whose search rails at code 31, stopped with 'Timestep too small' on outp 0.4 ns into the tone, and signoff counts a crash as no catch | at code 31 the undamped trapezoidal rule rang on the tank. The same deck with `xmu=0.45` ran through and gave 11.03 dB at code 31 | the chain deck takes `xmu=0.45`, as the calibration transient does |

The damping read the calibrated tone about 0.7 dB low, so the chain decks have since gone back to the undamped rule and end their transient before the tone when the search has railed (design note "Chain tone window without a point", section "Undamped tone").

The first run of `make record-track-tone` also stopped, after its transient, because its last trtol window ended at the transient's own end, where ngspice never reports the stop. The window is now left open to the end, as `steps::control_lines` allows.
