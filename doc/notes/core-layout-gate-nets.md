# Core layout: gate nets up with the larger replicas

## Failure

With R1 at 12 units and R2 at 48, and the rails still 0.45 um from the gate lines, the gate nets extracted to 33.03 fF each (`signoff extract signoff/core.toml core`), against 32.68 fF with 8 and 32 replica units.

## Cause

Most of the rise is coupling to vss, from 9.76 to 10.48 fF. The replica band between the two halves grew from three rows a half to four, so each gate spine runs 5.8 um further across it, and the rows' dummies now sit at the row ends, next to the gate lines' runs out to the spines.

## Fix

The rails were moved further from the gate lines. Copies of the script with other gaps, each extracted with `signoff extract signoff/core.toml core`, gave:

| Gap (um) | Source rail (um) | Drain rail (um) | gp, gn (fF) | dp, dn (fF) |
|---|---|---|---|---|
| 0.45 | 0.82 | 0.63 | 33.03 | 77.6 |
| 0.5 | 0.79 | 0.56 | 31.86 | 76.8 |
| 0.55 | 0.76 | 0.50 | 30.93 | 76.0 |
| 0.6 | 0.72 | 0.43 | 30.17 | 75.4 |
| 0.65 | 0.69 | 0.36 | 29.57 | 74.9 |

Every gap keeps two Via1 cuts on each source strip and one on each drain strip (1260 cuts in the whole core at every gap). We took 0.6 um, where a drain rail carries at most 1.3 mA per um of Metal2 and Metal3 at ss_hot and the gate nets are 30.17 fF. At 0.65 um the drain rail would be down to 0.36 um for 2 % less gate capacitance. DRC, LVS and extraction pass at 0.6 um.
