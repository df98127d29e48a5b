# Calibration analog blocks

This note records the blocks as they were first sized and tested on the first lock's four corners. For the five corners of the present lock the sensor's Rs, the DAC's base and PMOS mirror, and the cascode bias (Rb, Mpx and Mpy) were re-sized, as the design note "Calibration over the five corners" describes, so the sizes and figures below are those of the first cut.

The calibration holds the pair's gm against the rppd resistor Rs. A bias DAC sets VB through the diode Mb, the gm sensor compares the replica R1 with the degenerated replica R2, and the StrongARM turns the sign of their current difference into DEC for the search logic. The matched devices (the pair, Mb, R1, R2 and the DAC units) are all in `core`.

## Blocks

### Core

Every unit is its own instance. The pair, Mb and the replicas use the gain-stage unit `sg13_lv_nmos w=4u l=0.13u ng=2`.

| Group | Units | Drain, gate, source |
|---|---|---|
| M1a | 35 | dp, gp, sp |
| M1b | 35 | dn, gn, sn |
| Mb | 2 | vb, vb, vss |
| R1 | 8 | r1d, vb, vss |
| R2 | 32 | r2d, vb, r2s |
| DAC units (w=2u l=4u) | 16 base, then 1, 2, 4, 8, 16 | dac_base and dac0 to dac4, nbias, vss |

The DAC units are at L = 4 um, not at the pair's L. From the kit's mismatch parameters we estimate that a 1.8 uA unit at L = 0.13 um would sit in deep weak inversion with a current sigma near 15%, against about 3% at 2u/4u, which gives the step at the MSB transition a sigma of about 0.16 LSB. No mismatch run was made on the DAC. The DAC units only need to match each other, because calibration takes out their common gain.

Mb is two units, so gm_Mb is about 3 mS at the balance code at every corner (it scales with the calibrated gm). With 10 pF of driver capacitance and 3 pF of gates and MIM on VB, the time constant is about 4.4 ns.

| Port | Function |
|---|---|
| gp, gn | pair gates, fed from VB through the input network |
| dp, dn | pair drains, to the cascodes |
| sp, sn | pair sources, to the degeneration coils |
| vb | gate bias, Mb diode |
| r1d, r2d | replica drains, to the sensor |
| r2s | R2 source, to Rs in the sensor |
| nbias | DAC unit gates, joined to the iref net at the top |
| dac_base, dac0 to dac4 | DAC group drains, to the cascodes in the bias DAC |
| vss | ground and bulk |

### Bias DAC

IREF (50 uA) flows into a diode of 27 units, so Iu = IREF/27 (1.85 uA nominal, 1.80 uA as built). The unit gates are the pin node, which sits at one NMOS diode voltage (0.33 to 0.41 V). Each group has one cascode at a 1 um finger per unit current, and a bit is switched by taking its cascode gate to vcas or to VSS, so no switch carries the current. vcas is a cascode VGS plus Ix·Rb (Ix = 4 Iu, Rb = 42 kohm rppd), which puts the units at about 0.29 V. The DAC's sum goes into a PMOS diode (20u/0.3u), and one PMOS device eight times its size drives Mb, so I(Mb) = 8·Iu·(16 + code) to first order (13.7 uA per step at tt).

With en_a low, vcas is held at VSS (all cascodes off), the PMOS diode is pulled to VDD and VB is pulled to VSS.

| Port | Function |
|---|---|
| iref | reference input, 50 uA into the pin |
| vb | PMOS mirror output into Mb, pull-down when disabled |
| dac_base, dac0 to dac4 | cascode sources, to the DAC groups in core |
| code0 to code4, code0_b to code4_b | bias code, LSB first, both polarities |
| en_a, en_a_b | DAC enable, high active, both polarities |
| vdd, vss | supply |

### gm sensor

In the first cut the sensor mirror was eight diode instances on R1 and eight output instances on R2 (each 24u/0.13u), so that their length draws average. The drawn mirror is 48 and 48 single-finger units of 6.4u/0.14u (design note "gm sensor layout"). A 480 um PMOS header, driven by sense_en_b, powers it down, and its drop is 11 to 22 mV. sense_en is not used inside, because the header and its off clamp need only the one polarity. Rs is rppd w=10u l=2.55u (73.2 ohm at tt). Each comparator input is fed through about 1 kohm of rppd and held by 1 pF of MIM, because the two sense nodes have very different impedances and the kickback would otherwise give about 10 mV of offset ("Comparator kickback offset from unequal source impedances").

cmp_p follows R2's drain and cmp_n R1's. When R1 carries more current than R2, the mirror pulls cmp_p above cmp_n, and the StrongARM gives DEC = 1.

| Port | Function |
|---|---|
| r1d, r2d | replica drains from core |
| r2s | R2 source, Rs to VSS |
| cmp_p, cmp_n | filtered R2 and R1 drains, to the StrongARM inp and inn |
| sense_en, sense_en_b | sensor enable, high active (only sense_en_b is used) |
| vdd, vss | supply |

