# Calibration transient on the plain card

The first CI run on the extracted core did not finish within its two hours. Every command bench calibrates before it measures, so the configuration runs 62 calibration transients (44 sparam, 8 drift, 4 noise, 4 stab, one power and one noabs) and five chain runs (four corners and the planted fault). On the extracted core one calibration transient at tt took 600 s of CPU for 6199 time points, and a chain run 1398 s, both while other runs shared the machine.

Almost all of that time is the kit's RF card. Its model card switches on PSP's non-quasi-static charge with five collocation points (`swnqs = rfmode * 5`), and the extraction gives that card 142 one-finger devices. The same deck with every device on the plain card took the same number of Newton iterations at 27% of the cost each. The options then cut the iterations, which is where the time goes (device loading was 73 of 80 s of analysis):

| Card | Method | reltol | Step limit | Time points | Iterations | CPU (s) |
|---|---|---|---|---|---|---|
| RF | gear | 1e-4 | 1 ns | 6199 | 19651 | 600 |
| plain | gear | 1e-4 | 1 ns | 6236 | 19753 | 163 |
| plain | gear | 1e-3 | 1 ns | 3275 | 10944 | 65 |
| plain | trap | 1e-3 | 1 ns | 2635 | 9195 | |
| plain | gear | 1e-3 | 5 ns | 2910 | 10305 | |
| plain | trap | 1e-3 | 5 ns | 2162 | 8104 | |

These runs shared the machine with others, so the CPU times are a guide only and the later rows have none. `trtol=20` or `trtol=50` and `itl4=40` left the number of points unchanged, and deleting the 158 dummy devices saved 5% on the RF card.

## What the benches do now

The command benches run their calibration transient on a copy of the extracted netlist in which every `rfmode=1` reads `rfmode=0`, with the trapezoidal rule at `reltol=1e-3` and a 5 ns step limit, the last row of the table. The two cards share one DC model, and the search strobes the comparator 50 ns after each code step, long after VB and the sensor have settled, so the search sees the same decisions on either card. Every device on its own plain card draws the same mismatch in both decks: `@n...[delvto]` printed from an operating point of tt seed 3 agreed to every digit on the replicas, R1, Mb's mirror, a DAC unit, the sensor's mirror and the comparator's input pair. The RF devices themselves draw other values on the plain card, but they are the pair and the cascodes, which sit outside the search's loop. Every AC, noise and held-code run that follows, and so every row, stays on the RF card. The power row is the supply current of the calibration transient after DONE, which is a DC figure.

The chain run is the whole circuit on the RF card throughout, because it carries the tone. ngspice keeps a deck's `reltol` from the start of the transient, and the option given at a `stop` and `resume` changed nothing, so one setting has to serve the search and the tone. Under the configuration's gear method the tone lost amplitude at large steps, which is the method's damping of the 8 GHz tank. The trapezoidal rule does not damp it. At tt the chain bench printed these gains, the gear runs with the earlier 15 ns tone and window, the trap runs with a 6 ns tone and the window from 3 to 6 ns:

| Method | reltol | Time points | Points a period in the window | Gain (dB) |
|---|---|---|---|---|
| gear | 1e-4 | 12870 | 68 | 8.595 |
| gear | 1e-3 | 6084 | 29 | 8.431 |
| trap | 1e-3 | 3031 | 20 | none, the fit asks for 20 |
| trap | 3e-4 | 4365 | 32 | 8.611 |
| trap | 1e-4 | 6029 | 48 | 8.615 |

The chain now runs `method=trap` at `reltol=3e-4` with a 5 ns step limit, which found the same code at the same DONE time and leaves the tone fit 32 points a period, above the 20 it asks for. The sparam bench gives 8.633 dB at the same code. The tone's envelope settles within 1 ns, so the tone now lasts 4.5 ns and its amplitude is taken from 1.5 to 4.5 ns after it starts, in place of 12 to 15 ns.

With a 1 ns step limit the trapezoidal chain at ss_cold stopped on the supply ramp, with `Timestep too small` at 85.6 ns, in the CI run of commit 3451274. With the 5 ns limit the same deck ran through. So did the first 150 ns of every corner's chain deck at `reltol` 2.5e-4 and 3.5e-4, and of every corner's calibration deck at 0.8e-3 and 1.2e-3, so the limit does not pass by a narrow margin. With the 1 ns limit, `xmu=0.45` also ran through.

A mismatch sample of the sparam bench also skips the reset-code twin, whose rows are taken at the nominal draw alone.

The calibration transient now stops at 720 ns in place of 740 ns, and the chain sets trtol by phase, 7 outside the comparator's periods and 1 inside them and in its tone (design note "Cost of CI").

## Check

`make record-calibration-card` runs the sparam bench with 10 seeds at every corner and then runs each of its 44 calibration decks again as it ran before, on the RF card with the configuration's gear method and `reltol=1e-4` and a 1 ns step limit, printing both codes. The target itself was not run through make, and its parts were run as follows:

- The script, in a first form, was run on `signoff sim` runs of the sparam bench at commit 3451274, whose decks used the gear method at `reltol=1e-3` on the plain card. All 44 codes agreed with the RF card's, with DONE within 0.1 ns.
- Those 44 decks were then run with the trapezoidal rule and the 5 ns limit, and gave the same 44 codes. So did the 44 sparam runs of the CI run of commit f22d16e, which use these settings.
- The script in its present form was run on the tt deck of the CI run of f22d16e, with the same code on both cards.

At every corner the least and greatest gain over the seeds, and σ at ss_hot and ff_cold, equal what the README gave from the CI run of 36a9091, to the digits given there.

## On the re-centred sizes

The target's parts ran on 76a5bfb, the post-layout netlists and the macro's routes, with two jobs a corner in place of the machine's eight (`signoff sim signoff/inabsorb.toml sparam --corner C --samples 10 -j 2` at each corner, then `records/calibration_card.tcl` on each of its 11 folders), beside other records. Of the 55 calibrations, 54 end on the same code on both cards, with DONE within 0.1 ns. One differs: tt with seed 9 ends on code 10 on the plain card and code 11 on the RF card, both with DONE at 711.4 ns. The plain card's codes span the same ranges at every corner as in the README's table from the CI run of 104894d (9 to 12, 11 to 14, 20 to 23, 12 to 15 and 4 to 7 at tt, ss_hot, ss_hot_bcs, ss_cold_hv and ff_cold_wcs); the codes were not compared seed by seed. The search's last decision at that seed lies close to the sensor's balance, where the two cards' small difference in the transient decides it, so the rows that calibrate on the plain card can read that one part a code under the RF card's, about 0.2 dB of gain at tt (held-code runs outside the benches), within the 11.15 to 11.55 dB that the seeds span there.
