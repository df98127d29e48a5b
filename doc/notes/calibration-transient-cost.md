# Calibration transient on the plain card

The first CI run on the extracted core did not finish within its two hours. Every command bench calibrates before it measures, so the configuration runs 62 calibration transients (44 sparam, 8 drift, 4 noise, 4 stab, one power and one noabs) and five chain runs (four corners and the planted fault). On the extracted core one calibration transient at tt took 600 s of CPU for 6199 time points, and a chain run 1398 s, both while other runs shared the machine.

Almost all of that time is the kit's RF card. Its model card switches on PSP's non-quasi-static charge with five collocation points (`swnqs = rfmode * 5`), and the extraction gives that card 142 one-finger devices. The same deck with every device on the plain card took 163 s for 6236 points, the same number of steps at a third of the cost each. With `reltol=1e-3` in place of the configuration's 1e-4 it took 65 s and 3275 points. `trtol=20` or `trtol=50` and `itl4=40` left the number of points unchanged, and deleting the 158 dummy devices saved 5%. These runs also shared the machine, so only their ratios carry over.

## What the benches do now

The command benches run their calibration transient on a copy of the extracted netlist in which every `rfmode=1` reads `rfmode=0`, at `reltol=1e-3`. The two cards share one DC model, and the search strobes the comparator 50 ns after each code step, long after VB and the sensor have settled, so the search sees the same decisions on either card. Every device on its own plain card draws the same mismatch in both decks: `@n...[delvto]` printed from an operating point of tt seed 3 agreed to every digit on the replicas, R1, Mb's mirror, a DAC unit, the sensor's mirror and the comparator's input pair. The RF devices themselves draw other values on the plain card, but they are the pair and the cascodes, which sit outside the search's loop. Every AC, noise and held-code run that follows, and so every row, stays on the RF card. The power row is the supply current of the calibration transient after DONE, which is a DC figure.

The chain run is the whole circuit on the RF card throughout, because it carries the tone. ngspice keeps a deck's `reltol` from the start of the transient, and the option given at a `stop` and `resume` changed nothing, so one setting has to serve the search and the tone. Under the configuration's gear method the tone lost amplitude at large steps, which is the method's damping of the 8 GHz tank. The trapezoidal rule does not damp it. At tt the chain bench printed these gains, the gear runs with the earlier 15 ns tone and window and the trap runs with the 6 ns tone below:

| Method | reltol | Time points | Points a period in the window | Gain (dB) |
|---|---|---|---|---|
| gear | 1e-4 | 12870 | 68 | 8.595 |
| gear | 1e-3 | 6084 | 29 | 8.431 |
| trap | 1e-3 | 3031 | 20 | none, the fit asks for 20 |
| trap | 3e-4 | 4365 | 32 | 8.611 |
| trap | 1e-4 | 6029 | 48 | 8.615 |

The chain now runs `method=trap` at `reltol=3e-4`, which found the same code at the same DONE time and leaves the tone fit 32 points a period, above the 20 it asks for. The sparam bench gives 8.633 dB at the same code. The tone's envelope settles within 1 ns, so the tone now lasts 6 ns and its amplitude is taken from 3 to 6 ns after it starts, in place of 12 to 15 ns.

A mismatch sample of the sparam bench also skips the reset-code twin, whose rows are taken at the nominal draw alone.

## Check

`make record-calibration-card` runs the sparam bench with 10 seeds at every corner and then runs each of its 44 calibration decks again as it ran before, on the RF card at the configuration's `reltol=1e-4`, printing both codes.
