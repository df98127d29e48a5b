# Coil model missing from the block schematics

## Failure

The first chain run through signoff stopped before simulating, with "the schematic of input_network has no .subckt coil, which input_network uses". The coil and transformer models were given only through `[spice] include`.

## Cause

signoff builds each listed cell from its own schematic file, and a subcircuit that a cell uses must come from that file, another listed cell or the kit. A model given in `[spice] include` reaches the simulation header but does not count for that.

## Fix

`input_network.sp` includes `coil.sp`, and `gain_stage.sp` includes `coil.sp` and `transformer.sp`, so each schematic stands alone. The models are still listed in `[spice] include`, where an extracted netlist will need them once a block is drawn. ngspice then warns that the second definition of each is ignored, which is harmless because both come from the same file.

Since every block is drawn, the coils and the transformer sit in the analog top `inabsorb_analog.sp` instead, which is no listed cell, and no block schematic uses them. Their models reach every deck through `[spice] include`, and the block schematics no longer include them.
