# Cost of CI

CI must fit a machine of two cores within its 120 minutes, and the drawn blocks, the macro, the mixer cases and the track bench are still to come. Their budgets in the plan's CPU table sum to 255 CPU minutes against 220, so the runs that have landed have to give up about 35. This note records where the landed runs spend their time, what was cut and what was tried and dropped, and the record that holds every figure to the run before the cuts.

Every bench run now writes its CPU time into its run folder. A command bench writes `bench.cpu` as it leaves, with its own time and that of every process it waited for (ngspice with Icarus inside it, or the flow), and the chain deck ends with a shell line that writes `chain.cpu` for its ngspice. `tclsh records/ci_record.tcl cpu RUNS` sums them for every run of a signoff run, the faults check included.

## Where the time goes

The CPU time of every bench, summed over its runs, from `signoff run signoff/inabsorb.toml` on a clean clone of f8836f0 (the run before the cuts with only the CPU records added, which printed every figure as a1404ed did). It ran on 4 of the 8 cores, beside the run after the cuts on the other 4, so that the two saw the same load. Runs of the same deck differ by up to 10% in CPU time on this machine, so a single run's time is a guide and the sums are the figures.

| Bench | Runs | CPU (s) | Share |
|---|---|---|---|
| sparam | 55 | 3899 | 39% |
| chain | 5 | 2562 | 25% |
| drift | 5 | 1240 | 12% |
| faults (one chain, five sparam runs, the logic) | 7 | 910 | 9% |
| model | 5 | 568 | 6% |
| stab | 5 | 357 | 4% |
| noise | 5 | 342 | 3% |
| flow | 1 | 98 | 1% |
| power | 1 | 74 | 1% |
| noabs | 1 | 51 | 1% |
| logic | 1 | 0.3 | 0% |
| all | | 10103 | |

The time of every run is in `doc/notes/ci-cost-cpu-before.txt`. The signoff command took 10139 s of CPU and 48 min 41 s of wall time in all.

The calibration transient is the largest part. Every command bench runs one before it measures (87 in a CI run), and it takes about 80% of a sparam run. The nominal tt deck of the run before the cuts was run again with `rusage` (beside other runs, so its times are a guide):

| Phase | Time (ns) | Accepted points |
|---|---|---|
| Supply ramp | 0 to 100 | 133 |
| Before EN, CLK running | 100 to 150 | 74 |
| Synchroniser and search | 150 to 711 | 1332 |
| After DONE | 711 to 740 | 100 |

It took 2196 time points, of which 557 were rejected, and 8671 Newton iterations, and the device load was 90% of the analysis time. Of the 1332 points of the search, 653 lie within 5 ns after a rising CLK edge, where the logic moves the code and the DAC switches, and 448 within 5 ns after a falling edge, where the StrongARM decides. It saves six vectors, so the saved data costs nothing. KLU in place of Sparse 1.3 took 1634 points and 8640 iterations and saved no time that the load on the machine would let us see, and it moves the time steps.

The cause of the point count is a tolerance that ngspice sets on its own. Once a circuit holds an XSPICE device (here the logic's bridges and d_cosim), ngspice lowers the truncation error tolerance trtol from SPICE's 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every log). This is why `trtol=20` and `trtol=50` changed nothing in the design note "Calibration transient on the plain card". The control variable `xtrtol` sets trtol instead (whole numbers only, so 1 is the least), and it can be changed between a `stop` and a `resume`, where reltol cannot. At 7 the same deck took 819 points and 4481 iterations, about half the CPU time.

## The search keeps its time steps

A change of the search's time steps moves codes, so every such change was dropped. These are the three recorded attempts, each on the 55 calibration decks of the sparam bench (5 corners, nominal and 10 seeds) of the run before the cuts:

| Attempt | Points (tt) | Codes that moved |
|---|---|---|
| trtol 7 throughout | 819 | 16 of 55, each by one |
| trtol 1 from 1 ns before each CLK fall with the comparator enabled to 27 ns after it, 7 elsewhere | 1207 | 1 (tt seed 7, 10 to 11) |
| trtol 1 over each whole period in which the comparator is enabled, 7 elsewhere | 1300 | 1 (tt seed 3, 13 to 12) |

The first attempt ran to 740 ns and the other two to 720 ns, against 1639 points to 740 ns before.

At trtol 7 the StrongARM stalls near balance. The looser error control takes long steps while the latch sits near its metastable point, and the trapezoidal rule with xmu damps the regeneration away. At tt seed 2 the last decision, at −2.2 mV, resolved in 2.2 ns at trtol 1 and at 7 only at the CLK edge that reads it, 24.5 ns later, and it went the other way.

With the decisions kept at 1 the stall is gone, but the decisions that moved still sat within the integration error of balance: −0.36 mV at tt seed 7 and +1.27 mV at tt seed 3, both against the comparator's own offset for that draw. The two inputs agreed within 0.03 µV between the runs, and the latch still went the other way. The same decks on the gear rule at reltol=1e-4 with a 1 ns step limit gave 10 and 13, the codes of the run before the cuts, as did the trapezoidal rule at reltol=1e-4 for seed 7. Any change of the steps before the last decision moves such a draw, so the search keeps ngspice's trtol of 1 and its steps as they were.

