# The IP macro

The macro puts the seven drawn blocks and the routed calibration logic into one cell, `macro`, with one GDS and one LEF. `layout/macro.tcl` reads each block's GDS and the flow's `6_final.gds` as they were written (`gds readonly true`, so the rppd resistors keep their EXTBlock), places them, and draws straight straps between their LEF pins. It has no router. `make macro` builds it after the blocks and `make logic-gds`, and `make macro-pex` writes its post-layout netlists. The schematic `circuits/macro.sp` wires the blocks as the analog top does, without the coils and the transformer, and holds the logic as `circuits/sar_cal_gates.sp`, which `flow/gates.tcl` writes from the flow's final netlist (design note "Logic views for the macro").

![Macro layout](../macro-layout.png)

## Floor plan

The gain path runs up the axis x = 0 (the macro's x = 102 um): the gain stage turned upside down at the south edge, so that the transformer's pins lie right under it, then the core turned upside down with its trunks' ends toward the cascodes and its DAC array on top, then a channel for the ladder's pins and the DAC outputs, then the input network with its pins down. The bias DAC sits above the input network with VB dropping straight onto C_VB, and the gm sensor beside it to the west. The comparator sits on the sensor's feed plates, and the logic interface and the logic close the north end inside a p+ substrate ring.

| Cell | Origin in the layout (um) | Orientation |
|---|---|---|
| gain_stage | (0, 40.38) | mirrored in y |
| core | (0, 90.0) | mirrored in y |
| input_network | (0, 180.3) | mirrored in y |
| bias_dac | (-10.0, 229.0) | as drawn |
| gm_sensor | (-48.7, 271.5) | as drawn |
| strongarm | (-48.7, 358.5) | turned 180 degrees |
| logic_io | (-35.0, 378.67) | as drawn |
| sar_cal (the flow's) | (-70.0, 406.6) | as drawn |

Side p's coil pins are on the west edge and side n's on the east, each strap its side's mirror image. The outline is 204 by 549 um, set by the logic's 140 um die and the corridors beside the sensor and the DAC. The logic's 18 pins sit on its south edge, each on the Metal2 track nearest the matching pin of the interface plus 35 um (`flow/pins.tcl`), so the logic's nets go straight up with a jog of at most 0.24 um. Every other net out of the interface takes its own Metal3 track in a channel of 31 tracks above it, to the east edge (the logic pins) or down to the analog blocks.

## Routes

The capacitances below are the macro's post-layout netlist less what the blocks' own netlists hold on the same nets (make macro-pex on the committed layout).

| Net, per side | Wiring | Route (fF) | With the blocks' own (fF) |
|---|---|---|---|
| gp, gn | Metal3 out of the spine, a stack to TopMetal2, 2 um of TopMetal2 to the edge | 8.47, 8.21 | 39.93, 39.67 |
| dp, dn | TopMetal1 3.2 um over each trunk, on down onto the cascodes' source buses | 12.52, 12.51 | 170.80, 170.76 |
| sp, sn | TopMetal1 and TopMetal2 2.7 um over each trunk, a 14 um TopMetal2 strap to the edge | 24.19, 23.97 | 95.97, 95.74 |
| xdp, xdn | TopMetal1 out of the cascodes' sides, TopMetal2 6.5 um down to the south edge | 3.72, 3.72 | 62.40, 63.03 |
| inp, mp, xp (and n) | TopMetal2 tracks 3 um wide from the input network's pins to the edge | 3.59, 3.35, 6.94 to vss, with 3.16 from inp to mp and 4.58 from mp to xp | |
| vb | Metal3 from the DAC's column onto C_VB's plate | 4.71 | 38.61 |
| vs | Metal5 and Metal4, 0.8 um, round the west corridor to the core | 48.06 | 176.97 |

The gate nets meet the budget of 30 to 40 fF a side for the core and macro together, and agree within 0.26 fF. The drains and sources agree within 0.22 fF. The trunks are rated for code 31 at IREF 55 uA and 105 C, and the drop from the cascode gates' VDD tie to the Ls pins is 2.80 mV (side p) and 2.85 mV (side n) at 8.6 mA, both computed in the design note "Core layout", section "Trunks in the macro". The least headroom over the seeds, which the benches give without that drop, is 76.3 mV at ss_hot_bcs (the run on 3dd0f19 below), so 73.4 mV is left with it.

## Route loads in the analog top

`layout/route_caps.tcl` writes the section of `circuits/inabsorb_analog.sp` between its markers from the macro's netlist, by net name: for every top-level net, the macro's capacitance less the blocks' own on the ports that it joins, a coupling of more than 0.5 fF to another top-level net as its own capacitor, and the rest to vss. Where the macro's metal shields some of a block's own capacitance to vss from a net that then couples to another route, as the TopMetal1 bars over the core's trunks do on dp and dn, the part to vss comes out below zero (-0.16 and -0.24 fF) and is written as it is, while the net's whole addition stays positive. The grounded capacitors keep the names `Cwire_NET`.

The estimated loads had stood partly for wiring that the macro does not hold. The input pad's route to INP and the first coil (30 fF a side) and the secondary's route to the output pads (20 fF) lie outside the macro in the application, so they stay in the analog top as `Cpad_*`, beside the macro's own routes. The first run without them missed s11_to_40g at three corners (-9.53 dB at tt, -8.83 dB at ss_hot_bcs, -9.02 dB at ss_cold_hv), because the ladder's pin shunt had been sized with that capacitance beside it. L_in1 at 230, 200 and 170 pH brought tt only to -10.08, -10.58 and -10.64 dB. With the pad routes the row holds at every corner (-11.40 to -13.67 dB, model bench at the five corners).

The model reads each net's load from the analog top. A coupling to another route counts to ground, and one to the other side's net counts twice, because the differential signal holds that net opposite. The couplings across L_in1 (inp to mp) and across L_in2 and L_zl (mp to xp) are model elements of their own (cbridge1, cbridge2), the drain-to-source route adds to cds, and the source routes to cs. With the loads read as ground capacitors only, model_s11 missed at every corner (0.047 to 0.051 against 0.035) and model_gain at ss_hot (0.548 dB against 0.5). With the couplings modelled, model_s11 is 0.0229 to 0.0247 and model_gain 0.295 to 0.460 dB at the five corners (`signoff run signoff/inabsorb.toml --only spec,goals` on 3dd0f19).

## Noise figure on the extracted routes

On the macro's route loads every whole-circuit row holds at the five corners but one (`signoff run signoff/inabsorb.toml --only spec,goals` on 3dd0f19, 33 of 34 rows and every goal). The noise figure at 8 GHz rose by 0.13 to 0.17 dB at every corner, to 7.08 dB at ss_hot against 7 dB (6.91 dB on the estimates), and the row stands in `signoff/pending`. Most of the rise comes from the gates: their estimated route was 30 fF a side and the drawn one is 8.5 fF, and the gate coil was sized with the 30 fF beside the pair's input. The noise bench at ss_hot gave:

| Change from 3dd0f19 | NF at ss_hot (dB) |
|---|---|
| none | 7.080 |
| gate route back to 30 fF | 6.970 |
| L_g 580, 620, 660, 700, 740, 800 pH | 7.049, 7.024, 7.001, 6.981, 6.964, 6.945 |
| L_g 720 pH with L_zl 650 pH, 720 with 600, 800 with 600 | 7.058, 7.143, 7.113 |
| pad route 22 fF in place of 30 fF | 7.086 |
| mp-to-xp coupling taken to ground at both ends | 7.094 |
| drain couplings 30% lower | 7.063 |
| source routes removed | 7.074 |

A longer gate coil lowers the noise figure but raises the gain most at the cold corners. At 700 pH the noise figure holds (6.981 dB) and the gain spread over corners and mismatch reaches 2.54 dB against 2.5 (sparam bench at the five corners with 10 seeds: 10.608 to 13.148 dB), with s11_ultra at -10.32 dB at ss_hot_bcs. A shorter L_zl, which pulls the spread in, adds R_zl's noise. The gate load itself is the lever: a shunt capacitor of about 20 fF at each gate, a MIM beside the gate strap, should restore the estimate's operating point (6.97 dB in the table's second row), which had a spread of 2.38 dB. An ideal 20 fF from each gate to VSS in the analog top (sparam bench at the five corners with 10 seeds and the noise bench at the five corners, on a scratch copy of 2385c5f) gave 6.978 dB at ss_hot, a spread over corners and mismatch of 2.46 dB (10.17 to 12.63 dB), s11_band of -15.4 dB and s11_ultra of -11.2 dB at the worst corner. It was not built. The analog top was re-centred on these routes instead, with L_zl at 975 pH and the primary tuned above the band, for 6.61 dB at ss_hot and a spread of 1.90 dB (design note "Margins on the macro's routes").

## Sign-off

`signoff/macro.toml` holds the macro's DRC, LVS, extraction and LEF, the check that the committed gate-level subcircuit is the one that the flow gives, and the fault `crossed_code_bits`, which crosses code bits 3 and 4 between the interface and the DAC in the straps. That fault passes every block's own configuration and fails the macro's LVS. Its own rows read the route table's budgets from the macro's post-layout netlist (`benches/macro_routes.tcl`): the gates' wiring within 30 to 40 fF a side and the two sides of the gates, the sources and the primary's ends within 2 fF of each other (0.26, 0.23 and 0.64 fF).

Two rows that belong to the macro sit in `signoff/inabsorb.toml`, because an analog configuration's benches must simulate their own cell's extraction, while these do not:

- macro_function_tt runs `benches/macro_chain.sp`: the analog part of the macro's post-layout netlist (`build/pex/macro_analog.spice`, which `layout/pex.tcl` writes without the standard cells), the coils, the transformer and the pad routes around its pins, and the logic in Icarus through d_cosim on the 18 interface nets. The standard cells as transistors would cost that run 20 to 30 CPU minutes. At tt on the committed layout, before the pad routes, it gave DONE at 711.5 ns, code 11 and 10.81 dB in 94 s of CPU.
- gate_level runs the flow's final netlist in Icarus on the kit's cell models, a reset from an unknown power-up and one search, and counts failed checks and unknown outputs (design note "Logic views for the macro").

## Design failures on the way

- The first LVS left the comparator's and the DAC's wells off VDD. The interface's VDD is a 0.44 um tie along the top of its row, and the comparator's strap had landed on a PMOS source finger at the row's west end. The strap now lands on the tie. Each of the DAC's and the interface's VDD stacks onto the bars had a Metal4 strap of 1 to 1.4 um, too narrow for a TopVia1 cut inside TopMetal1's enclosure, so Magic wrote no cut. Every stack onto a bar is now 2 um tall.
- `layout/pex.tcl` could not tell the two halves of the comparator's latch apart, because in the macro its ports are inner nets, which only the ports of the top cell had anchored. The macro labels every net between blocks, and the writer starts from every net that the top cell names, not only its ports. The blocks' netlists are byte for byte as before.
- With 3.2 um source bars the gate nets came to 40.61 and 40.35 fF, over the 40 fF budget, because each source bar hung 0.14 um over its gate spine. The bars are 2.7 um, 0.36 um clear of the spines, and the gates are at 39.93 and 39.67 fF.
