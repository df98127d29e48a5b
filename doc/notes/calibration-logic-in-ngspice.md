# Calibration logic in ngspice

The calibration search is written in SystemVerilog and runs inside ngspice during the whole-circuit transient. Icarus compiles it to a .vvp file that the XSPICE d_cosim model loads, and bridges turn voltages into its bits and back. Every signal that crosses that boundary goes through a small set of CMOS gates of the kit (`logic_io`), so the pins and the analog blocks only ever see transistor drivers. The bridges are the only parts that are not transistors, because they are the edge of the logic simulation.

## Search

EN low resets every register at once. A rising EN sets the first synchroniser flop at the next rising CLK edge and the second one an edge later, and the search starts from there. Each bit then takes two cycles, one for VB and the sensor to settle at the trial code and one with CMP_EN high. The comparator strobe is (CLK low) AND CMP_EN, so the StrongARM evaluates in the low half of that second cycle and its SR latch holds DEC across the rising edge that reads it. A decision of 1 clears the bit under trial, and the next lower bit is set for trial at the same edge.

| Rising CLK edge after EN rises | What happens |
|---|---|
| 1 | first synchroniser flop set |
| 2 | search starts, SENSE_EN high, trial code 10000 settles |
| 3 | CMP_EN high, strobe in the low half |
| 4 | DEC read, bit 4 decided, bit 3 set for trial |
| 6, 8, 10 | bits 3, 2 and 1 decided |
| 12 | bit 0 decided, DONE high, SENSE_EN low, code held |

DONE therefore rises 11 to 12 cycles after EN, depending on where EN falls within the clock period (561 ns in the tt run below, where EN rises 10 ns before an edge). For example, with DEC = 1 whenever the trial code is above 10, the code runs 10000, 01000, 01100, 01010, 01011 and ends at 01010.

CMP_EN is a flop clocked on the rising edge, gated by flops on the same edge, so it only changes while CLK is high and the strobe gate cannot glitch. During the search SENSE_EN is the AND of the second synchroniser flop and NOT DONE. Those two never move in opposite directions at the same edge, so that gate cannot glitch either. While the search has not started, every register except the synchronisers holds its value, so an EN release close to a clock edge can only disturb the synchronisers. Tracking and override, and the gates that they add to the outputs, are described in the design note "Tracking and override in the calibration logic".

| Register | Bits | Value with EN low |
|---|---|---|
| synchronisers of EN and OVR, OVR, TRACK | 2 each | 00 |
| synchroniser of CODE_IN | 10 | 0 |
| code | 5 | 10000 |
| trial bit (one-hot) | 5 | 10000 |
| CMP_EN, DONE, loaded code, sensor on, code + 1 shown, reading of code + 1 | 1 each | 0 |
| update interval counter | 10 | 0 |

Yosys maps the module to 42 flops and 204 gates (`read_slang` and `synth -top sar_cal`).

## Cosimulation

`sar_cal_cosim` wraps `sar_cal` in one input vector and one output vector, because d_cosim connects its pins to the vector bits MSB first. The .vvp is built from the project's root with

```
mkdir -p build/rtl && iverilog -g2012 -s sar_cal_cosim -o build/rtl/sar_cal.vvp rtl/sar_cal.sv rtl/sar_cal_cosim.sv
```

`make rtl` also builds `build/rtl/sar_cal_interval8.vvp`, which tracks every 8 cycles, for transistor runs of tracking.

| d_cosim pin | Vector bit | Signal |
|---|---|---|
| inputs 1 to 5 | `pins_in[9:5]` | CODE_IN[4] to CODE_IN[0] |
| input 6 | `pins_in[4]` | OVR |
| input 7 | `pins_in[3]` | TRACK |
| input 8 | `pins_in[2]` | DEC |
| input 9 | `pins_in[1]` | EN |
| input 10 | `pins_in[0]` | CLK |
| output 1 | `pins_out[7]` | SENSE_EN |
| output 2 | `pins_out[6]` | CMP_EN |
| output 3 | `pins_out[5]` | DONE |
| outputs 4 to 8 | `pins_out[4:0]` | CODE[4] to CODE[0] |

The subcircuit `cal_logic` holds the parts below. Its analog ports are `clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d vdd vss`. The whole circuit ties the last seven inputs to VSS.