What is cut is the end of the transient. It stops at 720 ns in place of 740 ns, 8 ns after DONE, which rises near 711.5 ns at every corner. The time points of tt seed 7 are the same to the last digit up to 712 ns (1577 of 1577 rows), so no decision can move.

## Cuts

| Cut | Cause | Effect on one run |
|---|---|---|
| Held circuits' operating points go straight to gmin stepping (`option noopiter` in every sp, noise and power deck at a held code) | Newton from zero never finds the held circuit's operating point, and about 100 iterations are spent on it before ngspice steps gmin, once for the op and once for the op that sp runs first | a drift point from 364 to 164 iterations and from 10.0 to 6.7 s, the gain the same to seven digits |
| The drift bench runs each calibration point's held points in one ngspice run (`bench::move_lines`: `option temp` and an alter of every source at the supply) | each of the 19 held points read and expanded the kit's models (about 80,000 lines) in a run of its own, about 4 s each | 2 held runs in place of 19 at every corner, each point's temperature and supply still read back from the probe |
| The chain runs at trtol 1 in the comparator's periods and from 745 ns, and at 7 elsewhere (`benches/lib/steps.tcl`, checked by the chain's post) | the trtol of 1 that ngspice sets for XSPICE devices | 3137 points in place of 3623 at tt, 1205 of them from 745 ns against 1202, gain 8.18392 against 8.18393 dB |
| The calibration transient stops at 720 ns | 29 ns after DONE that no bench reads | 40 points fewer at tt seed 7 (1616 against 1656) |

The chain's codes come from its own RF-card transient, so they are held by the record like every other figure. Its tone window keeps trtol 1 from 5 ns before the tone starts, and it took the same number of points in the window (793) as before. In a control block, `option temp` reaches the devices where a deck's `.options temp=` after the header's `.temp` does not, which `tests/bench.test` checks on the probe at three points.

## Record

