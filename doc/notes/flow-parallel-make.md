# The stock flow under a parallel make

## Failure

`make -j 8 unit rtl pex model macro-pex logic-gates` on a clean tree stopped in the logic's flow after 20 s, with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". `flow/flow.tcl` runs the stock flow's makefile with its own `make`, and the parent make's `-j` reached it through `MAKEFLAGS`. The stock makefile expects its steps one after another and breaks when it runs them side by side.

## Fix

`flow/flow.tcl` clears `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL` before it starts the flow, as the make tests already do for their own runs of make. The flow then runs its steps in order under any parent, with its own `NUM_CORES` of 2, and the same command on a clean tree built every target in 221 s with 684 of 684 measurement tests passing. The gate-level subcircuit of that build equals the committed `circuits/sar_cal_gates.sp`.
