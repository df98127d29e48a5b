# Sign-off's preparation on the macro's netlist

## Failure

`signoff run signoff/inabsorb.toml` on 21e9881, alone on the machine, spent 331 s on one thread before it made its first run folder, out of 1229 s for the whole spec check. `signoff sim` of the logic bench started its run within 5 s, and `signoff sim` of the macro's function deck (`benches/macro_chain.sp`) showed the same wait, so the time goes to the tool's reading of that deck. Stack samples of the waiting process showed it in regular-expression searches over the text of `build/pex/macro_analog.spice`, which the deck includes. That netlist held 13310 lines: 460 devices, 11668 capacitors on 5079 pairs of nets, and 1176 resistors of 1e15 ohm that the extraction puts to ground from floating nets.

With only the parallel capacitors merged (6721 lines) the wait fell to 86 s, so it grows about as the square of the netlist's length. The macro's function row gave 11.338 dB at code 11 with DONE at 711.5 ns on both netlists.

## Fix

`layout/pex.tcl` now writes the analog part of the macro with every net that only capacitors reach (no device terminal, no other resistor and no port) eliminated from the capacitance matrix. The step is the exact star-mesh reduction (a net with capacitors C_k to its neighbours becomes C_i C_j / ΣC_k between each pair of them), so the matrix that remains is the Schur complement of the floating nets, and the nets' 1e15 ohm resistors go with them. Parallel capacitors are then merged. The 1176 floating nets, in 156 clusters of up to 349 nets, reduce to 1427 capacitors in all, and the file to 1895 lines. The matrix on the 127 kept nets equals the Schur complement of the old one to the printed eight digits, and `build/pex/macro.spice`, which the route loads and the macro's rows read, is unchanged.

On the reduced netlist `signoff sim signoff/inabsorb.toml macro_chain --corner tt` waited 9 s before its run and gave 11.338 dB at code 11 with DONE at 711.5 ns, and the run's ngspice took 125.8 s of CPU. Tests in `tests/pex.test` cover the two- and three-neighbour stars, a chain of two floating nets, merged parallel capacitors in both node orders, nets kept for a device or a resistor, and a garbled capacitor line.