`make record-cost` runs `signoff run signoff/inabsorb.toml` and then `tclsh records/ci_record.tcl` on its folders: the CPU time of every run, and every figure that every run printed against `doc/notes/ci-cost-figures.txt`, the table that `ci_record.tcl figures` wrote from the spec check of `.ci/run` on a clean clone of a1404ed. A code or a flag must be equal, a figure in dB within 0.02 dB, one in mV within 0.1 mV and any other within 0.1%. The numbers in the text lines (the drift bench's held points, the device with the least headroom) are held in the same way, by the word beside them.

`make record-cost` ran on a clean clone of b2188f8 with an empty HOME, on 4 of the 8 cores beside the run before the cuts. It ended SIGNOFF PASS with every planted fault caught, and every figure of the 84 runs lay within its tolerance of the table. Every code of every corner and seed is the one of the run before, and of the 1397 figures only one printed value moved: the chain's tone at ss_cold_hv, from 39.970 to 39.971 mV.

## CPU time before and after

The runs on the two halves of the machine, summed over each bench (`doc/notes/ci-cost-cpu-before.txt` and `doc/notes/ci-cost-cpu-after.txt`):

| Bench | Runs | Before (s) | After (s) | Change |
|---|---|---|---|---|
| sparam | 55 | 3899 | 3838 | −2% |
| chain | 5 | 2562 | 2284 | −11% |
| drift | 5 | 1240 | 895 | −28% |
| faults | 7 | 910 | 720 | −21% |
| model | 5 | 568 | 519 | −9% |
| stab | 5 | 357 | 276 | −23% |
| noise | 5 | 342 | 290 | −15% |
| flow | 1 | 98 | 102 | +4% |
| power | 1 | 74 | 64 | −14% |
| noabs | 1 | 51 | 58 | +14% |
| logic | 1 | 0.3 | 0.2 | |
| all | | 10103 | 9046 | −10% |

The signoff command took 9079 s of CPU and 43 min 20 s of wall time after the cuts, against 10139 s and 48 min 41 s, so 17.7 CPU minutes came out. The sparam bench gained least, because its calibration transient, 80% of each run, keeps its search, and the one-run figures of flow and noabs moved by the machine's own spread.

## Whole CI

`.ci/run` on a clean clone of b2188f8 with an empty HOME, on eight cores with nothing else running, took 26 min 19 s of wall time and 159.4 CPU minutes (9447 s user and 116 s system). Its spec check took 1183 s and its faults check 329 s, both configurations ended SIGNOFF PASS with every planted fault caught, and every figure of its 84 runs lay within its tolerance of the table. Of its CPU time the unit tests take 33 s, the builds 3 s and `signoff run signoff/core.toml` 174 s (each run again on its own on the same commit), and the whole circuit's configuration the rest. The bench runs sum to 9349 s (`tclsh records/ci_record.tcl cpu` on its folders).

Before the cuts, `.ci/run` on a clean clone of a1404ed took 31 min 33 s and 170.9 CPU minutes, with a spec check of 1330 s and a faults check of 484 s. That run shared the machine with other runs for about its first half, so its CPU time reads a few percent high, which is why the figures of the cuts above come from the two runs side by side.

`.ci/run` on a clean clone of 7684495, whose changes after b2188f8 are in the documents, one comment and one test, took 24 min 54 s and 143.8 CPU minutes in the same way, with a spec check of 1034 s and a faults check of 398 s, and every figure again within its tolerance. The two runs of nearly the same tree differ by 10% in CPU time, the machine's own spread. CI is now within 165 CPU minutes and within 30 minutes on eight cores. The plan asked about 35 CPU minutes of the landed runs, counted on a machine where the same CI took 202, and 17.7 came out of the signoff run here. With the parts still to come at their budgets in the plan's CPU table (55 CPU minutes in all), CI would take about 215 CPU minutes on this machine, within the 220 of the plan, and at least 108 minutes on two cores. The calibration transient's search, 80% of every command bench, is where more would have to come from, and it cannot change its steps without moving codes (above).

## Every block drawn

Once every block is drawn, every bench simulates each block from its extraction, and the extraction gives every MOS finger as a device of its own. A whole-circuit run then holds about 950 devices where it held about 630 with the blocks on their schematics (the X lines of each block in a sparam run's `cells.spice` of the CI run below):

| Block | Schematic | Extracted |
|---|---|---|
| core | 469 (extracted before) | 469 |
| input_network | 3 and the coils | 5 |
| gain_stage | 2 MOS, 2 MIM and the coils | 42 (40 RF fingers) |
| bias_dac | 33 | 120 |
| gm_sensor | 31 | 134 |
| strongarm | 23 | 62 |
| logic_io | 58 | 114 |

The first whole run with every block drawn (the tree of 09bd852 with every layout key, on a machine shared with other runs) took 14897 s of CPU in the spec check alone, against 9046 s for the whole signoff run before (`doc/notes/ci-cost-cpu-after.txt`). The seven of its sparam runs that were read took 114 to 150 s, against 52 to 91 s before, and its chain runs 731 to 850 s, against 411 to 502 s. A profile of its tt calibration deck (`rusage all` after the transient) gave 7400 iterations and 96 s of device load, 92% of the analysis. Dropping the 196 devices shorted on one net (the dummies) from a copy of that deck took only 4% off the load.

Two cuts were made at that cause:

| Cut | Effect |
|---|---|
| The sensor's mirror units in 4 fingers of 6 um and its header in 24 of 30 um, the DAC's PMOS diode and mirror in fingers of 12 um and its cascodes in fingers of 2 um (design notes "gm sensor layout" and "Bias DAC layout") | the sensor from 202 to 134 devices, the DAC from 183 to 120, each row still met |
| The calibration transient at trtol 7 outside each bit's comparator period, as the chain runs (`bench::calibration_windows`) | 1138 points at tt in place of 1344 |

Fewer cascode fingers would cut the chain further, but the source strips set the count (design note "Gain stage layout"). The calibration was first run at trtol 1 over the comparator's decisions alone, from the CLK fall to 2 ns after the rise that reads it, as the chain now runs. In 6 of its 55 sparam calibrations (seeds 3, 4 and 6 at ss_hot and ss_hot_bcs) ngspice then rejected a step just after a CLK rise and went back behind the time that Icarus had reached, which d_cosim reports as "time reversal in Icarus Shim VPI", and the bench stopped on the error. Each bit's whole comparator period, and the first bit's from the first trial code, now runs at trtol 1, and no calibration of the CI run below reported it. The chain on the RF card showed no time reversal with the shorter windows in any corner, so it keeps them. The logic now puts a breakpoint after each input edge that moves its outputs, which removes the cause, and the calibration is back at trtol 1 over the decisions alone (design note "Time reversal in the calibration transient").

`.ci/run` on a clean clone of dcfa875 with an empty HOME, alone on eight cores, took 44 min 52 s of wall time and 253.7 CPU minutes, with both cuts in and the chain still at the wider windows. Its benches, summed (`doc/notes/ci-cost-cpu-drawn.txt`):

| Bench | Runs | Before the blocks were drawn (s) | Every block drawn (s) |
|---|---|---|---|
| sparam | 55 | 3838 | 5158 |
| chain | 5 | 2284 | 3839 |
| faults | 12 | 720 | 1689 |
| drift | 5 | 895 | 1325 |
| model | 5 | 519 | 831 |
| noise | 5 | 290 | 544 |
| stab | 5 | 276 | 472 |
| power | 1 | 64 | 131 |
| flow | 1 | 102 | 127 |
| noabs | 1 | 58 | 93 |
| all | | 9046 | 14208 |

The faults check gained a fifth fault entry of five sparam runs (design note "Halved transformer coupling no longer lowers the gain at 8 GHz") and the swapped comparator's chain. The six block configurations took about 12 CPU minutes, against the 10 planned, most of it the DAC's 55 runs of 32 operating points each over the core's 469 devices. The chain at the shorter windows of the commit after dcfa875 took 606 to 723 s a corner in an earlier whole run of the same circuit, about 530 s less over the five.

CI is therefore within its 45 minutes on eight cores, but 34 CPU minutes over the 220 allowed, and on two cores it would take over 120 minutes. `.ci/run` on a clean clone of c1e15e8, with the chain's shorter windows, took 39 min 25 s and 231.6 CPU minutes, its chain 3532 s and its bench runs 12932 s in all (every figure as before but the chain's DONE at ss_hot, 0.1 ns later), still about 12 CPU minutes over. The cut that brought it within the budget was the cascodes in 10 fingers (below). Cuts still open, each at its cause, are:
- the model bench's cascode fitted at the calibrated code alone, where it takes the extracted gain stage's RF devices through every code of the law;
- fewer fingers in the logic interface's pin drivers and the comparator's dummies;
- the calibration transient, where the core's devices carry about half of the load (below).

### Cascodes in 10 fingers

The cascodes are drawn as 10 fingers of 21 um with their source strips leaving at both ends, which meets electromigration at the override current (design note "Gain stage layout", section "Ten fingers and the stability row"). A first draw with 63.9 fF from drain to source (30d2b97) failed the stability row at ss_cold_hv. Its `.ci/run` on a clean clone took 32 min 56 s and 200.8 CPU minutes up to the end of the whole circuit's configuration, where it stopped, so the input network, interface and comparator configurations after it did not run. The final draw takes that coupling to 49.8 fF a side. Its `.ci/run` on a clean clone of 748e91d with an empty HOME, alone on eight cores, took 32 min 12 s and 194.2 CPU minutes (11511 s user and 143 s system) and ran every configuration, with every row met (`doc/notes/ci-cost-cpu-ten-fingers.txt`):

| Bench | Runs | 20 fingers, c1e15e8 (s) | First 10-finger draw, 30d2b97 (s) | Final 10-finger draw, 748e91d (s) |
|---|---|---|---|---|
| chain | 5 | 3532 | 2564 | 2334 |
| sparam | 55 | 4786 | 4361 | 4310 |
| faults | 12 | not recorded | not recorded | 1311 |
| drift | 5 | not recorded | 1126 | 969 |
| model | 5 | not recorded | 703 | 670 |
| noise | 5 | not recorded | 500 | 453 |
| stab | 5 | not recorded | 438 | 414 |
| all | | 12932 | 10349 | 10756 |

The cut lies in the runs on the RF card. The calibration transient on the plain card took 80.7 s with the first 10-finger block and 81.7 s with the 20-finger one, in two tt decks run side by side on one core each, because its device load is set by the rest of the circuit. On two cores at the same speed the 194.2 CPU minutes would take about 100 minutes, within CI's 120, but the parts still to come (mixer, tracking and macro, 40 CPU minutes in the architecture's budget) would not fit without the cuts above.

