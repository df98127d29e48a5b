# Time reversal in the calibration transient

The calibration logic runs in Icarus inside the ngspice transient (design note "Calibration logic in ngspice"). ngspice 45 calls d_cosim only once a time step has passed its convergence and truncation-error checks, and d_cosim then runs Icarus to the end of that step, feeding it the input edges that the adc_bridge queued within it. Icarus cannot be taken back, so every step that d_cosim has run must stand.

## Failure

With CLK at 40 MHz (the PULSE period of the calibration stimulus edited to 25 ns on 726ff91, whose benches simulate Magic's netlists of the drawn blocks, with the trtol windows left at their 20 MHz times), the power bench's calibration at ff_cold_wcs logged `Error: time reversal (4.35899e-07->4.358151609e-07) in Icarus Shim VPI!` at the CLK rise that sets DONE, and `bench::run` stopped the bench on it. The same edit on 31bb4a0, whose benches simulate the post-layout netlists, ran through at all five corners, because its time steps differ.

The message had stopped benches at 20 MHz before. When the calibration first ran at trtol 1 over the comparator's decisions alone, 6 of the 55 sparam calibrations of a CI run (seeds 3, 4 and 6 at ss_hot and ss_hot_bcs) stopped on it (design note "Cost of CI"). The windows were then widened to each bit's whole comparator period, and the first bit's from the first trial code. That put every rising CLK edge that moves the outputs at trtol 1 and hid the fault at 20 MHz.

## Cause

These are the steps of the failing run at ff_cold_wcs. Rejected steps leave no record, so steps 2 to 4 follow from the accepted time points around them, d_cosim's message and the source of d_cosim and of ngspice 45's transient:

1. The adc_bridge found clk_d above half supply at the first accepted point after its crossing, 435.7992 ns, and put the CLK edge into Icarus's input 100 ps later, at 435.8992 ns.
2. The next step ran at trtol 7 to the corner of the CLK PULSE at 436.000 ns. Once ngspice had accepted it, d_cosim ran Icarus to its end, and the search moved DONE, SENSE_EN and CODE at 435.8992 ns.
3. Those outputs lay 100.8 ps before the end of the step, just over d_cosim's output delay of 100 ps. d_cosim then set a temporary breakpoint a third of its delay after them, at 435.9325 ns, and ngspice redid the step from 435.7992 ns to there, with the integration order cut to one.
4. ngspice rejected the redone step on its truncation error and accepted 435.8152 ns and then 435.8470 ns, both behind the 435.8992 ns that Icarus had reached. The shim reported each one, and Icarus waited until ngspice caught up.

The outputs still came out where they belonged, because d_cosim posts them at its delay from the time at which Icarus produced them. The failing deck gave code 6, DONE at 436.415 ns and 13.899 mW, and so did the same deck with the marks below, which logged no time reversal. The run is void all the same, since signoff voids any run with an ngspice error.

d_cosim asks for a step to be redone whenever the step across a rising CLK ends more than 100 ps after the logic's input edge. At trtol 1 the steps there are 20 to 25 ps, so it does not ask. At trtol 7 they are about 250 ps and it asks at most edges, and the redone step then fails only when ngspice rejects it at order one. That depends on the waveforms near the edge, so a change of device sizes or of the windows can bring the fault back at 20 MHz.

## Fix

`cal_logic` puts a breakpoint 10 ps after every input edge that can move the outputs. The search's registers change only on a rising CLK with EN high and on a falling EN, so a d_jkff with J and K tied to EN toggles on every such CLK edge and a d_buffer follows EN, each with 10 ps of delay. A dac_bridge drives both into two nodes that nothing else uses, and it sets a permanent breakpoint at every change of its input, so ngspice ends the step 10 ps after the logic's input edge. Icarus runs to that point, and its outputs are then 10 ps old, within d_cosim's 100 ps delay, so d_cosim posts them directly for 90 ps later and never asks for a step to be redone. The marks' ramps last 1 s, so that their ends set no breakpoints within a run. The logic's timing is unchanged.

With nothing left to hide, the calibration transient runs at trtol 1 over the comparator's decisions alone again, as the chain does, in place of each bit's whole comparator period. The windows follow the CLK period, which a record sets with `--at tclk=30n`. `bench::clock_period` stops a bench whose period does not divide the time of EN, because EN must come 10 ns before a CLK edge.

Other ways round the redo were run on the tt calibration deck of the power bench on 31bb4a0, which runs to 850 ns on the post-layout netlists. The machine was shared with other runs, so the counts stand in for CPU time here:

| Deck | Transient iterations | Accepted points |
|---|---|---|
| before the fix (whole comparator periods at trtol 1) | 7022 | 1398 |
| marks 10 ps after the edges, whole periods | 7105 | 1466 |
| marks 2 ps after the edges, whole periods | 7176 | 1464 |
| no marks, d_cosim's delay 0.5 ns | 7379 | 1448 |
| no marks, d_cosim's delay 5 ns (the step limit) | 7317 | 1423 |
| marks 10 ps after the edges, the comparator's decisions alone (the fix) | 6430 | 1324 |

All six found code 11. A delay at the step limit would also rule out every redo, but it would move every output by 5 ns, beyond the 3 ns from EN low to CODE that the logic's own test allows. A delay of 0.5 ns only makes the redo rarer.

## Check

The power bench at ss_hot and ss_hot_bcs on the post-layout netlists, on the nominal draw and 10 seeds (`signoff sim signoff/inabsorb.toml power --corner ss_hot --samples 10`):

| Tree | Codes at ss_hot (nominal, then seeds 1 to 10) | Codes at ss_hot_bcs | Time reversals | Accepted points of the 22 runs | CPU of the 22 benches (s) |
|---|---|---|---|---|---|
| 31bb4a0 | 13, 13 13 12 13 13 13 13 12 14 12 | 21, 22 22 21 21 21 22 22 21 22 20 | 0 | 28973 | 967 |
| 31bb4a0 at trtol 1 over the decisions alone, no marks | the same | the same | 0 | 25285 | 889 |
| the fix | the same | the same | 0 | 26830 | 924 |

The sparam bench at tt printed every figure to the last digit as 31bb4a0 did, code 11 among them. Its calibration deck, run three times side by side with the deck of 31bb4a0 (`ngspice -b calibration.sp` with `rusage all`), took 5959 iterations and 1209 accepted points against 6530 and 1289, and 28.4 s of user CPU against 31.7 s (medians, 28.2 to 30.4 s against 28.4 to 32.8 s). The chain at tt, which already ran at trtol 1 over the decisions alone, printed every figure as 31bb4a0 did (code 11, DONE at 711.4 ns, 12.177 dB) and took 2922 accepted points and 132 s against 2871 and 130 s, the cost of the marks alone. CI runs about 87 calibration transients and five chain runs, so its CPU time falls.

## CLK range

`make record-clock` runs the power bench at every corner with CLK at both ends of its verified range, now 20 and 26.7 MHz (periods of 50 and 37.5 ns), and prints each calibration's code and DONE from its record. It fails when a run does not calibrate or finds another code than at 20 MHz. Its first run, on the commit that added it (the sensor's mirror still in 24 units of four fingers), took the range to 33 MHz:

