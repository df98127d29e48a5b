# Configurations, make targets and folders

`signoff/inabsorb.toml` signs off the whole circuit. Each drawn block also has a configuration of its own, which holds its DRC, LVS, extraction, LEF abstract and one row on the block alone:

| Configuration | Its own row |
|---|---|
| `signoff/core.toml` | pair-to-replica gm ratio within ±4% at 3σ over 10 seeds, and the open-DAC-unit fault |
| `signoff/input_network.toml` | capacitance that the network adds at each coil port (at most 10 fF, the two within 2 fF) and at VB (at most 1.2 pF in all), and each lossy shunt's series capacitance and resistance at 8 and 40 GHz within 15% of its sizing, the sides within 1% and each shunt port's wiring within 5% of its shunt |
| `signoff/gain_stage.toml` | capacitance across the primary at 8 GHz within 10% of the tank's 77.7 fF |
| `signoff/bias_dac.toml` | Mb's current rises at every step of the code over 10 seeds |
| `signoff/gm_sensor.toml` | mirror ratio error within ±3% at 3σ over 10 seeds |
| `signoff/strongarm.toml` | input offset within ±6 mV at 3σ over 10 seeds |
| `signoff/logic_io.toml` | every output within 10% of its rail 2 ns after its input edge |
| `signoff/mixer.toml` | the drawn mixer's conversion gain alone into 100 ohm with its lumped transformer, balun and coils at least −12 dB, and the swapped-unit-gate fault. The whole circuit's configuration still runs the mixer from its schematic (design note "Mixer layout") |
| `signoff/macro.toml` | the gates' wiring within 30 to 40 fF a side and the two sides of the gates, the sources and the primary's ends within 2 fF of each other, beside the macro's DRC, LVS over every net between the blocks and the logic, extraction, LEF, the committed gate-level subcircuit against the built one, and the crossed-code-bits fault. The macro's function row and the gate-level run sit in `signoff/inabsorb.toml` (design note "The IP macro") |

Each row holds at the five corners.

## Make targets

`make chain` and `make test` are the two everyday commands. Every target that simulates first builds what its runs load, so it works on a fresh clone. `make test` runs the builds and the measurement tests side by side on `JOBS` jobs (the machine's cores unless set), then the configurations that plant faults one at a time, because a planted fault copies the build folder, and then the whole circuit's configuration beside the other blocks' configurations. Each configuration's log is kept in `build/logs/` and printed when it ends. The other targets are:

| Target | What it does |
|---|---|
| `make layout` | draws every block into `build/layout/BLOCK.gds`, with its LEF abstract `BLOCK.lef` |
| `make pex` | builds, in order, each drawn block's GDS, Magic's netlist of it and its post-layout netlist `build/pex/BLOCK.spice` |
| `make macro` | the IP macro `build/layout/macro.gds` and its LEF from the drawn blocks and the logic's GDS |
| `make macro-pex` | Magic's netlist of the macro, its post-layout netlist `build/pex/macro.spice` and the analog part without the standard cells, `build/pex/macro_analog.spice` |
| `make layout-png` | the layout plots `doc/core-layout.png`, `doc/blocks-layout.png` and `doc/macro-layout.png` from the built GDS |
| `make model`, `make rtl` | compile the Verilog-A model with OpenVAF and the logic with Icarus |
| `make logic`, `make flow` | the logic's testbench and reset test, and the routing and slacks of the stock OpenROAD flow's build in `build/flow` |
| `make logic-gds` | the logic's final GDS and netlist from the stock flow in `build/flow`, for the macro |
| `make logic-gates` | the gate-level subcircuit `build/macro/sar_cal_gates.sp` of that netlist, of which `circuits/sar_cal_gates.sp` is the committed copy |
| `make unit` | the measurement tests alone |
| `make sweep` | the kit's gm/Id and fT sweep |
| `make record-drift`, `record-mismatch`, `record-range`, `record-replica`, `record-calibration-card`, `record-driver-load`, `record-model` | the records too long for CI (held code, 50 seeds, IREF at ±10%, static search, RF card, driver load, model from 0.1 to 30 GHz) |
| `make record-views` | the noise figure and the supply power on the schematic view at the five corners |
| `make record-clock` | the calibration at both ends of the verified CLK range at the five corners |
| `make record-p1db` | the transistors' input 1 dB compression at 8 GHz at tt and ss_hot beside the model's, failing if they differ by more than 1 dB |
| `make record-im3` | the three mixing-product cases behind the mixer on the transistor amplifier, code held, at tt with each LO phase loaded in turn and at ss_hot with phase n, one run folder for each case and input (`IM3_SETS` lists each corner, phase and its jobs), the absorptive input's folder also running the zero-reflection termination, and `records/im3_table.tcl` printing each case against it |
| `make record-im3-trace` | at tt, which lines at the amplifier's pins make each case's product on the transistors: the mixer run with the pins traced, then the held amplifier alone driven with the traced lines, every line, the IF and product alone, and every line but one of the three strongest (`records/im3_trace.tcl` prints the table) |
| `make record-track` | tracking at every corner from the code found at the far end of temperature, 12 updates of the logic built at an 8-cycle interval, and the gain at the code reached, one run folder a corner, all at once |
| `make record-track-tone` | an 8 GHz tone at -30 dBm across the first tracking update after the search at tt, the logic built at an 8-cycle interval and the pair on the RF card: the largest step of the output's amplitude in windows of 1 ns against its level before the update, and VB's movement at the sensor's edges and over the update |
| `make record-cost` | a whole `signoff run` of the whole circuit, with the CPU time of every run and every figure compared with the run before the cost cuts, which the drawn blocks have since moved |
| `make datasheet-plots` | the datasheet's curves from the last `signoff run` (needs matplotlib, given as `PLOT_PYTHON`) |

## Folders

| Folder | Holds |
|---|---|
| `circuits/` | one block a file, the mixer's lumped parts around its drawn cell in `mixer_top.sp`, the analog top `inabsorb_analog.sp`, the top with the logic `inabsorb.sp`, the coil and transformer models, and the logic's gate-level subcircuit `sar_cal_gates.sp`, generated by `flow/gates.tcl` |
| `rtl/`, `flow/` | the calibration logic with its testbench, reset test and gate-level testbench, and its OpenROAD flow with the pin placement and the gate-level subcircuit's generator |
| `model/` | the Verilog-A model |
| `layout/` | the Magic Tcl script of every drawn block and of the macro, their shared drawing helpers, the EXTBlock step for rppd resistors (with nSD for rhigh), `pex.tcl`, which writes the post-layout netlists, and `route_caps.tcl`, which writes the analog top's route loads from the macro's |
| `benches/` | what signoff runs: the block and chain decks, the chain's post and CPU reader, the command benches and the measurement library in `benches/lib/` |
| `records/` | the scripts of the records too long for CI (the replica sweep, the range table, the device sweep, the calibration card, the im3 table and the cost record), and in `records/lib/` the readers that only they use |
| `tests/` | tcltest tests of the measurement code, the records' readers and the make targets, with their inputs in `tests/cases/` |
| `signoff/` | the whole circuit's configuration and each block's, the locked limits, the blocks' corners and the list of open items |
| `doc/` | the datasheet and its curves, the design review table, the design notes and the plotting scripts |