### Where the calibration's time goes

The calibration transient is most of every whole-circuit bench but the chain. A tt deck run alone on one core with `rusage all` took 1243 time points, 1000 of them accepted, and 5075 iterations, with 44 of its 48 s of analysis in device load. The points lie mostly in the comparator periods, about 104 in each of the five, where the comparator regenerates and the clock edges fall. In scratch copies where the parallel fingers of one block were merged into one device each, run five at a time on separate cores, the deck took 28 s with the core merged, 44 s with the sensor merged and about 50 s with the comparator or the interface merged, against 50.6 and 53.5 s for two runs of the deck as it is. So the core's 469 devices (140 pair fingers, 120 replica fingers, 39 DAC units and 168 dummies) carry about half of every calibration. The merged decks were for locating the cost only, because the core's fingers are its matched layout.


### Post-layout netlists

Every bench now simulates each drawn block from its post-layout netlist (design note "Post-layout netlists"), which holds 403 MOS devices in the seven blocks where Magic's netlist holds 920. The gm sensor's mirror went from 24 units of four fingers to 96 units of one finger, because the card draws its length mismatch once per instance (design note "gm sensor layout"), so the sensor has 99 devices where its first post-layout netlist had 27. The calibration transient also gained the logic's breakpoints and went back to trtol 1 over the comparator's decisions alone (design note "Time reversal in the calibration transient").

`.ci/run` on a clean clone of 917f355 with an empty HOME, alone on eight cores, took 20 min 37 s of wall time and 108.4 CPU minutes (6367 s user and 138 s system), every configuration included. Its benches, from `tclsh records/ci_record.tcl cpu` on the run's folders (`doc/notes/ci-cost-cpu-post-layout.txt`), against `.ci/run` of 748e91d (`doc/notes/ci-cost-cpu-ten-fingers.txt`):

| Bench | Runs | Magic's netlist, 748e91d (s) | Post-layout netlist, 917f355 (s) |
|---|---|---|---|
| sparam | 55 | 4310 | 2341 |
| chain | 5 | 2334 | 922 |
| faults | 12 | 1311 | 604 |
| drift | 5 | 969 | 565 |
| model | 5 | 670 | 349 |
| noise | 5 | 453 | 251 |
| stab | 5 | 414 | 228 |
| power | 1 | 115 | 60 |
| flow | 1 | 105 | 136 |
| noabs | 1 | 76 | 44 |
| logic | 1 | 0.3 | 0.3 |
| all | | 10756 | 5499 |

