# Driver capacitance shorted the chain's tone

## Failure

The first chain run at tt (`signoff sim signoff/inabsorb.toml chain --corner tt`, on the schematic) calibrated to code 10000 and raised DONE at 761.5 ns, but printed a gain of -6.7 dB, where the AC runs of the same circuit give about 9 dB.

## Cause

The bench put the driver's 5 pF per side from INP and INN to VSS. At 8 GHz 5 pF is 4 ohm, so the two capacitors shunted almost all of the tone away from the 50 ohm input of each side. The 5 pF is there to load VB while the search settles, because the driver's capacitance reaches VB through R_zl and L_zl.

## Fix

The 5 pF now sits at the driver's own terminals, behind its 50 ohm per side, which is where a driver with that source resistance has it. VB still charges the full 5 pF per side, now through 50 ohm more, so the settling load is no lighter, and the differential tone comes from a true 100 ohm source.

The datasheet's pin table and operating conditions give the driver's 5 pF per side at the same place, behind its 50 ohm, because at the pins it would shunt the input of any user's circuit as it shunted the bench's.
