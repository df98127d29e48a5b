# Logic views for the IP macro

The calibration logic's GDS is placed inside the IP macro next to the analog blocks, and the macro joins the two with straight Metal2 straps and straps to the logic's supply ring. The logic side of that is four views built from the flow: the GDS and final netlist (`make logic-gds`, into `build/flow/results/ihp-sg13g2/sar_cal/base/`), the gate-level SPICE subcircuit of the netlist (`make logic-gates`, into `build/macro/sar_cal_gates.sp`, committed as `circuits/sar_cal_gates.sp`), and a gate-level run of the netlist in Icarus (`benches/gate_level.tcl`). The flow's other settings are those of the design note "Sign-off of the calibration logic".

## Pins

`flow/pins.tcl` is the flow's IO_CONSTRAINTS script, which the floorplan step sources. It places the 18 signal pins on the south edge of the 140 µm die on Metal2 with `place_pin -force_to_die_boundary`, left to right. Each pin is asked for at the x of the matching pin of the analog interface block plus 35 µm, and the placer moves it to the nearest Metal2 track (0.48 µm pitch from x = 0.48 µm). The macro draws the jog of up to 0.24 µm from its strap to the pin. The pins are fixed, so the flow's own pin placement finds none left to place.

| Pin | Direction | Strap x (µm) | Pin in 6_final.def, x1 y1 x2 y2 (µm) | Jog (µm) |
|---|---|---|---|---|
| CLK | input | 38.86 | 38.78 0.00 38.98 0.72 | +0.02 |
| CMP_EN | output | 45.64 | 45.50 0.00 45.70 0.72 | -0.04 |
| EN | input | 48.505 | 48.38 0.00 48.58 0.72 | -0.025 |
| DEC | input | 53.125 | 53.18 0.00 53.38 0.72 | +0.155 |
| SENSE_EN | output | 53.725 | 53.66 0.00 53.86 0.72 | +0.035 |
| DONE | output | 57.97 | 57.98 0.00 58.18 0.72 | +0.11 |
| CODE[0] | output | 62.215 | 62.30 0.00 62.50 0.72 | +0.185 |
| CODE[1] | output | 67.615 | 67.58 0.00 67.78 0.72 | +0.065 |
| CODE[2] | output | 73.015 | 72.86 0.00 73.06 0.72 | -0.055 |
| CODE[3] | output | 78.415 | 78.14 0.00 78.34 0.72 | -0.175 |
| CODE[4] | output | 83.815 | 83.90 0.00 84.10 0.72 | +0.185 |
| TRACK | input | 90.925 | 90.62 0.00 90.82 0.72 | -0.205 |
| OVR | input | 93.235 | 93.02 0.00 93.22 0.72 | -0.115 |
| CODE_IN[0] | input | 95.545 | 95.42 0.00 95.62 0.72 | -0.025 |
| CODE_IN[1] | input | 97.855 | 97.82 0.00 98.02 0.72 | +0.065 |
| CODE_IN[2] | input | 100.165 | 100.22 0.00 100.42 0.72 | +0.155 |
| CODE_IN[3] | input | 102.475 | 102.14 0.00 102.34 0.72 | -0.235 |
| CODE_IN[4] | input | 104.785 | 104.54 0.00 104.74 0.72 | -0.145 |

The jog is the pin's centre less the strap's x. The coordinates are in the die's own frame (0 to 140 µm).

## Supply ring

The platform's PDN script draws two rings around the core (20 to 120 µm), VDD outside and VSS inside, each 5 µm wide, with horizontal segments on TopMetal2 and vertical ones on TopMetal1. Straps of 2.2 µm run across the die on both layers, and the rows are fed on Metal1. The VDD and VSS pins of the DEF are these rings and straps. From `6_final.def`:

| Net | Segment | Layer | x1 y1 x2 y2 (µm) |
|---|---|---|---|
| VDD | south | TopMetal2 | 3.66 6.18 136.50 11.18 |
| VDD | north | TopMetal2 | 3.66 128.68 136.50 133.68 |
| VDD | west | TopMetal1 | 3.66 6.18 8.66 133.68 |
| VDD | east | TopMetal1 | 131.50 6.18 136.50 133.68 |
| VDD | strap | TopMetal1 | 70.46 6.18 72.66 133.68 |
| VDD | strap | TopMetal2 | 3.66 72.98 136.50 75.18 |
| VSS | south | TopMetal2 | 10.66 13.18 129.50 18.18 |
| VSS | north | TopMetal2 | 10.66 121.68 129.50 126.68 |
| VSS | west | TopMetal1 | 10.66 13.18 15.66 126.68 |
| VSS | east | TopMetal1 | 124.50 13.18 129.50 126.68 |
| VSS | straps | TopMetal1 | 32.66 6.18 34.86 133.68 and 108.26 6.18 110.46 133.68 |
| VSS | straps | TopMetal2 | 3.66 35.18 136.50 37.38 and 3.66 110.78 136.50 112.98 |

The VSS straps reach out to the VDD ring's outer edge on their own layer, so the macro can strap VSS there as well. The signal pins' Metal2 crosses under both rings.

## Repeatability

The flow's placement and routing keep OR_SEED = 1. The flow was run into `build/flow_cores2` with NUM_CORES=2 and into `build/flow_cores8` with NUM_CORES=8 (that one held to three cores with `taskset -c 0-2`), on the tree of 46c9ed4. Both `6_final.v` and `6_final.def` were identical byte for byte, as they were in two more runs with NUM_CORES=2 (`build/flow_pins` and `make logic-gds` into `build/flow`). The two `6_final.gds` differ only in KLayout's timestamps (BGNLIB and BGNSTR), and `strmcmp` finds no difference, so a comparison of the GDS must read its contents, not its bytes.