| Corner | CLK (MHz) | Code | DONE (ns) | DONE after EN (CLK periods) |
|---|---|---|---|---|
| tt | 20 | 11 | 711.4 | 11.23 |
| tt | 33.3 | 11 | 491.4 | 11.38 |
| ss_hot | 20 | 13 | 711.7 | 11.23 |
| ss_hot | 33.3 | 13 | 491.7 | 11.39 |
| ss_hot_bcs | 20 | 21 | 711.7 | 11.23 |
| ss_hot_bcs | 33.3 | 21 | 491.7 | 11.39 |
| ss_cold_hv | 20 | 14 | 711.4 | 11.23 |
| ss_cold_hv | 33.3 | 14 | 491.4 | 11.38 |
| ff_cold_wcs | 20 | 6 | 711.2 | 11.22 |
| ff_cold_wcs | 33.3 | 6 | 491.2 | 11.37 |

Every run calibrated, and at 20 MHz with the codes that CI's calibrations find. At 26.7 MHz (37.5 ns) every corner found the same codes too. At 40 MHz every corner calibrated and none reported a time reversal, but ss_hot found 12 and ss_cold_hv 13. The search then decides on a sensor that has not settled. At ss_cold_hv the trial code 14 follows 12, and at its strobe VB still lies 0.35 mV above where it settles at 20 MHz, which moves the comparator's input from −1.03 mV to +0.37 mV, so the bit that 20 MHz keeps is cleared. At 33 MHz VB lies 0.10 mV above and the input still reads −0.64 mV, so the range ends at 33 MHz, the fastest clock tried whose period divides the time of EN:

