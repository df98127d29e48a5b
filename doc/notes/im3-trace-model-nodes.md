# Trace decks that saved the model's nodes

## Failure

`make record-im3-trace` on 76a5bfb stopped after its first step. ngspice reported "Error" on each of the three decks of the pins (`im3_trace_caseN_pins.sp`), because their control block saved `v(namplifier#ip)`, `v(namplifier#sp)`, `v(namplifier#in_)` and `v(namplifier#sn)` and measured the extremes of each side's vgs from them. Those are the model's pair nodes. The trace runs on the transistors, whose decks hold no instance `namplifier`, so the vectors were missing and every vgs measure failed. The target then stopped on the missing figures, as it should.

The model's vgs extremes were added to the im3 bench's `case_control` on 004a90d, with the model's pair law, as the default of its output argument (1, the model). The record of the transistors passes 2 and so never saved them, but both steps of the trace called `case_control` with the default, and the trace had last run on 44a93ad, before that change.

## Fix

Both steps of the trace in `benches/im3.tcl` now pass 2, the transistors: the output is projected and the model's pair is not saved. The comment of `case_control` gives what each of its values means. The target was run again on the same tree with the fix (design note "Mixing-product cases behind the mixer", section "Lines that make each product").