A calibrated sparam run took 36 to 50 s against 65 to 91 s, and a chain run 177 to 198 s against 424 to 493 s, so the transistor benches run 1.7 to 2.5 times faster. That is short of the 2.5 times that the architecture's CPU table assumed, and CI misses the 20 minutes and 100 CPU minutes set for it by 37 s and 8.4 CPU minutes, which `signoff/pending` lists. `.ci/run` on a clean clone of d6e17b5, whose decks are the same, took 19 min 47 s and 105.0 CPU minutes (6163 s user and 136 s system, 5336 s in the benches), within the 20 minutes and still 5 CPU minutes over. Against that table, sparam takes 39 minutes of its 30, the chain 15 of its 20, the drift, model, noise, stab, power and noabs benches 25 of their 20, and the faults, unit tests, builds, flow and block configurations the other 29.

The machine's own speed moves these figures a good deal. `make test` on c55a25a, whose decks are the same as those of 917f355 (the commits between change documents and a record's clock periods), took 20 min 20 s and 85.8 CPU minutes about an hour earlier, beside a run on Magic's netlist and two records. Its bench runs summed to 4328 s, and its sparam runs took 23 to 44 s. The same deck of seed 1 at ss_cold_hv, with the same 1204 accepted points, took 28.6 s of CPU in that run, 43.4 s in the clean clone's and 42.4 s again alone afterwards. The remaining cost lies in the calibration transient, which every command bench runs first (about 80 a CI run), and there in the devices that the plain card evaluates at every point: the core's 169, the sensor's 99 and the logic interface's 60.

### Passive mixer and its cases

The mixer adds three benches: `mixer` at the five corners, `mixer_alone`, at whose short runs the mixer's planted fault is aimed, and `im3` at tt, which runs each of its three cases twice on the model and once more on the mixer alone. The model bench compares the input from 0.5 to 50 GHz as well.

`.ci/run` on a clean clone of 96778fc with an empty HOME, on eight cores, took 25 min 37 s of wall time and 87.4 CPU minutes (5126 s user and 118 s system). For its first 8 minutes five transistor runs of a record shared the machine, and the im3 bench, one thread for 11 minutes, ran last in the spec check. Its benches, from `tclsh records/ci_record.tcl cpu` on the run's folders (`doc/notes/ci-cost-cpu-mixer.txt`):

| Bench | Runs | Post-layout netlist, 917f355 (s) | With the mixer, 96778fc (s) |
|---|---|---|---|
| sparam | 55 | 2341 | 1412 |
| chain | 5 | 922 | 538 |
| faults | 12, then 17 | 604 | 553 |
| drift | 5 | 565 | 320 |
| model | 5 | 349 | 220 |
| noise | 5 | 251 | 147 |
| stab | 5 | 228 | 125 |
| power | 1 | 60 | 34 |
| flow | 1 | 136 | 76 |
| noabs | 1 | 44 | 30 |
| mixer | 5 | | 416 |
| mixer_alone | 5 | | 48 |
| im3 | 1 | | 665 |
| all | | 5499 | 4584 |

The same decks of the amplifier ran 1.6 to 1.8 times faster than in the run of 917f355, so the machine's speed moves the total more than the mixer does. Against the architecture's CPU table, on this run, sparam takes 23.5 minutes of its 30, the chain 9.0 of its 20, the drift, model, noise, stab, power and noabs benches 14.6 of their 20, and the im3 cases with the model's S11 row 11.1 of their 10. The mixer bench's 6.9 minutes have no line in the table. The planted mixer fault reruns `mixer_alone` at 16 s a corner, where the mixer bench would have taken about 85 s.

`.ci/run` on a clean clone of ed84bce, whose decks are those of 96778fc and whose figures were the same in every row, took 28 min 49 s and 110.5 CPU minutes (6487 s user and 142 s system) alone on the machine an hour later, with its bench runs summing to 5973 s against 4584 s. The im3 bench took 771 s and the mixer bench 734 s there.

`.ci/run` on a clean clone of 021d8d5, whose im3 bench loads one LO phase of the mixer and projects the LO at both gates, took 43 min 52 s and 109.6 CPU minutes (6446 s user and 132 s system). Twelve transistor runs of `make record-im3` shared the eight cores for its first 35 minutes, so its wall time says little. Its bench runs sum to 5774 s, the im3 bench 615 s and the mixer bench 535 s, and every figure other than the three im3 rows equals that of ed84bce.

### Modes

The modes add two benches at the five corners: `track`, a calibration and one tracking transient of about 2.7 µs on the plain card with the logic built at an 8-cycle interval, and `sensor_kick`, five operating points and a 450 ns transient on the held circuit. The logic's testbench grew from 1696 to 2788 checks, and its run stays under 5 s.

`.ci/run` on a clean clone of e4c8455 with an empty HOME, alone on eight cores, took 33 min 24 s and 146.7 CPU minutes (8638 s user and 163 s system). Its bench runs sum to 7829 s (`doc/notes/ci-cost-cpu-modes.txt`). The track bench took 692 s, within the 15 minutes that the architecture's CPU table gives it, and sensor_kick 128 s. The machine ran the same decks of the amplifier about 1.6 times slower than in the run of 96778fc (sparam 2289 s against 1412 s, the chain 844 s against 538 s), which is most of the growth. The spec check of `signoff/inabsorb.toml` took 1512 s, and the im3 bench, 808 s on one thread, is the longest single run in it. The wall time misses the 30 minutes that CI should take on eight cores, and the CPU time lies within the 150 minutes but above the sum of the architecture's table. Both stand in `signoff/pending`.

