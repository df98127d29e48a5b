# Match bench: false operating point at ss_cold

## Failure

The first match bench ran at tt, ss_hot and ff_cold, but at ss_cold (`signoff sim signoff/core.toml match --corner ss_cold --samples 0`) it printed no figure. Its own check reported a gm that was not positive. The sweep's gate node sat at 1.6e11 V, and the pair's drain currents were −0.95 uA.

## Cause

The gate node is driven only by the 0.462 mA source into Mb, which is diode-connected. At −40 C ngspice's operating point settled on a false solution where the current flowed into gmin at a huge voltage, and the sweep continued from it.

## Fix

`.nodeset v(g)=0.75` starts the operating point near the diode voltage, and the four corners then gave gate voltages of 0.685 to 0.791 V. The bench also solves with `reltol=1e-6`, because its central difference takes about 0.1 mA out of 7 mA. It still prints no figure unless the sweep gives its three points and every gm and the gate step are positive.