| Part | Setting | Reason |
|---|---|---|
| adc_bridge | threshold vdd/2 for both levels, 100 ps rise and fall delay | no unknown state reaches Icarus |
| d_cosim | `simulation="ivlng"`, `sim_args=["$ROOT/build/rtl/sar_cal.vvp"]`, 100 ps delay | each run opens a link or copy in its own run folder (below) |
| dac_bridge | 0 V to vdd, 200 ps edges, vdd/2 when unknown | |
| d_jkff, d_buffer and a dac_bridge into two unloaded nodes | a mark 10 ps after every rising CLK with EN high and every EN edge, 1 s ramps | a breakpoint there, so that no time step has to be redone behind Icarus (design note "Time reversal in the calibration transient") |

Both RTL files carry `timescale 1ns / 1ps`. Without a timescale Icarus counts time in seconds and the outputs never move. Every bridge delay and edge is given, because XSPICE defaults to 1 ns.

ngspice folds every `.model` line to lower case, its strings included, so the .vvp must never be named through a folder with capitals, or it will not open in a clone under such a path. For a plain deck such as `benches/chain.sp`, signoff links the .vvp into the run folder under a lower-case name and rewrites `sim_args` to that link. The command benches write their own decks, so `bench::logic_text` copies the .vvp into the run folder and names it `./sar_cal.vvp`, which ngspice opens from the run folder where `bench::run` starts it. `tests/logic_load.test` runs the logic this way in a copy of the project under a path with capitals.

Three behaviours of the set-up are worth knowing:

- At the operating point the dac_bridge outputs are 0 V, so CODE reads 00000 there. Icarus applies the EN-low reset at time zero, and the reset code 10000 appears 0.2 ns into the transient.
- The dac_bridge drives from the global ground, so `vss` of `cal_logic` must be that node.
- A .vvp that does not open does not stop ngspice. It prints `Unable to open input file` and then either runs with every output at 0 V or hangs at the first time step, which it did in 24 of 28 runs of a short deck. `bench::run` reads ngspice's output as it comes and stops ngspice at that line, and both it and the chain post then stop the bench with an error that quotes the line, so such a run never reads as a calibration in which DONE never rose. signoff itself refuses a plain deck whose .vvp is missing.

## Interface buffers

`logic_io` uses two gates of its own, an inverter and a NOR2, with L = 0.13 µm and the PMOS twice as wide as the NMOS. At tt the kit gives 0.40 mA/µm for sg13_lv_nmos and 0.21 mA/µm for sg13_lv_pmos at |VGS| = |VDS| = 1.2 V. It has 42 inverters and one NOR2, 86 transistors in all.

| Path | Gates (NMOS / PMOS width) | Load |
|---|---|---|
| CLK pin to `clk_d` | 1 / 2 µm, then 2 / 4 µm | bridge and the NOR's CLK input |
| EN pin to `en_d` | 1 / 2 µm, then 0.5 / 1 µm | bridge |
| EN pin to `en_a`, `en_a_b` | 2 / 4 µm each, after the first EN stage | about 100 fF of power-down gates each |
| `dec` to `dec_d` | 0.5 / 1 µm twice | SR latch output kept lightly loaded |
| `codeN_d` to `codeN_a_b` | 2 / 4 µm | pin driver, true stage, DAC switches, about 80 fF |
| `codeN_a_b` to `codeN_a` | 2 / 4 µm | DAC switches |
| `codeN_a_b` to pin CODEN | 6 / 12 µm, 4 fingers | 1 pF bench load |
| `done_d` to pin DONE | 1 / 2 µm, then 6 / 12 µm | 1 pF bench load |
| `sense_en_d` to `sense_en_b`, `sense_en` | 2 / 4 µm each | about 50 fF of sensor switches |
| `cmp_en_d` to `cmp_en_b` | 1 / 2 µm | NOR input |
| NOR of `cmp_en_b` and `clk_d` to `cmp_clk` | NMOS 2 µm, series PMOS 12 µm | 50 fF of StrongARM clock |
| pins TRACK, OVR, CODE_IN0 to CODE_IN4 to `track_d`, `ovr_d`, `code_in0_d` to `code_in4_d` | 0.5 / 1 µm twice | bridge |