`.ci/run` on a clean clone of da0aa9e, whose calibration and tracking transients share one procedure and whose decks are those of e4c8455, gave the same figure in every row in 30 min 29 s and 130.5 CPU minutes (7677 s user and 150 s system) alone on eight cores, with its bench runs summing to 6994 s and the track bench 642 s.

### Isolated VB

`.ci/run` on a clean clone of 34d0fcd with an empty HOME, alone on eight cores, took 34 min 3 s and 142.2 CPU minutes (8377 s user and 152 s system). Its bench runs sum to 7631 s (`doc/notes/ci-cost-cpu-isolated-vb.txt`), against 7829 s on e4c8455. The im3 bench took 876 s on one thread and still ended last, and the chain's five runs took 776 s. The unit tests now count 521, because the envelope tests of `tests/tone.test` are run before its `finish`. The run before it, on 9ed4ad1, failed its faults check on the swapped comparator's chain and shared its first minutes with `make record-track-tone` (design note "Simulating the isolated VB").

### Input ladder

The im3 rows each take their own case (`at = {im3_case = [N]}`), so the three model cases run in three folders side by side, where the six cases ran in one folder that started last. The noise bench adds one AC sweep of the gates from 24 to 54 GHz, and the s11_to_40g row reads the model bench's figure, so neither adds a run.

`.ci/run` on a clean clone of 2e48c74 with an empty HOME took 10 min 50 s and 61.6 CPU minutes (3603 s user and 93 s system) alone on eight cores. Its bench runs sum to 3272 s (`doc/notes/ci-cost-cpu-ladder.txt`), against 7631 s on 34d0fcd. The spec check took 433 s, and its last run folder to finish was im3's case 1, 535 s after the first run folder was made, after 154 s of CPU, against 1665 s and 646 s for the one im3 folder on e11b01e. The three im3 folders took 138 to 154 s each, the chain's five runs 347 s, and the sparam bench's 55 runs 957 s. The same decks of the amplifier ran about 2.2 times faster than in the run of 34d0fcd (the chain's runs 347 s against 776 s), so the machine's speed again moves the total more than the changes do. Scaled by that factor to the speed of 34d0fcd, the run would take about 24 minutes and 136 CPU minutes, within the 30 minutes and 150 CPU minutes of the architecture's CPU table, so the CI row has left the pending list.

`.ci/run` on a clean clone of 6ee0f36, whose layout script and model extraction read their cells through shared procedures with the same GDS and netlists, gave the same figure in every row in 10 min 24 s and 58.0 CPU minutes (3389 s user and 90 s system) alone on eight cores.

### The IP macro

The macro adds the flow's build into `build/flow` (107 s of CPU in the flow bench's own run, and the same again for the build that the macro reads), the macro's GDS, extraction and post-layout netlist (about 30 s), the macro's configuration (DRC 23 s, LVS 15 s, extraction 15 s, its rows 16 s and the crossed-code-bits fault, wall times), the macro's function row (84.8 s of CPU) and the gate-level run with its fault, which builds the flow in a copy. `signoff run signoff/macro.toml` alone took 189 s of user and 15 s of system CPU time on a loaded machine, within the 15 CPU minutes of the plan's table.

`.ci/run` on a clean clone of a2c8280 with an empty HOME took 17 min 46 s and 74.3 CPU minutes (4331 s user and 128 s system), on eight cores shared for its first 14 minutes with two records (`make record-track-tone`, one thread, and `make record-views`). Its bench runs sum to 3547 s (`doc/notes/ci-cost-cpu-macro.txt`, written by `tclsh records/ci_record.tcl cpu` on its folders), against 3272 s on 2e48c74, and the spec check of the whole circuit took 662 s.

`.ci/run` on a clean clone of 38baefb, whose changes after a2c8280 are in the documents and the pending list's text, gave the same figure in every row and the same verdicts in 17 min 25 s and 76.9 CPU minutes (4483 s user and 133 s system), alone on eight cores with an empty HOME. Its spec check of the whole circuit took 631 s and its faults check 126 s, and the flow's build and the macro's build and extraction run one after another ahead of the configurations.

## Margins on the macro's routes

