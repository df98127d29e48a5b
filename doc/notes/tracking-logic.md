# Tracking and override in the calibration logic

The calibration logic (`rtl/sar_cal.sv`) has three modes. EN rising with TRACK and OVR low starts the start-up search, which is unchanged: five bits of two cycles each from 10000, and DONE at the 12th rising edge after EN. Once DONE is high, TRACK high keeps the code on target with one small update every UPDATE_INTERVAL cycles of CLK, whose product value is 1024 (51.2 µs at 20 MHz). OVR high loads CODE_IN as the code, for a bench or a part whose code is set from outside, within a window around the code that the last search found (section "Override window"). EN low resets every register at once from any mode.

| Input | Synchronised by | Acts on |
|---|---|---|
| EN | two flops (EN and OVR low) | the search, two edges after EN rises |
| TRACK | two flops | the update interval, from DONE |
| OVR | two flops, in a chain of its own | CODE, DONE and the sensor, two edges after OVR rises |
| CODE_IN[4:0] | two flops a bit | CODE, while OVR is high, within the override window |

Each bit of CODE_IN is synchronised on its own, so CODE_IN should be set before OVR rises. A change of several bits while OVR is high can show a mix of old and new bits for one cycle when it lands close to a CLK edge, which a change of one bit at a time avoids.

## Tracking

An update takes the last four cycles of each interval, with the sensor powered (SENSE_EN high) for all four. CODE shows code + 1 for two cycles, one to settle and one with CMP_EN high, so that the StrongARM fires in the low half of the second, and then the code itself for two cycles in the same way. The rising edge after each compare reads DEC.

| Rising edge in the interval | SENSE_EN | CODE | CMP_EN | DEC read |
|---|---|---|---|---|
| 1 to UPDATE_INTERVAL − 5 | 0 | code | 0 | |
| UPDATE_INTERVAL − 4 | 1 | code + 1 | 0 | |
| UPDATE_INTERVAL − 3 | 1 | code + 1 | 1 | |
| UPDATE_INTERVAL − 2 | 1 | code | 0 | code + 1 |
| UPDATE_INTERVAL − 1 | 1 | code | 1 | |
| UPDATE_INTERVAL | 0 | new code | 0 | code |

The edges count from the one after DONE, so with TRACK high through the search the first update's sensor rises at edge 1032 after EN and its decision comes at edge 1036. DONE stays high throughout.

The code moves up by one when code + 1 reads below the target (DEC low) and the code reads below too, and down by one when the code reads above the target (DEC high) and code + 1 reads above too. Otherwise it stays. A search ends at the highest code that reads below the target, so the code above it reads above and the search's result is a fixed point of the update. With a sensor whose reading rises with the code there is exactly one such code, and from any other code each update takes one step toward it. The two trials form a dead band of one code, so a steady target never makes the code step back and forth, as a loop that judges the code alone would at every update. Two readings that contradict each other (code + 1 below, the code above), which only comparator noise at balance can give, leave the code where it is.

At code 31 there is no code + 1, so CODE stays at 31 for all four cycles and both compares judge 31. The code cannot rise, and it falls to 30 when both readings are above the target. At code 0 the code cannot fall, and it rises to 1 when 1 and 0 both read below. The code never wraps.

For example, with the search's result at 12 and the target moving so that 13 reads below it, the next update shows 13, reads DEC low, shows 12, reads DEC low, and leaves 13. If the target then stays, the update after it judges 14 above and 13 below and leaves 13.

## Mode changes

| Event | What follows |
|---|---|
| TRACK rises after DONE | the interval starts at the second edge, and the first update decides at edge UPDATE_INTERVAL + 2 after TRACK rises |
| TRACK falls | hold at the current code from the third edge. An update whose third cycle has begun completes, and an earlier one is given up at the code it started from |
| OVR rises | CODE is CODE_IN within the override window and DONE is high from the second edge, and SENSE_EN and CMP_EN are low from there, whatever the mode was |
| OVR falls with TRACK high | tracking from the loaded code, its first update deciding at edge UPDATE_INTERVAL + 3 after OVR falls |
| OVR falls with TRACK low | a search from 10000 at the third edge, DONE at the 13th |
| EN rises with OVR high | override from the second edge, and the search never starts |
| EN falls | every register and output at its reset value at once |

