# Logic interface layout

The interface buffers are drawn by `layout/logic_io.tcl` (`make build/layout/logic_io.gds`) from the kit's generators, and `signoff/logic_io.toml` judges them on their own. The 42 inverters and the NOR of `circuits/logic_io.sp` stand in one row, in the order of the schematic's chains, each as drawn in the schematic (L = 0.13 um, the pin drivers in four fingers). There is no matching.

The block is 70.54 um wide and 10.64 um tall (figures for the block as it now stands are under "Results").

## Row

Every cell is a PMOS above the row's centre line and an NMOS below it, both 0.8 um from the line. The gate pads face the line and are joined on Metal1 across it, with the input via on a landing on the line. The drains are joined on Metal2, and the sources run on Metal1 up to the n+ well tie along the top of the row or down to the substrate tie along the bottom. From the left the cells are:

| Cells | Nets |
|---|---|
| Xclk1, Xclk2 | CLK to clk_d |
| Xcmp2 (NOR), Xcmp1 | cmp_en_b and clk_d to cmp_clk, cmp_en_d to cmp_en_b |
| Xen1 to Xen4 | EN to en_d, en_a and en_a_b |
| Xdec1, Xdec2 | dec to dec_d |
| Xsense1, Xsense2 | sense_en_d to sense_en_b and sense_en |
| Xdone1, Xdone2 | done_d to DONE |
| Xc0b, Xc0a, Xc0p to Xc4b, Xc4a, Xc4p | codeN_d to codeN_a_b, codeN_a and CODEN |
| Xtrack_1, Xtrack_2, Xovr_1, Xovr_2 | TRACK to track_d, OVR to ovr_d |
| Xcode_in0_1, Xcode_in0_2 to Xcode_in4_1, Xcode_in4_2 | CODE_INN to code_inN_d |

Each pin rises on Metal2. The first pin of a port's net goes on to the top edge, where its label is, and every other pin stops at a Metal3 jumper line above the well tie. Where a net has more than one pin, a jumper on that line joins them. Every cell's input is left of its output, so the jumpers of neighbouring chains never overlap on the one line. The NOR has its b input (the PMOS next to the output) in the left column and its a input in the right one, and the node between its series PMOS runs on Metal3 over the upper ends of their strips, where the output's Metal2 passes under it. vdd and vss are labelled on the two ties.

The pins CLK, EN, CODE0 to CODE4, DONE, TRACK, OVR and CODE_IN0 to CODE_IN4 are labelled in upper case as in the schematic. LVS matched every port, and the extracted netlist keeps the schematic's names and port order (CODE0 is the pin driver's output and code0_a_b its input). No two nets of the block differ only in case. In the bench the pins and the DAC's bits are on different nodes (code0 against code0_a), because ngspice folds node names to lower case ("Pin and analog code nets shorted by case folding").


## Edge bench

`benches/io_edges.sp` drives every input of the extracted block with a rising edge at 2 ns and a falling edge at 7 ns, each 100 ps long. cmp_en_d is high while CLK toggles, so that cmp_clk follows CLK, and then falls at 12 ns and rises at 17 ns while CLK is low. For every output and both edges of its input, the bench takes the time from the input's 50% crossing to the last time the output enters the band within 10% of the rail it ends on. The output must start on the other rail and end on its own, and every measure must find its point, or no figure is printed. The slowest is printed as `settle_max_ns`, with its name on a text line.

The outputs are loaded as in the circuit:

| Output | Load |
|---|---|
| CODE0 to CODE4, DONE | 1 pF each |
| codeN_a, codeN_a_b | 30 fF each, the DAC's bit switches and their wiring |
| en_a, en_a_b | 100 fF each |
| sense_en | 50 fF (the sensor does not use it) |
| sense_en_b | the gm sensor's header itself, sg13_lv_pmos w=720u l=0.13u ng=36 with source, drain and bulk at VDD |
| cmp_clk | 50 fF |
| clk_d, en_d, dec_d | 5 fF each, bridge inputs |
| track_d, ovr_d, code_in0_d to code_in4_d | 5 fF each, bridge inputs |

In a scratch deck on the tt card, the header's gate took 1.01 pC from a 0 to 1.2 V ramp (0.84 pF on average), far more than the 50 fF that the schematic's comment gives for the sensor's switches.

## Results

The first full run failed the row at ss_hot and ss_hot_bcs, where sense_en_b took 2.382 ns after sense_en_d fell (1.657 ns at tt). Xsense1 (2 um and 4 um) was too small for the header. With 50 fF in place of the header the extraction gave 1.159 ns, and on the schematic Xsense1 at 4u/8u in two fingers gave 1.21 ns at ss_hot.

Xsense1 now has the pin drivers' size (6u/12u in four fingers, kind `quad` in the cell table), and the block is 54.37 um wide. `signoff run signoff/logic_io.toml` then ended SIGNOFF PASS, with CODE0 the slowest output at every corner:

| Corner | settle_max_ns |
|---|---|
| tt | 0.751 |
| ss_hot | 1.159 |
| ss_hot_bcs | 1.159 |
| ss_cold_hv | 0.720 |
| ff_cold_wcs | 0.499 |

The limit is 2 ns. signoff gives `logic_io.area_um2` = 580.07 and `logic_io.wiring_fF` = 114.37 for the resized block.

## Mode pins

TRACK, OVR and CODE_IN0 to CODE_IN4 each take two inverters of 0.5 um and 1 um at the right end of the row, like the decision's buffers. The second stage drives only the logic's input bridge. The input stage is the smallest of the block, and on the extracted block at tt a pin ramped from 0 to 1.2 V in 1 ns takes 5.5 to 5.9 fC with its wiring, about 4.6 to 4.9 fF, against 8.3 fC for CLK and 8.9 fC for EN (scratch deck with the block's post-layout netlist from `make pex`, charge integrated from the pin's source). The fourteen cells add 16.2 um to the row, which is now 70.54 um wide. LVS matched every port in the schematic's order, and the LEF carries the seven pins and their seven outputs.

`signoff run signoff/logic_io.toml` on the extracted block ended SIGNOFF PASS, with `logic_io.area_um2` = 752.61 and `logic_io.wiring_fF` = 147.22. The io_edges row now also measures track_d, ovr_d and code_in0_d to code_in4_d, each into 5 fF. CODE4 is the slowest output at every corner, and the new outputs settle within 0.22 ns:

| Corner | settle_max_ns | Slowest of the new outputs (ns) |
|---|---|---|
| tt | 0.744 | 0.144 |
| ss_hot | 1.144 | 0.219 |
| ss_hot_bcs | 1.144 | 0.219 |
| ss_cold_hv | 0.710 | 0.139 |
| ff_cold_wcs | 0.493 | 0.100 |
