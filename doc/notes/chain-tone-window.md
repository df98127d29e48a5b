# Chain tone window without a point

## Failure

In the sign-off run of f0abbe6 the chain gave no value at ss_hot and ff_cold_wcs. ngspice stopped the control block with "argument out of range for divide", because all four projections of the tone window (751.5 to 754.5 ns) were 0. The record showed why: the transient stepped from 745.3 to 749.5 ns and then straight to 754.5 ns, the end of the run, so the window held no time point. DONE had risen and the code was held, so the calibration itself was fine. At tt the same deck had a point at 749.97 ns and 1157 points in the window, about 3.9 ps apart.

The chain runs with the trapezoidal rule and a 5 ns step limit, and the step is left to error control, which picks up the 8 GHz tone once it is in the record. A SIN source with a delay sets no breakpoint where the tone begins, so a step that happens to end just before 750 ns can jump over the start when nothing else in the circuit is moving.

## Fix

`benches/calibration.inc` now holds a PWL source on its own 1 kohm load whose corner lies at the tone's start (ttone). A PWL corner is a breakpoint, so ngspice lands on 750 ns, restarts with a small step there, and the tone's own error then keeps the step small through the window. With the fix the chain at ss_hot gave 7.304 dB in 9.5 minutes and at ff_cold_wcs 8.273 dB in 8.6 minutes (`signoff sim signoff/inabsorb.toml chain --corner CORNER` on a clean clone of 336dcb1, one thread each). The command benches' calibration transients end before ttone, so the breakpoint does not reach them.
