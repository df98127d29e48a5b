# Core layout: free slots on sp, sn and r2s

## Failure

The floor plan drawn for 8 units of R1 and 32 of R2 put every row's units on one grid of 9 columns. A row with fewer units kept free slots, and each free slot held a filler unit shorted to its row's source rail. With 35 units a side there was one such filler on the centre line of the innermost pair row of each half, on sp or sn, and one at each end of the outer R2 rows, on r2s. With R2 at 48 units the same plan gave an R2 row of 6 with three free slots.

## Cause

Extraction keeps a shorted dummy as a device. In `build/extracted/core.spice` (from `signoff extract signoff/core.toml core`) the shorted dummies come out with `as=0 ps=0`, and one DAC filler carries `as=0.58668n ps=3.20459m`, far more diffusion than it has. Where as or ad is zero the SG13G2 subcircuits compute their own junction areas, so a dummy on sp, sn or r2s would hang a junction on that net whose size follows the extractor's bookkeeping rather than the drawing. On vss both ends of that junction are on vss, so it does nothing.

The free slots themselves come from parity. A row that is symmetric about the centre column of 9 must hold an odd number of units, and four pair rows of odd counts cannot add up to 35, nor three R2 rows to 24.

## Fix

Every row is now centred on the array's centre line, half a slot over where its count is even, and is filled with dummies from its last unit out to the edge. Every dummy then sits at a row end, where its Metal1 bar runs on to the substrate ring. The extracted netlist holds 124 dummy devices in the pair and replica array, each with all four terminals on vss, and the centroids of R1, R2 and Mb stay on the centre (see the core layout note).