OVR goes through two synchroniser chains, one that lets the search run (EN high and OVR low) and one for override. With a single chain, EN rising with OVR low would need SENSE_EN to rise and DONE to stay low at the second edge, and with OVR high the reverse, and no gate of one synchronised OVR and the synchronised EN does both without its inputs moving in opposite directions at that edge. With two chains every output is a gate whose inputs move the same way at every mode change but one. The chains can part for one cycle when OVR moves close to an edge. With neither set the registers hold for that cycle, and with both set override wins and the sensor and comparator stay off, which the testbench checks by forcing the override chain. The one exception is an OVR that passes its synchroniser at the very edge that starts an update, where SENSE_EN can pulse for the skew between two flops, far too short to reach the sensor's header.

## Override window

A register of its own (`found`) holds the code that the last search found. It is written at the edge that decides the search's last bit, whether EN or a fall of OVR started the search, and EN low sets it to the reset code 10000. While OVR is high, the code that CODE shows and that the logic loads is CODE_IN limited to found − 8 to found + 8, a range that is itself limited to 0 to 31. A CODE_IN inside the window is taken as given. The half-width is the module's parameter OVERRIDE_WINDOW, whose product value is 8. Tracking moves the code as before and is not limited, and the search is unchanged. The window is always around the search's own result, never around the present code, so that loads repeated over tracking cannot walk the code away. A search that OVR cuts short writes nothing, and the window stays where it was.

| Code found | Window | CODE_IN 0 gives | CODE_IN 31 gives |
|---|---|---|---|
| none since EN rose (10000) | 8 to 24 | 8 | 24 |
| 0 | 0 to 8 | 0 | 8 |
| 3 | 0 to 11 | 0 | 11 |
| 12 | 4 to 20 | 4 | 20 |
| 28 | 20 to 31 | 20 | 31 |
| 31 | 23 to 31 | 23 | 31 |

The limit is there because of the pair's current. At code 31 with IREF at 55 uA, 105 C and 1.32 V the pair carries up to 15.13 mA a side (ff_cold_wcs, design note "Current at code 31"), above the 12.3 mA a side for which the gain stage's source and drain strips are rated at 105 C (design note "Gain stage layout"). The DAC sets I(Mb) = 12.7 Iu·(6 + code), so at that point code c carries at most 15.13 / 37 = 0.409 mA a side per unit of 6 + c. A calibrated part carries at most about 8.6 mA a side (ss_hot_bcs, design note "Replica gm sweep and DAC range"), so the window's top carries at most 8.6 + 8 × 0.409 = 11.9 mA a side, whatever code the search found. The bound takes the part at the temperature and supply at which it searched (design note "Current at code 31" has the case of a supply that rises after the search). A half-width of 8 also covers the codes that `make record-track` loads from the far end of temperature, which lie up to 7 codes from the corner's own. That record loads its code as EN rises, before any search, where the window is 8 to 24, and its far codes (8 to 18 in the table below) all lie inside it, ff_cold_wcs's 8 at its foot. The track bench loads codes two steps from the calibrated one, well inside the window. With the window in the logic, `signoff sim signoff/inabsorb.toml track --corner tt -j 1` calibrated to 11, read both loads as asked (9 and 13), stepped each one code back toward 11 and met every track row, in 124 s of CPU.

The testbench checks the window with codes it writes out in full, not through a copy of the logic's arithmetic:

| Part | Checks |
|---|---|
| after a search to 0, 3, 12, 28 and 31, five loads each above, inside and below the window, each read in override and as the code that tracking starts from once OVR falls with TRACK high | 55 |
| before any search: CODE_IN 31 as EN rises, then five more loads around 10000 | 12 |
| over tracking: a load of the window's top (18) after a search to 10, one update that tracks past it to 19, then CODE_IN 31 and 0, which still give 18 and 2 | 10 |
| new searches: after EN toggles, after OVR falls with TRACK low, the window back at 8 to 24 once EN has toggled, and a search to 31 cut short by OVR after three bits | 17 |

Every check of override that was already there now expects the limited code (for example CODE_IN 25 in an update, after a search to 12, gives 20), and the search, tracking and hold sequences are checked exactly as before. The testbench now plans 2882 checks, 94 more than before. The reset test's fourth copy asks for code 5 as EN rises, which the window limits to 8, and tracks from there to 11 within its samples.

The testbench was also run directly (iverilog and vvp in a scratch folder) on twelve edits of the window, and each failed checks:

| Edit | failures |
|---|---|
| no window (the logic as it was) | 211 |
| window of 7 | 243 |
| window of 9 | 211 |
| window around the present code | 192 |
| CODE limited but the unlimited CODE_IN loaded | 105 |
| CODE_IN loaded limited but shown unlimited on CODE | 121 |
| high and low ends of the window swapped for a CODE_IN below it | 70 |
| found taken from the code while DONE is high, so that it follows tracking | 49 |
| found not reset by EN | 37 |
| window's foot not held at 0 | 20 |
| window's top not held at 31 | 14 |
| found written at every bit of the search, not only the last | 1 |

