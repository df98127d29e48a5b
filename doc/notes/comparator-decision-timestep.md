# Comparator decision stops the trapezoidal rule

## Failure

In the CI run of 336dcb1 the sparam bench gave no value for mismatch sample 6 at ff_cold_wcs, and with it the rows gain_8g_mismatch and the goal gain_spread_mismatch_db. Its calibration transient stopped with "Timestep too small" at 586.9 ns, 1.9 ns after CLK fell, while the StrongARM was deciding the third bit with its inputs close to balance. The other 49 samples and the 110 runs of `make record-range` on the same commit finished. The calibration transient runs the trapezoidal rule at reltol=1e-3 ("Calibration transient on the plain card"), and the undamped rule rings on the fast regeneration of the latch.

## Fix

The deck of that sample was run again with one setting changed each time. All three finished with the same code, 5:

| Setting | Result | Time points |
|---|---|---|
| trapezoidal, reltol=1e-3 (as run) | Timestep too small at 586.9 ns | 1350 to that point |
| gear, reltol=1e-3 | code 5 | 2305 |
| trapezoidal, reltol=5e-4 | code 5 | 2216 |
| trapezoidal, reltol=1e-3, xmu=0.45 | code 5 | 1754 |

`bench::calibrate` now sets xmu=0.45, which mixes a little backward Euler into the trapezoidal rule and costs the fewest points. The chain deck keeps the undamped rule, because its tone window is integrated on the same time points, and the damping was not checked against the tone.