### StrongARM

The input pair is PMOS (24u/0.5u), because its common mode is VDD less the sensor's diode voltage (0.42 to 0.77 V). The latch outputs reset to VSS while clk is low, and a NOR SR latch holds DEC while they are reset. The tail (2u/0.5u) is weak on purpose, which keeps the latch's share of the offset low ("StrongARM offset dominated by the latch"). A clock inverter inside gives the low-active tail and reset drive, so clk is high for evaluation. No current flows while clk is low apart from leakage.

| Port | Function |
|---|---|
| inp, inn | inputs, DEC = 1 when inp is above inn |
| clk | evaluate while high |
| dec | decision, held until the next evaluation |
| vdd, vss | supply |

## Block-level results

All results come from one scratch testbench that joins the four blocks as at the top: per side 50 ohm from VB to the gate node with 5 pF to VSS, pair drains held at 0.45 V by sources, pair sources at VSS, IREF from a 50 uA source with 1 Mohm across it, code bits and enables from voltage sources, and clk from a pulse through two kit inverters. The corners are tt (1.2 V, 27 C, typ), ss_hot (1.08 V, 105 C, ss/wcs), ss_cold (1.08 V, −40 C, ss/wcs) and ff_cold (1.32 V, −40 C, ff/bcs). The runs were a DC code sweep (an operating point at each code 0 to 31), a transient staircase through all 32 codes at 100 ns each with a 25 ns strobe in the second half of each step, and 170 ns transients of single code steps and of the enable. The testbench decks are not part of the project.

### Balance code and gm

DEC is 0 up to the code in the table and 1 above it, in the DC sweep (sign of cmp_p − cmp_n) and in the transient staircase alike, so the search will end there. The gm is the sum over the 35 units of M1a at that code. At the balance the true crossing lies between that code and the next, so the search can leave gm up to one step (about 1.6%) below the crossing.

| Corner | Code | VB (V) | Pair gm per side (mS) | Rs (ohm) | gm·Rs relative to tt | Pair current per side (mA) |
|---|---|---|---|---|---|---|
| tt | 16 | 0.713 | 51.96 | 73.2 | 1.000 | 7.20 |
| ss_hot | 20 | 0.755 | 46.95 | 80.5 | 0.993 | 7.64 |
| ss_cold | 15 | 0.772 | 50.03 | 79.6 | 1.047 | 6.16 |
| ff_cold | 14 | 0.682 | 55.95 | 66.5 | 0.977 | 7.18 |

The gm itself moves by −9.6% to +7.7%, which is the rppd spread of Rs. With it taken out, gm·Rs stays within −2.3% and +4.7% of typical. Part of the ss_cold excess comes from the testbench holding the pair drains at 0.45 V while R1 sits at 0.42 V. At the top the pair's VDS is VDD − VGS(M2), which tracks R1's VDD − VSG more closely.

### Headroom

VDS / VDSAT / margin (V, V, mV) at the balance code, with VDSAT as the PSP model reports it. The worst device of each group is shown, and only groups that are switched on count.

| Current source | tt (code 16) | ss_hot (code 20) | ss_cold (code 15) | ff_cold (code 14) |
|---|---|---|---|---|
| DAC units | 0.294 / 0.169 / 125 | 0.292 / 0.211 / 81 | 0.270 / 0.137 / 133 | 0.290 / 0.136 / 154 |
| DAC cascodes | 0.393 / 0.125 / 268 | 0.252 / 0.152 / 100 | 0.235 / 0.103 / 132 | 0.547 / 0.102 / 446 |
| vcas bias sink Mxn | 0.556 / 0.166 / 390 | 0.404 / 0.207 / 197 | 0.401 / 0.134 / 267 | 0.722 / 0.133 / 589 |
| vcas bias source Mpy | 0.518 / 0.257 / 261 | 0.384 / 0.293 / 92 | 0.317 / 0.214 / 103 | 0.662 / 0.225 / 437 |
| PMOS mirror into Mb | 0.487 / 0.172 / 315 | 0.325 / 0.207 / 118 | 0.308 / 0.141 / 166 | 0.638 / 0.144 / 494 |
| Sensor mirror output | 0.570 / 0.194 / 376 | 0.598 / 0.218 / 380 | 0.649 / 0.153 / 497 | 0.547 / 0.174 / 373 |
| R1 | 0.617 / 0.248 / 370 | 0.462 / 0.267 / 194 | 0.424 / 0.218 / 206 | 0.772 / 0.238 / 534 |
| R2 | 0.485 / 0.172 / 314 | 0.319 / 0.191 / 128 | 0.304 / 0.147 / 157 | 0.638 / 0.158 / 480 |
| M1a (drain at 0.45 V) | 0.450 / 0.247 / 203 | 0.450 / 0.267 / 183 | 0.450 / 0.218 / 232 | 0.450 / 0.237 / 213 |
| Mb | 0.713 / 0.248 / 465 | 0.755 / 0.268 / 488 | 0.772 / 0.219 / 554 | 0.682 / 0.238 / 444 |