The CLK input of the NOR sits on the PMOS next to the output, so the strobe's rising edge does not have to charge the node between the series devices first.

ngspice folds node names to lower case, so the analog code outputs are called `codeN_a` and `codeN_a_b` in place of `codeN` and `codeN_b`, which would be the same nodes as the pins CODE0 to CODE4. The mode pins come after DONE and their logic-side outputs after `sense_en_d`:

```
CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 DONE
TRACK OVR CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
dec code0_a code0_a_b code1_a code1_a_b code2_a code2_a_b code3_a code3_a_b code4_a code4_a_b
en_a en_a_b sense_en sense_en_b cmp_clk vdd vss
```

The level above must keep the same distinction, because a net named `code0` there is the pin CODE0.

## Verification

The deck `tests/cases/logic_cosim.sp` runs both subcircuits at tt (1.2 V, 27 C, kit models mos_tt, res_typ and cap_typ) for 1.6 µs. CLK is 20 MHz with 1 ns edges through 50 ohm, and EN is low for 200 ns, high until 900 ns, low again until 1000 ns, and then high until 1330 ns, which cuts the second search short while the trial code is 01100 and CMP_EN is high. A behavioural current source into 100 fF stands in for the comparator in the testbench alone. It tracks "trial code above 10" while `cmp_clk` is high and holds otherwise. The pins carry 1 pF each, `cmp_clk` 50 fF and the analog outputs 30 to 50 fF. Every measure is preset to -1 and checked, and the deck ends by printing the number of failed checks. `tests/logic.test` runs it in every `make test` and fails on any failed check.

| Figure | Result at tt |
|---|---|
| code with EN low, before the search | 10000, DONE 0, SENSE_EN 0 |
| DONE rises | 761.4 ns, 561 ns (11.2 cycles) after EN |
| code read from the pins after DONE | 10 (01010), DONE 1 |
| strobes in the first search | 5.01 (integral of `cmp_clk` divided by that of one 25 ns strobe) |
| strobes after DONE | 0.00 |
| `cmp_clk` rising after CLK falls at the pin | 251 ps |
| CODE3 rise into 1 pF, 10 to 90 percent | 0.59 ns |
| EN low after DONE | code 10000, DONE 0 |
| state just before the mid-search EN fall | code 01100, CMP_EN 1, SENSE_EN 1 |
| CODE4, CODE3, CODE2 after that EN fall | 0.92, 0.93, 0.93 ns |
| `cmp_en_d`, SENSE_EN after that EN fall | 0.50, 0.69 ns |
| highest `cmp_clk` after that EN fall | 25 mV, so the due strobe never comes |
| code at 1.59 µs, EN low with CLK running | 10000 |
| failures | 0 |

The run took 12.0 s of user CPU time (ngspice's own analysis time 12.3 s) with a 200 ps print step. With a 50 ps print step it took 30 s and every figure above agreed within 20 ps, and with 1 ns it took 6.8 s and still agreed. So we left the step at 200 ps.

Two faults were run on copies to see the deck fail. An RTL search that never clears the bit under trial ends at 31 with four failed checks, and a missing .vvp gave eleven. `tests/logic.test` now stops on a missing .vvp before ngspice starts.

The edges of the interface buffers were also checked at every corner by a separate deck that drives `logic_io` alone, with an ideal 200 ps pulse in place of the bridge, 1 pF on CODE0 and 50 fF on `cmp_clk`. That deck is not in the project.

| Corner | CODE0 rise / fall into 1 pF | `cmp_clk` rise / fall into 50 fF |
|---|---|---|
| tt, 1.2 V, 27 C | 0.58 / 0.51 ns | 82 / 105 ps |
| ss_hot, 1.08 V, 105 C | 0.89 / 0.81 ns | 121 / 169 ps |
| ss_cold, 1.08 V, -40 C | 0.82 / 0.75 ns | 111 / 159 ps |
| ff_cold, 1.32 V, -40 C | 0.37 / 0.36 ns | 56 / 73 ps |

Not run: the full cosimulation deck at ss_hot, ss_cold and ff_cold, mismatch, the cosimulation together with the real StrongARM and sensor, and ngspice's `reset` or `alterparam` on a deck that holds d_cosim.
