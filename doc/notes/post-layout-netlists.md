# Post-layout netlists

Every bench simulates each drawn block from `build/pex/BLOCK.spice`, which `layout/pex.tcl` writes from Magic's netlist (`signoff extract`) so that every drawn device instance is one device. Magic's netlist lists every finger as a device and keeps every dummy. The kit's RF card gives each instance one 40 ohm gate contact and scales its substrate resistance and outer fringe with the instance's fingers, so a 10-finger cascode simulated as ten one-finger devices has a tenth of the gate and substrate resistance that the card gives the device as drawn. The card also draws length and width mismatch once per instance, which is why separate instances are never joined.

`make pex` builds, for each block, the GDS, Magic's netlist in `build/pex/magic/` and the written netlist, in that order. Every `extracted` key names the written file through the variable `pex`, so `-D pex=` runs any configuration on Magic's netlist instead (the pex rule itself extracts that way).

## How the writer groups the fingers

Every layout script draws each device in a subcell of its own, so the writer takes the instances from a hierarchical extraction of the GDS by Magic (`build/pex/hierarchy/BLOCK/`). Magic's flat netlist and the hierarchy name the internal nets differently, so the nets are paired first. The ports carry the same names in both. After that, each group of layout devices that share their nets and size is paired with the one group of Magic's fingers that has the same size, the same number of fingers and nets that agree with every pair found so far. This repeats until every group is placed. Where a group of Magic's fingers holds more than one drawn instance (the 35 units of each pair side, for example), each instance takes the fingers whose junction areas match its own, drain side first.

The fingers of an instance become one device with `ng` set to their number. The width and the junction areas and perimeters are sums, and a finger that Magic lists with drain and source swapped adds its areas to the other side. The instance's drain is the drain of its first finger in the layout's own subcell. Every other parameter is copied unchanged, `pre_layout=0` and `rfmode=1` among them. Devices whose terminals all share one net are left out, whatever their kind, and every capacitor of Magic's netlist is kept.

The writer compares no nets with the schematic, which is LVS's job. It stops on a line that it cannot parse, on a finger drawn outside any device cell, and on a finger or instance that it cannot place. `tests/pex.test` covers both orientations, a ten-finger RF device, two instances on the same nets, two instances of different sizes on the same nets, dummies of every kind, a garbled line, a stray finger, a finger in the top cell and a missing netlist.

| Block | MOS devices in Magic's netlist | of them with every terminal on one net | devices written |
|---|---|---|---|
| core | 469 | 168 | 169 |
| input network | 0 | 0 | 0 |
| gain stage | 20 | 0 | 2 |
| bias DAC | 118 | 2 | 34 |
| gm sensor | 137 | 16 | 99 |
| comparator | 62 | 8 | 39 |
| logic interface | 114 | 0 | 60 |
| all | 920 | 194 | 403 |

The two dummy resistors at the ends of R_zl are left out as well.

## Faults met on the way

**The comparator's input pair was drawn twice.** The StrongARM script draws one half and then the same code turned 180 degrees for the other half. The pair row is symmetric about the centre, and it was placed in both passes, so the GDS held two copies of the row exactly on top of each other. Magic's flat netlist merged them and showed 18 fingers, while the hierarchy showed 36, and the writer found no group of Magic's fingers for them. The row is now placed in the first pass only. The flattened GDS is the same as before on every layer (an XOR of each layer in KLayout was empty), so DRC, LVS and the extraction did not move.

**Magic puts a whole net's area on one finger where drain and source share it.** The comparator's end dummies sit on the tail with drain, source and gate, and their body at vdd. Magic's flat netlist gives one of them `as=9.11p` and the other `as=0`, where the hierarchy gives each finger its own diffusion. Junction areas therefore decide only between instances of one group, and a group of one instance takes all its fingers.

**signoff extract writes no netlist for a layout that fails its match.** The core's planted open DAC unit must fail lvs, so its build cannot go through `make pex`. Its fault build stays `make layout`, and the layout rule removes both netlists of the block it redraws, so no netlist of an older GDS can be simulated in the fault's copy. The swapped comparator, whose layout still matches its patched schematic, builds with `make rtl pex`.

## DC check

`tests/pex_dc.test` (run by `make test`) holds every port of each block at its own voltage at tt and compares the port currents on Magic's netlist and on the written one. On the committed layouts every current above 100 nA agrees in all six digits that ngspice prints. Gate-only ports (a few hundred pA of tunnelling current) differ by up to 1.3%, because the compact model splits gate leakage by finger, so a port under 100 nA is held to 100 pA instead of 0.1% of its own current.

## What moved

A calibrated sparam run at tt on the landed sizes gave code 11, 12.22 dB at 8 GHz and an s11_band of −17.86 dB on the written netlists, against 11.91 dB and −22.6 dB on Magic's, and took 38.9 CPU seconds against about 108 (`signoff sim signoff/inabsorb.toml sparam --corner tt --samples 0`, the bench's own CPU record). The RF rows moved as the plan expected from the cascode's card terms, and stability did not survive the change (design note "Stability on the post-layout netlist").