The re-centred sizes add four sp runs to each stab bench (codes 0 and 31, and twice the cascodes' gate resistance at the calibrated code and at code 31, about 12 s of CPU a corner alone), two transients to the power bench at tt (about 10 s), and reltol=5e-4 in the tracking transient (14% more on the track bench, 5 to 20% a corner). The chain's tone now runs undamped at no extra cost.

`.ci/run` on a clean clone of bcd020f with an empty HOME ended with exit 0 in 49 min 16 s and 159.1 CPU minutes (9358 s user and 189 s system), with inabsorb at SIGNOFF OPEN on the two items of `signoff/pending` and every other configuration at SIGNOFF PASS. The machine was shared for the whole run with the im3 record (four to seven folders) and `make record-views`, so neither figure is CI's cost alone: its bench runs sum to 7613 s (`doc/notes/ci-cost-cpu-margins.txt`) against 3547 s alone on a2c8280, and the noabs bench, which did not change, took 50.8 s against 22.6 s, 2.25 times as long. The same ratio puts the bench runs at about 3400 s alone, about the 3547 s of a2c8280 with the additions above. The run of 104894d was on a machine more loaded still (73 min 44 s, 165.2 CPU minutes, bench runs 8066 s). No run alone on eight cores was made on these sizes.

`.ci/run` on a clean clone of e052ca5 with an empty HOME, alone on eight cores, ended with exit 0 in 28 min 40 s of wall time and 131.4 CPU minutes (7713 s user and 168 s system), with 665 of 665 unit tests, the same figure in every row as 104894d and the same verdicts. The spec check of the whole circuit took 1034 s and its faults check 190 s. Its bench runs sum to 6313 s (`doc/notes/ci-cost-cpu-release.txt`), against 3547 s alone on a2c8280. The decks that did not change ran 1.5 to 1.9 times as long as there (noabs 34.8 s against 22.6 s, the mixer bench 534 s against 288 s, the flow 183 s against 107 s), and the chain (628 s against 318 s), sparam (1624 s against 902 s) and track (692 s against 353 s) grew by about as much, with the additions above on top in the stab bench (207 s against 97 s). So the machine ran these decks about 1.7 times slower than on the day of a2c8280, and the run lies within the 30 minutes and 150 CPU minutes of the architecture's CPU table by 1 min 20 s and 18.6 CPU minutes. The parts of `make record-cost` ran on the same folders: `tclsh records/ci_record.tcl cpu` wrote the file above, and `tclsh records/ci_record.tcl compare` against the table of a1404ed failed, as it must, with 1662 figures moved, missing or added over its 84 runs, because that table predates the drawn blocks. That comparison first stopped on a Tcl error after printing its lines, because the loop's variable reused the table's name; the loop's names are now its own, with tests of a moved figure, a figure within tolerance and a moved code.

`.ci/run` on a clean clone of 1771e87, whose decks are those of e052ca5 (its changes are the comparison's fix with its tests, documents and the pending list's text), also alone on eight cores with an empty HOME, gave the same figure in every row and the same verdicts with 668 of 668 unit tests, in 34 min 15 s and 159.8 CPU minutes (9394 s user and 192 s system). Every bench took 1.1 to 1.4 times as long as in the run of e052ca5 an hour before, and the bench runs sum to 7754 s (`doc/notes/ci-cost-cpu-release-second.txt`). That run misses both the 30 minutes and the 150 CPU minutes, so the cost of CI on these sizes lies within the limits or not depending on the machine's speed on the day, and the row ci:cost stands in `signoff/pending`. Its largest shares are the sparam bench's 55 calibrated runs (2082 s), the im3 cases (936 s), the track bench (787 s), the chain (698 s) and the mixer bench (682 s).

`.ci/run` on a clean clone of a89bc4e, whose decks are again those of e052ca5 (its changes are the comparison's tests and documents), alone on eight cores with an empty HOME, gave the same figures and verdicts with 668 of 668 unit tests in 32 min 0 s and 147.7 CPU minutes (8681 s user and 184 s system): within the 150 CPU minutes and 2 minutes over the 30 minutes.

## Where the wall time went, and the cuts on it

The limits of 30 minutes and 150 CPU minutes held on some days and not on others, so the run was timed part by part on 21e9881, alone on the machine. `signoff run signoff/inabsorb.toml` took 1445 s, 1229 s of it the spec check. The tool spent the first 331 s of that on one thread before it made any run folder (design note "Sign-off's preparation on the macro's netlist"). From then on the runs kept the eight cores 94% busy, and the last of them, the three im3 cases, had started 600 s into the runs. Ahead of the spec check, CI's builds ran one after another (about 6 minutes, the logic's flow 3 of them), then the 668 unit tests (76 s), and after it the eight other configurations, one at a time (about 4 minutes, the macro's 79 s of it).

| Cut | Cause | Effect |
|---|---|---|
| The macro's analog netlist written with its floating nets reduced exactly and its parallel capacitors merged (`layout/pex.tcl`) | the tool's preparation of the macro's function deck grows about as the square of the 13310 lines that the deck includes | 12 s before the first run folder in place of 331 s, the macro's function row the same (11.338 dB, code 11) |
| A calibration transient shared by the benches of a signoff run that run the same deck (`bench::shared_run`) | sparam, noise, stab, model, mixer and track each ran the same calibration at every corner, and noabs at tt | 26 of the 95 calibrations, about 30 s of CPU each, read in place of run |
| The flow bench reads the flow's build in `build/flow` | the stock flow ran twice, once for the macro and once in the bench | about 200 s of CPU, and a build that is the macro's own |
| `make test` runs the builds and the unit tests side by side on the machine's cores | one after another | 221 s for the builds and tests from a clean tree, in place of about 7 minutes |
| The six configurations that plant no fault run beside the whole circuit's | one after another; the two with faults (core and the macro) still run first and alone, because a planted fault copies the build folder | about 2 minutes |
| The im3, track and mixer rows first among the project's own | signoff starts the benches in the order of the rows that read them | the longest runs no longer start last |

A shared calibration is kept under the signoff run's own folder, which signoff empties at every run, and it is read only by a bench whose deck, header (corner and seed), cells and logic build are the same byte for byte, comment lines aside. Each reading bench prints the run folder whose record it read, and copies that record and log into its own folder. A mismatch sample, the drift bench's points and the power bench's longer transient each run their own. The im3 cases do too, because the case's parameter is in their header.

`make signoff` on a clone of 21e9881 with these changes, before the mixer rows were moved and while the shared calibration's key still held the cells' first line, where signoff names the bench (so no bench shared), took 1344 s and 137.5 CPU minutes, with every figure and verdict of the run of e052ca5. Its spec check took 955 s. The machine ran the same decks about 1.2 times as slowly as on the day of e052ca5 (sparam's 55 runs 2006 s against 1624 s).

`.ci/run` on a clean clone of 33268d8 with an empty HOME, which holds every cut above, ended with exit 0 in 27 min 32 s and 132.0 CPU minutes (7739 s user and 182 s system), with 685 of 685 unit tests and the same figure in every row as the `make signoff` above. The machine was not alone for that run: the drawing and extraction of another block took up to three cores, and one im3 case ran beside it for 7 minutes. The builds and unit tests took 234 s, the core's and the macro's configurations 135 s, the whole circuit's spec check 977 s and its faults check 280 s. 26 benches read a shared calibration, and the bench runs sum to 6259 s against 6899 s in the `make signoff` without sharing, with sparam's runs at 1856 s against 2006 s. The faults check is set by the search_decision_inverted fault, whose build runs the logic's flow again in its copy (278 s), and the spec check by the im3 cases, whose six transients of 25 ns on a 0.5 ps grid take 35 to 50 s each.

`.ci/run` on a clean clone of c2ef253, which adds the drawn mixer's configuration (design note "Mixer layout") and the im3 bench's figures against the termination, ended with exit 0 in 25 min 41 s and 145.1 CPU minutes (8519 s user and 188 s system), alone on eight cores with an empty HOME, with 700 of 700 unit tests and the same figure in every row of the whole circuit as the run of e052ca5. The builds and unit tests took 255 s, the core's, the macro's and the mixer's configurations 20, 94 and 40 s one after another, and the whole circuit's configuration 1128 s: 12 s before its first run, 862 s of spec check and 254 s of faults check. The six other blocks ended beside it. The bench runs sum to 6811 s (`doc/notes/ci-cost-cpu-shared.txt`), 26 benches read a shared calibration, and the mixer's configuration took about 165 s of CPU.

The machine ran these decks as slowly as on the day of 1771e87, the slowest seen (sparam's 55 runs, whose decks no cut touched, 2096 s against 2082 s there and 1624 s on e052ca5), and this run lies within the 30 minutes and 150 CPU minutes by 4 min 19 s and 4.9 CPU minutes, where 1771e87 missed both by 4 min 15 s and 9.8 CPU minutes. Scaled by the ratio of the sparam runs to the speed of the day of e052ca5, it would take about 20 minutes and 112 CPU minutes. Against the architecture's CPU table, sparam alone still takes 35 of its 30 minutes, so the next cut belongs there: every one of its 55 calibrations is its own corner or seed, and the search keeps its time steps (section "The search keeps its time steps"). The largest parts after it are the im3 cases (966 s, six transients of 25 ns on a 0.5 ps grid a case), the chain (794 s) and the track bench (628 s). A calibration shared with the im3 cases and the model bench's block runs at tt would save about 200 s more; neither is shared yet, because the im3 cases' header holds their case's parameter and the block runs write several records each.

`.ci/run` on a clean clone of 33d556e, whose decks are those of c2ef253 (its changes are this note, the datasheet and the pending list), alone on eight cores with an empty HOME half an hour later, gave the same figures and verdicts with 700 of 700 unit tests in 20 min 40 s and 118.8 CPU minutes (6969 s user and 159 s system). Its bench runs sum to 5626 s and sparam's 1634 s, the speed of the day of e052ca5, so the two runs bound the cost on these decks at the slowest and the fastest speed seen here.

## Cascodes in three instances

The split cascode adds four RF devices to every whole-circuit run, three sp runs and the card's op run to each stab bench (codes 0 and 16 with the gate margin, code 16 alone), and one sp run to each nominal sparam bench (the gain with the card's gate resistance doubled). The band's rows read the sparam bench's own table and add no run.

`.ci/run` on a clean clone of 8bb8330 with an empty HOME, alone on eight cores, ended with exit 0 in 11 min 29 s of wall time and 63.3 CPU minutes (3666 s user and 132 s system), with 733 of 733 unit tests. The spec check of the whole circuit took 378 s and its faults check 122 s. Its bench runs sum to 2953 s (`doc/notes/ci-cost-cpu-cascodes.txt`), against 5626 s on 33d556e, the fastest day seen before. The machine ran unchanged decks about twice as fast as on that day (the mixer alone, whose deck holds no amplifier, 31.2 s against 55.4 s on e052ca5 and 63.1 s on c2ef253), so scaled to the slowest day seen the run would take about 23 minutes and 128 CPU minutes, inside the 30 minutes and 150 CPU minutes. Against the architecture's CPU table on this run, sparam takes 13.7 minutes of its 30, the chain 4.9 of its 20, the drift, model, noise, stab, power and noabs benches 7.5 of their 20, the track bench 4.5 of its 15, and the im3 cases 7.8 minutes.
