# Chain tone window without a point

## Failure

In the sign-off run of f0abbe6 the chain gave no value at ss_hot and ff_cold_wcs. ngspice stopped the control block with "argument out of range for divide", because all four projections of the tone window (751.5 to 754.5 ns) were 0. The record showed why: the transient stepped from 745.3 to 749.5 ns and then straight to 754.5 ns, the end of the run, so the window held no time point. DONE had risen and the code was held, so the calibration itself was fine. At tt the same deck had a point at 749.97 ns and 1157 points in the window, about 3.9 ps apart.

The chain runs with the trapezoidal rule and a 5 ns step limit, and the step is left to error control, which picks up the 8 GHz tone once it is in the record. A SIN source with a delay sets no breakpoint where the tone begins, so a step that happens to end just before 750 ns can jump over the start when nothing else in the circuit is moving.

## Fix

`benches/calibration.inc` now holds a PWL source on its own 1 kohm load whose corner lies at the tone's start (ttone). A PWL corner is a breakpoint, so ngspice lands on 750 ns, restarts with a small step there, and the tone's own error then keeps the step small through the window. With the fix the chain at ss_hot gave 7.304 dB in 9.5 minutes and at ff_cold_wcs 8.273 dB in 8.6 minutes (`signoff sim signoff/inabsorb.toml chain --corner CORNER` on a clean clone of 336dcb1, one thread each). The command benches' calibration transients end before ttone, so the breakpoint does not reach them.

## Undamped tone

From 34d0fcd the chain decks damped the trapezoidal rule with `xmu=0.45`, because the swapped-comparator copy, whose search rails at code 31, rang into "Timestep too small" 0.4 ns into the tone without it (design note "Simulating the isolated VB"). The damping also read every calibrated tone 0.6 to 0.7 dB under the sparam bench's gain at the same code. ngspice takes xmu once, at the start of a transient. On a small LC tank, `option xmu=0.5` given at a stop left the damped run's decay exactly as it was, so the damping cannot be kept to the search alone.

Both chain decks (`benches/chain.sp` and `benches/macro_chain.sp`) now run the plain trapezoidal rule throughout. At the stop 5 ns before the tone, their control block reads DONE and CODE[4:0] at the last time point against half the supply, and it runs the tone only when DONE is high and the code lies from 1 to 30. Otherwise the transient ends there, and the post prints the railed search as a failed calibration with no gain, as before. The two decks hold the same gate lines, and `tests/steps.test` runs them on held levels.

At tt, one thread each, the damped decks on 0a348c3 and the undamped ones on aaaa495 gave (`signoff sim signoff/inabsorb.toml chain sparam --corner tt --samples 0` and `signoff sim signoff/inabsorb.toml macro_chain --corner tt`):

| Decks | Code | chain (dB) | macro_chain (dB) | sparam (dB) | chain CPU (s) | macro_chain CPU (s) |
|---|---|---|---|---|---|---|
| xmu=0.45 | 11 | 10.776 | 10.770 | 11.475 | 148.7 | 219.8 |
| undamped | 11 | 11.438 | 11.432 | 11.475 | 145.2 | 170.8 |

The CPU times are those of ngspice and the post together. Other simulations shared the machine during these runs, and the two macro runs differ by more than the change can explain, so we read the cost as unchanged.

The swapped-comparator patch on a scratch copy of the same decks (`make rtl pex`, then the chain at tt) found code 31 with DONE at 711.5 ns. Its transient ended at 745.5 ns after 70.3 s of CPU, and the post printed the railed search and no gain, so function_tt fails as a failed calibration and not as a crash.

The chain at the five corners on aaaa495 (`signoff sim signoff/inabsorb.toml chain --corner tt,ss_hot,ss_hot_bcs,ss_cold_hv,ff_cold_wcs -j 2`, and the same for sparam with `--samples 0`) found the sparam bench's code at every corner:

| Corner | Code | chain (dB) | sparam (dB) | chain CPU (s) |
|---|---|---|---|---|
| tt | 11 | 11.438 | 11.475 | 147.9 |
| ss_hot | 13 | 10.177 | 10.207 | 140.7 |
| ss_hot_bcs | 21 | 10.966 | 10.978 | 125.6 |
| ss_cold_hv | 14 | 12.433 | 12.328 | 133.9 |
| ff_cold_wcs | 6 | 11.667 | 11.499 | 129.8 |

The README and the datasheet still give the damped figures of the CI run of a2c8280 until the next CI run.
