# Sign-off of the calibration logic

The calibration logic (`rtl/sar_cal.sv`) is signed off by two command benches of `signoff/inabsorb.toml`, both with `no_corners`. The logic bench compiles the self-checking testbench and the reset test from `rtl/` with `iverilog -g2012` at every run, so a change to the RTL is always what gets judged, and runs both with vvp. The flow bench takes the same RTL through the stock OpenROAD flow on ihp-sg13g2 to GDS and times the routed block at the slow and the fast Liberty corner.

## Testbench

`rtl/sar_cal_tb.sv` puts the logic next to a model of the gm sensor and the StrongARM. The comparator fires when CLK falls with CMP_EN and SENSE_EN high and gives a decision of 1 when the code under trial is above a threshold, so a correct search ends at the threshold itself. From a change of code until the comparator has fired on it, the decision is x, so a decision read in the wrong cycle, or with the sensor off, turns the code unknown and fails the checks.

| Part | What it does | Checks |
|---|---|---|
| Search | every threshold from 0 to 31, with EN rising 10 ns before a clock edge and 1 ns after one | the codes on the way, SENSE_EN high from the synchroniser's second edge until DONE, CMP_EN high in the second cycle of every bit, CODE equal to the threshold, DONE at the 12th rising edge and 11 to 12 periods after EN, sensor and comparator enables low after DONE, and DONE and CODE unchanged for 8 cycles while DEC toggles every 7 ns |
| EN low | EN falls after 0 to 13 rising edges, 5 ns into the cycle (CLK high) and 30 ns into it (CLK low), at thresholds 0, 31, 10 and 21 | every output at reset 1 ns after EN falls with no clock edge in between, still at reset three cycles later, and a new search from there ends at the threshold |
| CLK stopped | CLK stops high and low for 20 periods after 0 to 13 rising edges, at thresholds 5 and 26 (at step 0 it stops before EN rises) | no output moves while CLK is stopped, and the search then ends at the threshold 12 rising edges after EN |
| Tracking and override | tracking at the interval of 1024 from every threshold as the threshold moves, TRACK falling, every code through OVR, the override window at both rails, before any search, over tracking and after new searches, and EN low and CLK stopped in every state of the two modes (design note "Tracking and override in the calibration logic") | every update's cycles and result, the code held between updates, the edges at which the modes start and end |

The testbench counts its checks and prints `checks = N` and `failures = N`. It plans 2882 checks, 1696 of them in the first three parts, and a run with a different count adds a failure and prints an error. The bench also holds the count to 2882, so a testbench that stops early cannot pass. A watchdog stops a run that hangs with `$fatal`, which makes vvp exit with 1.

The reset test (`rtl/sar_cal_reset_tb.sv`) starts five copies of the logic with every register unknown, as Icarus leaves them at time zero, and with TRACK, OVR and CODE_IN unknown until one cycle before EN rises. In the first, EN and CLK are both unknown and CLK starts only once EN has fallen. In the second, EN is held high through power-up with CLK running, which is the case of the design review's finding on reset at power-up, and EN falls while CLK is low. In the third, EN is unknown with CLK running and falls while CLK is high. The fourth powers up as the second and then sees OVR high as EN rises, asking for code 5, which the override window limits to 8, and OVR falling with TRACK high, and the fifth powers up as the third and tracks after its search. Those two update every 8 cycles, so that updates fall inside the samples. Every output bit of each copy is sampled each nanosecond for 2 µs after EN falls, through ten cycles of reset and thirty of search or override and tracking against a threshold of 12. The test prints `samples = 10000`, which the bench holds to that number, and `unknowns = N`, the count of output bits that were x or z.

The testbench was also run directly (iverilog and vvp in a scratch folder) on five edits of the logic. Each edit failed checks:

| Edit | failures |
|---|---|
| DEC ignored, so the bit under trial is never cleared (the planted fault) | 760 |
| synchronous reset of the search registers | 88 |
| search not stopped by DONE | 576 |
| DONE one decision early | 756 |
| SENSE_EN on from EN rather than from the synchroniser | 68 |

The planted fault `search_never_clears` is that first edit, as a patch on `rtl/sar_cal.sv`. It needs no build step, because the logic bench compiles the patched RTL itself. Applied to a copy of the project, `signoff sim signoff/inabsorb.toml logic --corner tt` in that copy printed `failures=760` and missed logic_bench, and logic_reset was met. On the logic with tracking and override it prints `failures=1251`, and with the override window `failures=1612`.

The testbench with the modes was run in the same way on twelve edits of the logic with tracking and override, and each failed checks:

| Edit | failures |
|---|---|
| up and down steps swapped (the planted fault `tracking_wrong_way`) | 262 |
| interval one cycle short | 371 |
| OVR falling always starts a search, whatever TRACK is | 131 |
| OVR through one flop | 63 |
| DONE not raised by override | 33 |
| CODE_IN not synchronised | 32 |
| code 31 allowed to wrap to 0 | 10 |
| SENSE_EN not cut by override during an update | 3 |
| an update given up without going back from code + 1 | 2 |
| the interval not restarted when TRACK rises again | 2 |
| code 0 allowed to wrap to 31 | 1 |
| a step up on the reading of code + 1 alone | 1 |

`tracking_wrong_way` printed `failures=262` under `signoff sim signoff/inabsorb.toml logic --corner tt` in a copy of the project, and missed logic_bench with logic_reset met. With the override window the two patches were written again on the moved RTL (the search's decision is now the signal `decided`, which the window's register shares), and in a copy of the project each applied with `patch -p1`: `search_never_clears` printed `failures=1612` and `tracking_wrong_way` `failures=263`, each missing logic_bench with logic_reset met.