The gate-level testbench adds one load, CODE_IN 31 after its search to 13, which must give 21. The window adds five flops to the 42, and the flow's figures with it are in the design note "Sign-off of the calibration logic" (0 violations, 0.4094 and 0.1405 ns). The macro was built again around the new logic, and `signoff run signoff/macro.toml` ended SIGNOFF PASS, with DRC, LVS, every row and the crossed_code_bits fault caught. `tclsh layout/route_caps.tcl` then moved only the loads of the logic's interface nets (by up to 3.7 fF, on ovr_d) and the supply VDD, whose wire load rose from 952.4 to 985.5 fF with the larger logic. No analog net's load moved, and no analog bench was run again.

## Builds

`make rtl` builds the product logic (`build/rtl/sar_cal.vvp`) and a build that tracks every 8 cycles (`build/rtl/sar_cal_interval8.vvp`), with the interval set by iverilog's `-P sar_cal_cosim.UPDATE_INTERVAL=8` on the wrapper's parameter. A transistor transient of several 1024-cycle intervals is far too long, so transistor runs of tracking use the short build. A command bench selects it with `bench::logic_text FOLDER sar_cal_interval8.vvp`, which copies that build into the run folder and names it in `cal_logic`'s d_cosim model in place of `sar_cal.vvp`. The plain decks and every other bench load the product build. `tests/logic_load.test` runs the deck `tests/cases/logic_track.sp` on both builds: with TRACK high and the comparator's stand-in target moved after DONE, the short build powers the sensor four cycles after DONE and steps the code from 10 to 11 at the eighth, and the product build holds 10 through the same 1.3 µs run.

`cal_logic` takes the new inputs after `sense_en_d`, as `track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d`, and the whole circuit (`circuits/inabsorb.sp`) joins them to the outputs of the interface buffers behind the pins TRACK, OVR and CODE_IN[4:0]. Every existing deck ties those pins to VSS, so it runs the search and hold as before.

## Verification

The testbench (`rtl/sar_cal_tb.sv`) runs the logic at its default interval of 1024, against the model of the sensor and comparator described in the design note "Sign-off of the calibration logic". Its new parts add 1092 checks to the search's 1696, 2788 in all before the override window, and the whole run takes 3.3 s of CPU time in Icarus. The reset test now has five copies and 10000 samples, two of them at an interval of 8 so that updates fall inside the samples.

| Part | Checks |
|---|---|
| tracking after a search to every threshold, with the threshold unchanged, one up, back and one down, which at thresholds 31 and 0 moves past the ends | 448 |
| readings that contradict each other, and TRACK raised after DONE | 6 |
| TRACK falling between updates and one cycle before and in each cycle of an update, then raised again | 20 |
| every code loaded through OVR: as EN rises, over a calibrated code, with one bit of CODE_IN changed, then OVR falling with TRACK high (one update toward the target) and with TRACK low (a new search) | 512 |
| OVR rising in each update cycle, and the two OVR chains parted | 10 |
| EN low 5 ns and 30 ns into each new state: tracking between updates, the four update cycles, override, the cycle after OVR falls, hold after TRACK fell | 48 |
| CLK stopped high and low in the same eight states, and the logic going on from there when it restarts | 48 |

Each update is checked for quiet outputs before it, for its four cycles, and for the code that it leaves. Applied to a copy of the project, the planted fault `tracking_wrong_way` (the up and down steps swapped) failed 262 checks on `signoff sim signoff/inabsorb.toml logic --corner tt`, missing logic_bench, and logic_reset was met. The existing fault `search_never_clears` had to be written again on the new RTL, because its patch no longer applied, and it failed 1251 checks.

## Flow

`signoff sim signoff/inabsorb.toml flow` on the tree of 7655d91 took the new RTL through the stock OpenROAD flow with the new inputs' pins placed by the flow. TRACK, OVR and CODE_IN reach only the first flops of their synchronisers, so the SDC bounds them by 10 ns as it bounds EN, with no hold check.

| Figure | Value |
|---|---|
| violations (route, antenna, electrical) | 0 (0, 0, 0) |
| slack at the slow Liberty corner | 0.3963 ns (setup 8.4957, hold 0.3963) |
| slack at the fast Liberty corner | 0.1385 ns (setup 9.37, hold 0.1385) |
| cells after synthesis | 271, of which 42 flops, 4191 µm² in the 100 µm core |
| time | 187 s of wall time, 221 s of CPU time |

