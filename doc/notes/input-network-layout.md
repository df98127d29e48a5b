# Input network layout

The input network is drawn by `layout/input_network.tcl` (`make build/layout/input_network.gds`, which also runs `layout/extblock.py` for the rppd bodies) and signed off on its own by `signoff/input_network.toml`. It holds both R_zl (rppd, 10 um wide and 1.6 um long, drawn with `bar 0`) and C_vb (cap_cmim 26 um square, drawn with `guard 0`). The block is 31.08 by 36.39 um (1135.1 um²).

The four resistor bodies sit in one row across the top of the block: a dummy 2 um wide, R_zlp, R_zln and another dummy, all 1.6 um long and 1 um apart. R_zlp and R_zln are mirror images about the centre line, and each has a dummy beside its outer edge, so both see the same neighbours. Each dummy has both heads tied together and to the substrate ring on Metal1. LVS drops them as shorted devices on vss, so the schematic needed no change.

The upper head of each R_zl carries a strap of Metal2 to Metal5 over its whole width, 2 um tall, with a TopMetal1 pad on its middle that runs straight up to the port at the top edge. The two lower heads share one such strap across the centre line, which is vb. Its TopMetal1 runs down the centre line onto the top plate of C_vb below, and on down to the vb port at the bottom edge. The bottom plate of C_vb reaches the ring on both sides through Metal1 to Metal5 stacks.

| Port | Metal | Where |
|---|---|---|
| xp, xn | TopMetal1 | top edge, above the middle of R_zlp and R_zln, mirror images |
| vb | TopMetal1 | bottom edge, on the centre line |
| vss | Metal1 | the substrate ring, labelled on its left side |

The full-width head straps keep the metal in series with each R_zl well under 0.1 ohm. With the generator's head bars alone (Metal1 and Metal2, 0.3 um tall) the spread from a 2 um feed and the run along the shared vb bar came to about 0.6 ohm a side, computed from the kit's sheet resistances, 1.2% of R_zl, which no bench would see because the extraction is capacitance only. The straps cost 1.4 fF at each coil port.

## Capacitance rows

The network_cap bench holds xp, xn and vb at 0.75 V and drives 1 V of AC on one node at a time, with the other two at AC ground, and takes C = Im(I)/ω. It sweeps 1 to 8 GHz in 1 GHz steps, because ngspice 45 gives a single point for `lin 2`. The coil ports are judged at 8 GHz and VB at 1 GHz, and in the extracted runs the two frequencies agree to the printed digits at the ports and within 0.01 fF at VB.

The schematic alone (`signoff sim signoff/input_network.toml network_cap --schematic`) gives the rppd card's own capacitance at the ports and the MIM at VB. The extracted block (`signoff run signoff/input_network.toml`, which ends SIGNOFF PASS) gives:

| Corner | Port, schematic (fF) | Port, extracted (fF) | Port mismatch (fF) | VB, schematic (fF) | VB, extracted (fF) |
|---|---|---|---|---|---|
| tt | 1.229 | 7.125 | 0 | 1020.6 | 1038.8 |
| ss_hot | 1.255 | 7.151 | 0 | 1122.4 | 1140.6 |
| ss_hot_bcs | 1.227 | 7.123 | 0 | 919.5 | 937.6 |
| ss_cold_hv | 1.201 | 7.097 | 0 | 918.9 | 937.1 |
| ff_cold_wcs | 1.232 | 7.128 | 0 | 1121.8 | 1139.9 |

The drawn network adds 5.90 fF at each coil port and 18.2 fF at VB at every corner. The port rows allow 11.2 fF, the least schematic figure (1.20 fF) plus the 10 fF budget, and the match row 2 fF. The VB row allows 1200 fF, which the wcs corners meet with 59 fF to spare. The two coil ports are equal to the printed digits, because the two sides are exact mirror images.

The largest extracted parts (`signoff extract signoff/input_network.toml input_network`, 31.7 fF of wiring in all) are:

| Between | fF |
|---|---|
| xp and vss, xn and vss | 3.49 |
| xp and vb, xn and vb | 1.45 |
| xp and xn | 0.42 |
| vb and vss, besides C_vb | 14.15 |

Magic gives each resistor body a node of its own, which floats in the netlist and carries about 0.7 fF of coupling to each end of its resistor and 1.5 fF to vss. The kit's rppd card already holds the body's capacitance, so that part is counted through the card.

## Design runs that failed

| Run | Failure | Cause | Fix |
|---|---|---|---|
| First bench run | No figure, "an AC sweep did not give its two points" | `ac lin 2 1e9 8e9` gives a single point in ngspice 45 | The sweep is `lin 8`, with 1 and 8 GHz on its grid |
| First signoff run of the rows | SIGNOFF ERROR, the deck never uses {vdd} | The network has no supply, and every corner sets one | Each row says so in its `reason` |

DRC, LVS and extraction passed on the first GDS.

## CPU time

A full `taskset -c 6,7 signoff run signoff/input_network.toml` (DRC, LVS, extraction, LEF and four rows at five corners) took 39 s of CPU and 28 s of wall time.