## Flow

`flow/flow.tcl` runs `make -f $FLOW_HOME/Makefile finish` with `flow/config.mk` into a fresh work folder, by default `build/flow` and `$SIGNOFF_DIR/flow` under the bench. It sets TMPDIR to /tmp and TERM where it is unset or dumb, because Yosys's abc hangs otherwise, and NUM_CORES to 2 unless it is set. The settings that differ from the platform's are these:

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, 1.08 V 125 C and 1.32 V -40 C Liberty | the flow repairs both corners, not the typical one alone |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin for the sign-off timing |
| DIE_AREA, CORE_AREA | 140 µm square, core of 100 µm 20 µm inside | the platform's power ring needs a core of 100 µm |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | routes in a third of the time |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| IO_CONSTRAINTS | `flow/pins.tcl`, the signal pins on the south edge on Metal2 | the IP macro straps them to the analog interface block (design note "Logic views for the IP macro") |

`flow/constraint.sdc` sets CLK to 50 ns (20 MHz) with 0.2 ns of setup and 0.05 ns of hold uncertainty, and derates of 0.95 early and 1.05 late. DEC arrives at most 30 ns after the rising edge, because the comparator fires while CLK is low, and its hold is timed from zero. Every output must settle within 20 ns of the edge, because CMP_EN gates the comparator clock before CLK falls 25 ns after the edge. EN reaches only reset pins and its release is taken up by the synchroniser, so its paths are bounded by a 10 ns max delay and have no hold check. TRACK, OVR and CODE_IN reach only the first flops of their synchronisers and get the same bound.

The bench counts as violations the detailed router's DRC report (whose entries must agree with the router's last count in its log), the net and pin violations of the last antenna check in the router's log, and the slew, fanout and capacitance violations of the flow's final report. Timing is left to the slack rows. `flow/timing.tcl` reads `6_final.odb` and the flow's `6_final.spef` in openroad with one corner's Liberty loaded at a time, the SDC above with its derate and propagated clocks, and prints the worst setup and hold slack. The bench takes the worse of the two at each corner. The SPEF is the flow's own extraction, so both corners are timed on the same parasitics, not on the slow corner's max RC and the fast corner's min RC.

## Figures

| Figure | Value | Command |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/inabsorb.toml logic --corner tt` |
| logic.checks | 2882 | same run |
| logic.unknowns | 0 | same run |
| logic.samples | 10000 | same run |
| flow.violations | 0 (route 0, antenna 0, electrical 0) | `signoff sim signoff/inabsorb.toml flow --corner tt` |
| flow.slack_slow_ns | 0.4094 (setup 8.5909, hold 0.4094) | same run |
| flow.slack_fast_ns | 0.1405 (setup 9.4099, hold 0.1405) | same run |

The figures are those of the logic with the override window, with the signal pins placed by `flow/pins.tcl`. Synthesis gives 336 cells, 47 of them flops, in 5022 µm², and the final netlist 378 cells. The flow bench took 208.7 s of wall time and 212.5 s of CPU time with NUM_CORES=2, and the testbench alone 2.2 s of CPU time in Icarus. The worst setup slack at both corners is still on the 10 ns bound of EN. The worst clocked setup path is now the window's, from the CODE_IN synchroniser to CODE[0], with 16.98 ns at the slow corner, and the worst hold path is from the run synchroniser to the loaded flag.

Before the override window, the logic with tracking and override gave 0 violations and 0.3963 and 0.1385 ns (setup 8.4957 and 9.37 ns) on the tree of 7655d91. Its logic bench took 3.2 s of CPU time and 2788 checks. Its flow bench took 3 min 7 s of wall time and 221 s of CPU time with NUM_CORES=2 on a machine that other runs were sharing. The worst setup slack at both corners is on the 10 ns bound of EN to a reset pin, and the worst clocked setup path (DEC to the code) has 17.6 ns at the slow corner. The worst hold path is from the interval counter's top bit to itself. Before the modes the logic gave 0.3966 and 0.1356 ns, and its flow took about 2 minutes.

With the signal pins placed by `flow/pins.tcl` the same command on c9510a8 gave 0 violations and 0.3922 and 0.1373 ns (setup 8.3805 and 9.3177 ns).

## Failures met on the way

The first reset test flagged an unknown output 1 ns after EN fell in every copy, while the outputs it printed were all known, and counted zero unknown bits. In Icarus 13, `$isunknown` on a concatenation of words of an unpacked array returned 1 on known values (`$isunknown({c[0], d[0]})` with both known gave 1, while `$isunknown(c[0])` gave 0). The test now copies the outputs into a packed vector and counts the bits that are neither 0 nor 1. With the reset of CODE removed from the logic, it then counted 21300 unknown bits.

The first run of the testbench failed four checks, every one with CLK stopped after the 13th edge. That step comes after DONE, so the search had already taken 13 edges when the clock restarted. The check now expects the later of the step and the 12th edge. The logic itself was not changed.

The first timing script printed a slack of 0.0000 at both corners. `sta::worst_slack_cmd` returns seconds, not the Liberty's ns, so a slack of 9 ns printed as zero to four places. The script now calls `worst_slack -max` and `-min`, which return ns, and the tests of the bench read a real timing log of the fast corner.
