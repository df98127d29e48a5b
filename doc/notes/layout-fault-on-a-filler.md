# Layout fault on a filler slot

## Failure

After the DAC's base went from 16 to 6 units, `signoff run signoff/core.toml` passed DRC, LVS, extraction and the match row, but the planted fault dac_unit_open was not caught: "no item of lvs went from pass to fail". The patch left out the drain via of the unit in the bottom-left corner of the active array, and with 37 units in the 7 by 7 grid that slot now holds a filler tied to vss. The missing via then opened nothing.

## Fix

The patch now leaves out the drain via of the first unit that the script places in the active array (the lowest row, from the left), whatever the unit counts are, so it always opens a real unit. LVS fails on it again (`signoff run signoff/core.toml --only faults`, 1 of 1 caught).

## The circuit faults after the resize

In the same sign-off run the transformer_coupling fault could not be planted: its patch carried the old first line of `circuits/gain_stage.sp` (Ls 325 pH, primary 3.2 nH) as context, and patch rejected it, which signoff counts as an error, not a catch. The swapped_comparator patch still applied, 11 lines off. Both patches were written again from the resized files, and all four apply with no offset.
