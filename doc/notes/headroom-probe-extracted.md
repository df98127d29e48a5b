# Headroom probe on the extracted core

The first sparam run on the extracted core stopped at every corner with `no such device or model name n.xdut.xcore.xm1a_1.nsg13_lv_nmos`. The headroom figure printed VDS and VDSAT of fixed instance names, and the extraction renames every device of the core (X0, X1 and so on) and splits each unit into its fingers.

The bench now finds the core's devices in the netlist that signoff hands it (`$SIGNOFF_NETLIST`), by their drain, gate and source nets, either way round because Magic may swap drain and source. Devices outside the core keep their schematic names. `tests/bench.test` covers a found device, a swapped one, a device outside the core and the full list.