## Gate-level subcircuit

`flow/gates.tcl` (`tclsh flow/gates.tcl IN.v OUT.sp`) reads the flow's final Verilog netlist and writes the subcircuit `sar_cal_gates`, with ports in this order: clk cmp_en dec done en ovr sense_en track code0 to code4 code_in0 to code_in4 vdd vss. Each standard cell becomes one X line with its pins in the port order of the kit's SPICE library `sg13g2_stdcell.spice`, and VDD and VSS go to vdd and vss. The pins' directions come from the kit's CDL, whose port order the generator checks against the SPICE library's.

Net names are made into ngspice's node names as follows. A bit of a port is the port's name with its bit (CODE[3] is code3). For any other net, a closing `[N]` becomes `_N` (`\counter[3] ` is counter_3), every other character that SPICE does not take becomes `_`, and the name is put in lower case. Case folding makes the register `done` meet the port DONE, so a net whose node is already taken gets the first free suffix (done_1). The clock tree's load cells leave their outputs open in the netlist, and each such output gets a node of its own (nc_clkload0_y). Cells without devices (fill) are left out, and the final netlist holds none: the 1377 fill cells of the DEF are physical only. An assign, a constant on a pin, a cell that the kit lacks, an open input or an undeclared net stops the generator, which then writes nothing.

The netlist of the tree of 46c9ed4 gave 318 cells, and with the override window it gives 378. `circuits/sar_cal_gates.sp` is that file, and it must equal `build/macro/sar_cal_gates.sp` of every later build. Held in reset on the kit's transistors at tt, it reads CODE 10000 with DONE, CMP_EN and SENSE_EN low (tests/gates.test).

## Gate-level run

`rtl/sar_cal_gates_tb.sv` runs the module sar_cal of `6_final.v` on the kit's Verilog models (`sg13g2_stdcell.v` and `sg13g2_udp.v`). The netlist has the fixed interval of 1024, so the testbench sets no parameter. Every register, CLK, EN and the mode inputs start unknown. CLK runs from power-up and EN falls while CLK is high, ten cycles of reset follow, and EN rises 10 ns before a clock edge. The sensor model decides when CLK falls with CMP_EN and SENSE_EN high, 1 when the code is above 13, and its latch holds the decision until the next one. After the search, CODE_IN 31 is loaded through OVR.

| Check | Count |
|---|---|
| outputs at reset before EN rises | 1 |
| DONE rises at the 12th rising edge after EN | 1 |
| CODE is 13 at DONE | 1 |
| the codes on the way are those of the search | 1 |
| SENSE_EN and CMP_EN in the cycles of the search | 1 |
| DONE and CODE held with the sensor off for 4 cycles | 4 |
| CODE_IN 31 gives 21, the top of the override window, two edges after OVR rises | 1 |

The outputs (CODE, DONE, CMP_EN, SENSE_EN) are sampled each nanosecond, half a nanosecond off the edges, from one cycle after EN falls to the end, and every sample with a bit at x or z is counted. The testbench prints `checks = 10`, `failures`, `samples = 1500` and `unknown_samples`, and a count off its plan adds a failure. The bench compiles and runs it with iverilog and vvp, fails on a missing netlist, model or log and on a count off its plan, and prints `gate_level_errors`, the failures plus the unknown samples. A run that measured exits with 0 whatever it found, because signoff takes no figure from a command that exits non-zero, and its faults check then counts a planted fault as not caught. A scratch configuration holding only this bench, a row with `gate_level_errors` at most 0 and the planted fault below showed that. With the bench exiting 1 on `gate_level_errors = 6`, `signoff run --only faults` gave "no item of spec:gate_level went from pass to fail", and with the bench as it is the same run caught the fault. Icarus prints a "sorry" for every `ifnone` with an edge in the kit's specify blocks, which it does not read, and compiles the models without timing.

The planted fault `tests/faults/search_decision_inverted.patch` inverts the search's reading of DEC in `rtl/sar_cal.sv`. The netlist is built, so the fault reaches the gate-level run only through the flow, and its build step is `make logic-gds`. Applied to a copy of the tree of c9510a8, `make logic-gds` and the bench in that copy printed `gate_level_errors = 6`, the search having ended at 11111. With the override window the patch was written again on the moved RTL, where the search's decision is the signal `decided`, and the search's wrong result also moves the window, so the load of CODE_IN 31 gives 31 where 21 is due. Applied with `patch -p1` to a copy of the project, `make logic-gds` and `signoff sim signoff/inabsorb.toml gate_level --corner tt` in that copy printed `gate_level_errors = 7` and missed the gate_level row.

## Figures

| Figure | Value | Command |
|---|---|---|
| flow.violations | 0 (route 0, antenna 0, electrical 0) | `signoff sim signoff/inabsorb.toml flow --corner tt`, logic with the override window |
| flow.slack_slow_ns | 0.4094 (setup 8.5909, hold 0.4094) | same run |
| flow.slack_fast_ns | 0.1405 (setup 9.4099, hold 0.1405) | same run |
| gate_level_errors | 0 (checks 10, failures 0, samples 1500, unknown samples 0) | `signoff sim signoff/inabsorb.toml gate_level --corner tt` on the `make logic-gds` build of the same RTL |

With the override window the flow bench took 208.7 s from RTL to GDS and 212.5 s of CPU time with NUM_CORES=2, and its own run and `make logic-gds` gave the same `6_final.v` byte for byte. On c9510a8, before the window, the flow gave 0.3922 and 0.1373 ns (setup 8.3805 and 9.3177 ns) in 127 s from RTL to GDS and 151 s of CPU time, and the gate-level run 9 checks and 1350 samples with no error. Before the pins were placed the same bench gave 0.3963 and 0.1385 ns.