The sensor diode's VSG is 0.597 V at ss_hot and 0.641 V at ss_cold, and the DAC's PMOS diode leaves 0.544 V (ss_hot) and 0.505 V (ss_cold) for the units and cascodes. Far from balance R2's margin shrinks, because the mirror output then swings (32 mV at code 0 at ss_hot), which is harmless since the comparator only needs the sign there.

### Settling

A step is settled when VB stays within a quarter of its step at that code and the sensor difference within a quarter of its step. The strobe comes 50 ns after the code changes.

| Corner | Step | VB settled (ns) | Sensor settled (ns) | Sensor at the strobe (mV) | DEC |
|---|---|---|---|---|---|
| ff_cold | 10000 to 01000 | 20.5 | 22.3 | −92.9 | 0, right |
| ff_cold | 01100 to 01110 | 4.2 | 6.4 | −9.6 | 0, right |
| ff_cold | 01110 to 01111 | 3.5 | 5.4 | +3.4 | 1, right |
| ff_cold | 01111 to 01110 | 4.0 | 6.0 | −9.6 | 0, right |
| tt | enable at 10000 | 33.6 | 36.8 | −1.6 | 0, right |
| ss_hot | enable at 10000 | 35.5 | 39.3 | −42.3 | 0, right |
| ss_cold | enable at 10000 | 41.2 | 45.1 | +2.0 | 1, right |
| ff_cold | enable at 10000 | 31.7 | 34.2 | +16.4 | 1, right |

The MSB step is slower than the small ones because the charge of the cascode gates switched on dips vcas, and vcas recovers through Rb. Start-up from en_a is the slow case: vcas comes up in about 8 ns, then VB slews from VSS with the Mb current into 10 pF. At ss_cold this leaves only 5 ns of the first 50 ns, so the logic should raise en_a and sense_en at least one cycle before the first strobe.

### Comparator offset

The offset was taken from the comparator alone, driven through the sensor's source impedances and its 1 kohm and 1 pF filter, by a differential staircase of 0.25 mV steps with one decision per 20 ns. Over 30 fixed seeds (1 to 30) at tt with `mos_tt_mismatch` it is 1.25 mV at 1σ with a mean of −0.45 mV. Without mismatch it is −0.75 mV at all four corners (0.5 mV steps). One DAC step moves the sensor by 10 mV (ss_hot) to 13 mV (tt), so 1σ of offset is about a tenth of a step. A decision at ±0.5 mV takes 2.9 ns at ss_cold.

### Current

Sensor and DAC currents are from the operating point at the balance code, and the comparator's from the transient staircase (mean over clk low, over clk high, and over the whole run).

| Corner | Sensor on (mA) | Sensor off (nA) | DAC and bias from VDD (mA) | Comparator idle (nA) | Comparator, clk high (uA) |
|---|---|---|---|---|---|
| tt | 3.55 | 17 | 0.531 | 22 | 4.5 |
| ss_hot | 3.52 | 86 | 0.571 | 32 | 4.4 |
| ss_cold | 2.79 | 0.01 | 0.464 | 18 | 4.0 |
| ff_cold | 3.73 | 6 | 0.521 | 16 | 4.7 |

The DAC and bias current is mostly Mb (0.46 mA at tt) and adds 50 uA of IREF from the pin. At tt that is 0.64 mW from VDD against the 0.5 mW of the power budget, because Mb is two units for the VB time constant. The sensor draws 4.3 mW at tt during the search, a little above the planned 3.6 mW, because R1 at the pair's density carries 1.8 mA. With en_a low the DAC draws at most 55 nA (ss_hot) and VB sits below 10 uV.

### CPU time

One thread, user time on this machine.

| Run | CPU (s) |
|---|---|
| DC code sweep, 35 operating points | 10 to 15 |
| 170 ns step transient, 0.05 ns step limit | 27 to 31 |
| 3.2 us staircase, 0.1 ns step limit | 253 to 263 |
| 1 us staircase at tt, 1 ns step limit | 30 |
| 1 us staircase at tt, 0.1 ns step limit | 79 |

## Not yet run

At block level no mismatch run was made on the whole calibration (replica, mirror and comparator together). The sparam bench runs it on the whole circuit in every sign-off, with 10 fixed seeds at tt: in the CI run on a clean clone the search ended at codes 13 to 17 and the calibrated gain lay from 8.88 to 9.33 dB. The replica-to-pair gm ratio itself is not printed, so the 2.5% replica budget is checked only through the gain. The comparator offset was taken at tt only. The top-level input network, its MIM on VB and the gain-stage cascodes were not in the testbench.