| CLK (MHz) | VB at the strobe of trial 14 (mV) | Comparator input (mV) | Code found |
|---|---|---|---|
| 20 | 788.50 | −1.03 | 14 |
| 33.3 | 788.60 | −0.64 | 14 |
| 40 | 788.85 | +0.37 | 13 |

These are the record's decks at ss_cold_hv run again with VB and the comparator's inputs saved, VB read at the CLK fall and the input 0.3 ns after it.

With the sensor's mirror redrawn in 48 and 48 single-finger units (design note "gm sensor layout"), ss_cold_hv's decision at trial 14 lies closer to the comparator's threshold, and `make record-clock` on c55a25a at 20 and 33.3 MHz found 13 at ss_cold_hv at 33.3 MHz, one code low, while every other corner kept its code. The verified range therefore ends at 26.7 MHz, the next period that divides the time of EN, where `make record-clock` on the same tree gave:

| Corner | CLK (MHz) | Code | DONE (ns) | DONE after EN (CLK periods) |
|---|---|---|---|---|
| tt | 20 | 11 | 711.4 | 11.23 |
| tt | 26.7 | 11 | 574.0 | 11.31 |
| ss_hot | 20 | 13 | 711.7 | 11.23 |
| ss_hot | 26.7 | 13 | 574.2 | 11.31 |
| ss_hot_bcs | 20 | 21 | 711.7 | 11.23 |
| ss_hot_bcs | 26.7 | 21 | 574.2 | 11.31 |
| ss_cold_hv | 20 | 14 | 711.4 | 11.23 |
| ss_cold_hv | 26.7 | 14 | 573.9 | 11.30 |
| ff_cold_wcs | 20 | 6 | 711.3 | 11.23 |
| ff_cold_wcs | 26.7 | 6 | 573.8 | 11.30 |

Every run calibrated, with no time reversal. A faster clock needs VB and the sensor to settle faster after a step of the code, which is a design change not made here.

On the macro's route loads (`make record-clock` on the circuits of 3dd0f19, beside other records) the record fails: ss_cold_hv finds 13 at 26.7 MHz where it finds 14 at 20 MHz, and every other corner keeps its code (tt 11, ss_hot 13, ss_hot_bcs 21, ff_cold_wcs 6, DONE at 711.3 to 711.8 ns and 573.8 to 574.3 ns). Every run calibrated. The extracted routes put 48 fF on VS, most of it on the strap that runs round the west corridor to the core, and 4.7 fF on VB, where the estimates had 20 fF each. The likely cause is the slower VS, with ss_cold_hv's trial of 14 close to the comparator's threshold as at 33.3 MHz before; no run separated it. The datasheet now gives 20 MHz as the clock for which every corner finds the same code, and says that up to 26.7 MHz the code may land one lower. A shorter VS route, or a search that settles longer after each step, would take the range back to 26.7 MHz. Neither was tried.

On the sizes of the design note "Margins on the macro's routes" (`make record-clock` on e305f36, beside other records) the record fails in the same way: ss_cold_hv finds 13 at 26.7 MHz and 14 at 20 MHz, and tt, ss_hot, ss_hot_bcs and ff_cold_wcs keep 11, 13, 21 and 6. The bias and the sensor did not change, and a static search of the held analog top (design note "Terms of the calibrated gain spread", section "Terms on the macro's routes") puts ss_cold_hv's comparator input at code 14 only 0.32 mV on the side that keeps the bit, against 11 to 25 mV at the codes on either side. The 37.5 ns period leaves VS and the replicas less time to settle after each step than 50 ns, and a decision with 0.3 mV of margin is the one that a settling residue flips first; no run measured the residue itself. The datasheet gives 20 MHz as the clock for which every corner finds the same code.

With the cascodes in three instances (`make record-clock` on e84ba39, 229 s of wall time beside other records) the record passes: every corner finds the same code at 20 and 26.7 MHz (tt 11, ss_hot 13, ss_hot_bcs 21, ss_cold_hv 14, ff_cold_wcs 6), with DONE at 711.3 to 711.8 ns and 573.8 to 574.3 ns, 11.23 to 11.31 periods after EN, and no time reversal. The bias and the sensor did not change, so ss_cold_hv's decision at trial 14 is likely still close to the comparator's threshold, but its comparator input at that bit was not measured on these sizes.