The worst setup at both corners is on the 10 ns bound from EN to a reset pin, and the worst clocked setup path, DEC to the code, has 17.6 ns at the slow corner. The worst hold path is from the interval counter's top bit to itself.

## On the transistors

The track bench (`benches/track.tcl`) runs the whole circuit on the plain card of the calibration transients, with the logic built at an interval of 8. It first calibrates with the product logic and TRACK low, which gives the reference code. One transient then runs the search with TRACK high, one update from the calibrated code, and two loads through OVR, two steps below and two steps above the calibrated code, with one update after each. Its rows hold the search to the reference code, the first update to no step, each load to the code asked, the updates after the loads to one step toward the calibrated code, and DONE high throughout. It also prints the extra supply current while the sensor is powered for an update, and that current's average over 4 of every 1024 cycles.

`make record-track` loads the code that the corner calibrates to at the far end of temperature (its own supply, −40 or 105 C, whichever is farther) with EN and OVR high, then lets OVR fall with TRACK high and runs 12 updates at the corner's own point. It prints the code after every update and the gain at the code it ends on. On the tree of 1f94b21, five folders at once, 320 to 372 s of CPU each:

| Corner | Own code | Far end | Code loaded | Codes after updates 1 to 4 | Update that reached ±1 | Final code | Gain at the final code (dB) |
|---|---|---|---|---|---|---|---|
| tt | 11 | 105 C | 13 | 12, 11, 11, 11 | 1 | 11 | 10.235 |
| ss_hot | 13 | −40 C | 10 | 11, 12, 13, 13 | 2 | 13 | 9.261 |
| ss_hot_bcs | 21 | −40 C | 17 | 18, 19, 20, 21 | 3 | 21 | 9.472 |
| ss_cold_hv | 14 | 105 C | 18 | 17, 16, 15, 14 | 3 | 14 | 10.808 |
| ff_cold_wcs | 6 | 105 C | 8 | 7, 6, 6, 6 | 1 | 6 | 10.496 |

Every corner reaches its own code within ±1 in at most 3 updates, and reaches it exactly. The code never moves again in the remaining updates. The final gain is the corner's calibrated gain, inside the calibrated range of 9.26 to 10.81 dB over the five corners.

`make record-track` on the circuits of 3dd0f19, whose route loads come from the macro's extraction (design note "The IP macro"), five folders at once beside other records, gave at four corners the same codes and updates as above, with each final gain the corner's calibrated gain on those loads (11.475, 10.207, 10.978 and 12.328 dB at tt, ss_hot, ss_hot_bcs and ss_cold_hv). At ff_cold_wcs the transient stopped at 2.29 us with "Timestep too small", after the search and the load of code 8, so that corner gave no figure and the target failed. The CI's track bench passes at ff_cold_wcs on the same circuits, so the stop lies in the record's longer sequence from the far code. Its cause and fix are in the next section.

## Simulator stop in an update at ff_cold_wcs

The record's transient at ff_cold_wcs loaded code 8, made four updates (7, 6, 6, 6) and stopped at 2.28846 µs. That is 2.5 ns after the CLK fall on which the fifth update's first compare fires, with code + 1 = 7 on the DAC, so inside that update's trtol 1 window. ngspice named no node ("cause unrecorded"). It spent 1212 iterations on the next point and cut the step to 6.25e-21 s. We ran the record's deck again with every node saved. The comparator's inputs were 26 mV apart (0.818 and 0.792 V), far from balance, and the StrongARM's output latch was flipping. In the last accepted step, 0.29 ns long, the NOR latch's qb fell from 1.23 to 0.96 V, the node qb1 of its PMOS stack followed, q dipped to −16 mV and DEC was still low. The sensor had switched on and the DAC had stepped to 7 at one edge 78 ns before, and VB moved by 0.03 mV over the last 3 ns, so the event is the comparator's decision and neither the sensor, a code step nor the Riso node.

The fourth update's same compare took a step of 0.29 ns into the same flip, landed with qb at 0.97 V and went on with steps of 135 ps and less. Whether ngspice gets through depends on exactly where that long step lands, at the corner where the latch is fastest (fast MOS, −40 C, 1.32 V), and the record makes 24 decisions where the CI's bench makes 11. The deck was run again to 2.32 µs or later with one setting changed each time, and with xmu=0.4, gear and reltol=1.2e-3 to its end, where each gave the codes of the table above:

| Setting | Result | Accepted points to 2.288 µs |
|---|---|---|
| as run: trapezoidal, reltol=1e-3, xmu=0.45 | stop at 2.28846 µs | 3772 |
| itl4=100 | the same stop after the same 20627 iterations | 3772 |
| trtol 7 in that update's window | through, over the flip in one step of 0.56 ns | 3707 |
| xmu=0.4 | through | 3765 |
| gear | through | 4926 |
| reltol=5e-4 | through | 4643 |
| reltol=1.2e-3 | through | 3676 |

The last row shows how narrow the stop is. A trtol of 7 over a decision is ruled out, because the latch stalls near balance (design note "Cost of CI"). xmu=0.4 cost nothing, but in the CI's bench at ss_cold_hv it made the first update from code 14 step down to 13, so its hold row failed. Code 14 reads about 1 mV from balance at that corner (design note "Time reversal in the calibration transient"), and damping the rule moved that decision. Gear kept the record's codes at ff_cold_wcs and the bench's at ss_cold_hv, but took 30% more points in the CI's transient at ff_cold_wcs (5657 against 4363).

The tracking transient (`track_transient` in `benches/track.tcl`) now runs at reltol=5e-4, where the calibration transients keep 1e-3. The steps into the latch's flip are then 0.14 to 0.21 ns in place of 0.29 to 0.45 ns, and qb falls from 1.23 to 0.69 V in three steps, where the run at 1e-3 took it to 0.96 V in one. The CI's transient at ss_cold_hv gives the codes it gave before (search 14, then 14, 13 and 15) with 5207 points against 4266.

The CI's track bench (`signoff sim signoff/inabsorb.toml track --corner C -j 2`) was run at each corner on 0a348c3 and on 6029118, the two side by side at every corner but tt, where each ran beside the record. Both printed the same codes and steps at every corner, with every row met, and supply figures within 0.005 mW. Its CPU time, the calibration's and the tracking transient's together, rose by 14% over the five corners, on a machine shared with other work:

| Corner | Code | CPU on 0a348c3 (s) | CPU on 6029118 (s) |
|---|---|---|---|
| tt | 11 | 155.9 | 163.7 |
| ss_hot | 13 | 115.7 | 136.4 |
| ss_hot_bcs | 21 | 141.2 | 157.0 |
| ss_cold_hv | 14 | 139.4 | 166.1 |
| ff_cold_wcs | 6 | 142.4 | 170.6 |

`signoff sim signoff/inabsorb.toml track --corner ff_cold_wcs --samples 0 -j 1 --at track_record=1`, the record's run at that corner, ran to its end on 6029118 in 392 s of CPU, beside the CI's bench at tt. It loaded the far code 8 and read 8, and the updates gave 7, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6 and 6, so the corner reached its own code 6 within ±1 in the first update and exactly in the second, and ended there with a gain of 11.499 dB, the corner's calibrated gain on the macro's route loads. The other four corners of the record were not run on 6029118.

## Failures met

The first run of the new testbench failed 9 checks, every one a fault of the testbench. Two of its tasks moved the sensor's threshold, or made its readings contradict, right after EN rose, so the search itself ran against the moved threshold and ended where the update should have gone, and a third passed for the same reason without testing its update. All three now wait for DONE first. The logic was not changed.

The first run of the window's checks failed 5, again every one a fault of the testbench. After OVR fell with TRACK low it waited for DONE at once, while DONE was still high from override, so it judged the new search before it had started and then loaded around the old result. It now waits for the synchroniser's three edges first. The logic was not changed.

## The record at every corner

`make record-track` on 3fd59f4 (the sizes of the design note "Margins on the macro's routes", the override window and the tracking transient at reltol=5e-4), five folders at once beside other records, ran to its end at every corner. From the far code loaded through OVR (13, 10, 17, 18 and 8 at tt, ss_hot, ss_hot_bcs, ss_cold_hv and ff_cold_wcs, every one inside the window of 8 to 24 that override has before a search) the code reached the corner's own (11, 13, 21, 14 and 6) in 1, 2, 3, 3 and 1 updates and held it to the twelfth, with final gains of 11.370, 10.340, 10.757, 11.919 and 11.577 dB, the calibrated gains of the sparam bench.

With the cascodes in three instances, `make record-track` on e84ba39, five folders at once in 231 s of wall time beside other records, ran to its end at every corner. From the far codes loaded through OVR (13, 10, 17, 18 and 8 at tt, ss_hot, ss_hot_bcs, ss_cold_hv and ff_cold_wcs) the code reached the corner's own (11, 13, 21, 14 and 6) in 1, 2, 3, 3 and 1 updates and held it through the remaining updates, with the final gain at the corner's calibrated value (11.076, 10.060, 10.450, 11.617 and 11.311 dB).
