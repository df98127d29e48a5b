# VB kick from the gm sensor

Tracking powers the gm sensor for four cycles of every update while the amplifier carries a signal. On the first sensor, switching it moved VB by 20 to 37 mV, five to eight codes' worth, against the 1 mV of the row vb_kick_mv. Four attempts at a quiet header failed (below). The kick is now taken off VB at its cause: Mb and the replicas sit on a node of their own, VS, and the pair's bias VB follows VS through a 100 kohm resistor once DONE is high (section "The fix"). VB now moves by 0.2 to 0.4 mV.

## Cause

R1 (12 units) and R2 (48 units) in the core put 240 um of gate on VB. With the header off, Moff holds the mirror's supply vs at VSS, and the replicas pull r1d, r2d and r2s down to VSS as well. Powering the sensor raises r1d to 0.46 to 0.78 V over the corners (design note "gm sensor layout", section "Mirror ratio row"), r2d to a little below it and r2s to about 0.13 V, all within about a nanosecond. The overlap and channel charge that this moves lands on VB, whose 2.1 pF or so is held only by Mb, so VB jumps by tens of mV and falls back with Mb's time constant of 0.7 to 0.8 ns. Switching off gives nearly the same kick of the other sign.

The sensor_kick bench on the sensor as drawn (the tree of b8e82a5 with the bench added, post-layout netlists, `signoff sim signoff/inabsorb.toml sensor_kick --corner C`) gave:

| Corner | Code | VB (V) | Kick on (mV) | Kick off (mV) |
|---|---|---|---|---|
| tt | 11 | 0.6950 | 30.2 | 26.1 |
| ss_hot | 13 | 0.7356 | 22.9 | 20.5 |
| ss_hot_bcs | 21 | 0.7876 | 23.3 | 21.0 |
| ss_cold_hv | 13 | 0.7822 | 31.9 | 27.3 |
| ff_cold_wcs | 6 | 0.6353 | 36.6 | 30.6 |

Each peak came 1.0 to 1.4 ns after the edge. One code moves VB by about 4.6 mV, so the kick is five to eight codes' worth, and the pair's current steps with it for a few nanoseconds at every update.

The search runs with no signal and judges its first trial well after the kick has died away, which is why this never showed in a calibration.

## Attempts 1 and 2: a ramped header

A slow ramp spreads the same charge over time, and VB then moves by about the injection current over Mb's transconductance, so for 1 mV the charge must come in at no more than about 3 uA. We ran the bench's switching deck with the sensor's schematic in place of its extraction, the code held at the corner's calibrated code and the header replaced by an ideal voltage source on vs. That source stepped vs to 0.45 V, where the mirror is still off and the drains still at VSS, and then ramped it linearly to 20 mV below VDD in 45 ns, so that the sensor had 5 ns left to settle in the first 50 ns cycle. The decks are scratch decks outside the project.

| Corner | VB's largest movement (mV) | Sensor's difference 50 ns after the edge, from its value at 200 ns (mV) |
|---|---|---|
| tt | 0.65 | 0.18 |
| ss_hot | 0.54 | −0.07 |
| ss_hot_bcs | 0.47 | 0.09 |
| ss_cold_hv | 0.79 | 0.19 |
| ff_cold_wcs | 0.88 | 0.36 |

Even this ideal ramp leaves no margin against 1 mV, and a ramp built from devices does worse. A header gate driven through a resistor with a MIM capacitor from the gate to vs or to r1d (the usual slew-controlled load switch) first spends 10 to 15 ns bringing the gate down to the header's threshold and then moves the drains unevenly. At ff_cold_wcs, with 16 kohm and 1 pF, VB moved by 1.36 mV (MIM to vs) and 1.31 mV (MIM to r1d), and 50 ns after the edge the sensor's difference was still 35 and 4.9 mV from its value at 200 ns. With 40 kohm and 1 pF VB moved by only 0.56 mV, but 145 ns after the edge the drains were still more than 50 mV below their final value. A ramp therefore cannot hold VB within 1 mV and also settle in the first cycle.

## Attempt 3: the sensor held on

R1's source is VSS and its gate is VB, so R1 carries most of its current at any drain voltage above a few tens of millivolts, and R2 carries the same current through Rs. Holding r1d, r2d and r2s at their operating point while the sensor is off therefore takes the current that the sensor draws when it is on. A copy of the sensor with the header's gate at VSS and Moff removed, in its schematic and its layout, moved VB by under 1 uV at every corner and found the same codes (chain at tt and ss_hot_bcs, sparam at tt), but the supply power after DONE rose by 5.1 to 6.8 mW:

| Corner | Sensor switched (mW) | Sensor held on (mW) |
|---|---|---|
| tt | 15.34 | 20.95 |
| ss_hot | 14.02 | 19.04 |
| ss_hot_bcs | 18.67 | 25.39 |
| ss_cold_hv | 18.70 | 25.52 |
| ff_cold_wcs | 13.91 | 19.02 |

(power bench, `signoff sim signoff/inabsorb.toml power --corner C --samples 0`, post-layout netlists of each sensor). Search and hold must keep the sensor off after DONE, and tracking is meant to cost the sensor's duty of 4 in 1024 cycles, about 26 uW (track bench at tt), not its whole current. The held sensor was therefore not taken.

## Attempt 4: a Miller-controlled header

The first compare of an update comes in the low half of its second cycle, so the sensor's difference must be within 1 mV of its settled value about 70 ns after SENSE_EN rises. The ramp must therefore start at once and end early enough for R2's drain to catch up.

We gave the header's 720 um of gate a node of its own (hg) and drove it with the circuit below, which draws only leakage while the sensor is off.

| Part | Devices | Why |
|---|---|---|
| Miller capacitor | MIM of 36.5 by 36.5 um (2 pF) from hg to r1d | R1's drain rises at the sink current over 2 pF, so the drains, not vs, move linearly. With 1 pF the header's own gate (about 1.4 pF) took half of the sink current at the start of the ramp |
| Sink | rppd of 0.5 by 24 um (about 12.5 kohm) to VSS through an NMOS switch of 1/0.13 um on sense_en | on the plateau it draws hg/R, and the plateau sits about where r1d ends, because the header and the mirror run at nearly the same current density. The ramp then lasts about R times 2 pF at every corner |
| Pre-drop | a replica PMOS of 4/0.13 um with its gate on hg against an NMOS of 0.5/2 um on sense_en, whose node gates a PMOS of 4/0.13 um from hg toward VSS, reset by a PMOS of 0.5/0.13 um while off | takes hg from VDD to the header's threshold in about 5 ns and stops there, because the replica is the header's own device |
| End of the ramp | a PMOS of 1/0.2 um from VDD on hg against an NMOS of 0.5/2 um on sense_en, whose output drives an NMOS of 0.7/0.25 um from hg to VSS, reset while off by an NMOS of 1/0.13 um on sense_en_b | once hg falls below the plateau the loop pulls it to VSS, so the header reaches its full gate drive and vs its final value |
| Pull-up | PMOS of 0.5/0.6 um from VDD on sense_en | ramps the header off by the same Miller action, over about 100 ns |

A coupling capacitor from sense_en_b to hg in place of the pre-drop also dragged vs below VSS through the Miller capacitor while it was on vs, and at the off edge it stepped r1d and moved VB by 5.4 mV. An NMOS in triode as the sink ramped about twice as fast at ff_cold_wcs as at tt, which is why the sink is a resistor. We ran three sizings first: A as in the table, B with the end loop replaced by a PMOS of 0.5/0.5 um on hg mirrored 1:3 onto hg, which adds to the sink as hg falls, and a 0.5 by 30 um sink, and C as A with a PMOS of 1/0.15 um at the end and a 0.5 by 20 um sink.

The figures come from the switching deck that `signoff sim signoff/inabsorb.toml sensor_kick --corner C --samples 0` writes on the tree of c5b5e60, at each corner's code (tt 11, ss_hot 13, ss_hot_bcs 21, ss_cold_hv 13, ff_cold_wcs 6), with the sensor's post-layout netlist edited: the header's gate moved to hg and the parts above added as schematic devices, without layout. The rest of the held circuit is the configuration's post-layout netlists. The decks are scratch decks outside the project. "On" and "off" are VB's largest movement after each edge, and the settling columns are the sensor's difference 50 and 70 ns after SENSE_EN rises, against its value at 200 ns.

| Corner | A on / off (mV) | A at 50 / 70 ns (mV) | B on / off (mV) | B at 50 / 70 ns (mV) | C on / off (mV) | C at 50 / 70 ns (mV) |
|---|---|---|---|---|---|---|
| tt | 0.68 / 0.40 | −3.1 / 19.0 | 0.79 / 0.40 | 10.8 / 13.8 | 0.99 / 0.40 | 44.5 / 0.25 |
| ss_hot | 0.98 / 0.23 | 3.3 / 15.4 | 0.53 / 0.23 | 1.7 / 1.8 | 1.23 / 0.23 | 23.1 / 2.7 |
| ss_hot_bcs | 1.07 / 0.23 | 10.4 / 0.39 | 0.61 / 0.23 | 0.06 / 4.3 | 1.35 / 0.23 | 3.4 / 0.06 |
| ss_cold_hv | 0.81 / 0.56 | 6.6 / 0.91 | 1.04 / 0.56 | 25.9 / 0.15 | 0.95 / 0.56 | 31.5 / −0.03 |
| ff_cold_wcs | 0.88 / 0.68 | 7.2 / 63.8 | 1.03 / 0.68 | 23.0 / 23.9 | 1.04 / 0.68 | 21.9 / 1.6 |

No sizing meets both at every corner. A keeps VB within 1 mV everywhere but ss_hot_bcs and leaves the difference up to 64 mV out at 70 ns, and C settles nearly everywhere but moves VB by up to 1.35 mV. The ramp of r1d begins about 8 ns after the edge, and after it the header still needs 10 to 20 ns to reach full gate drive, in which vs climbs its last 50 to 120 mV. R2's drain lags r1d by 2 to 3 ns on the ramp and overshoots when vs stops (by 55 mV at 90 ns on A at ff_cold_wcs). If the end loop acts sooner or harder, that last step of vs moves VB by itself, by 3.3 mV on an early sizing where vs rose 176 mV in 5 ns at tt. The loop's threshold, a PMOS on hg against an NMOS on sense_en, must sit just past the header's gate drive at the end of the ramp, and that drive grows with the sensor's current. At ss_hot_bcs, where the sensor draws 6.3 mA against 4.0 to 4.8 mA at ff_cold_wcs and tt, the header passed the threshold during the ramp and the loop fired early. On every sizing the ramp's own injection was nearly flat in time, so the kick follows the charge over the ramp's duration. A at ff_cold_wcs ramps r1d over about 40 ns and gives 0.88 mV, as the ideal ramp of attempts 1 and 2 did over 45 ns, and a ramp that long ends too late to settle by 70 ns.

R2's overshoot comes mostly through the Miller capacitor itself. When hg falls at the end, the capacitor draws current from r1d, the diode supplies it and the mirror copies it into r2d, which has only about 1.1 pF of its own. A fourth sizing D therefore splits the capacitor into two of 25.8 by 25.8 um (1 pF each), one from hg to r1d and one from hg to r2d, so that the current the mirror copies into r2d is taken out of r2d again. The rest is as A.

| Corner | D on / off (mV) | D at 50 / 70 ns (mV) |
|---|---|---|
| tt | 1.19 / 0.41 | −17.8 / −0.28 |
| ss_hot | 0.90 / 0.24 | −5.8 / −2.1 |
| ss_hot_bcs | 1.10 / 0.24 | −2.7 / −0.06 |
| ss_cold_hv | 1.39 / 0.59 | −8.3 / 0.02 |
| ff_cold_wcs | 2.54 / 0.67 | −14.3 / −0.97 |

D settles within 1 mV by 70 ns at four corners. Its largest kicks (tt, ss_cold_hv, ff_cold_wcs) come about 1 ns after the edge, because the charge that takes hg from VDD to the header's threshold now also flows out of r2d. At ff_cold_wcs R2's drain dipped 29 mV below VSS there, where before only R1's drain dipped, and R2's four times larger gate carries the dip onto VB. A capacitor of 14 by 14 um from sense_en to r2d, meant to put that charge back, moved VB by 5.7 mV at ff_cold_wcs, because sense_en rises in under a nanosecond while hg takes several.

The sensor is therefore left as drawn. All four sizings draw only leakage while off, because every added path has a device whose gate sits at its rail while SENSE_EN is low. While on, the end loop's PMOS and NMOS conduct, so the supply current at tt with A was 17.56 mA against 17.49 mA with the drawn sensor.

### Compensation on VB

A dummy on VB switched the opposite way, alone, would have to cancel 60 to 80 fC that arrives within about 1 ns. With VB's time constant of 0.7 to 0.8 ns, a timing error of 0.1 ns or a 3% error in charge already leaves about 1 mV, and the replicas' charge moves with the corner (23 to 37 mV of kick), so compensation cannot replace the ramp. It could share the load with one. A dummy that cancels half of the replicas' charge along the ramp would halve the kick, so the ramp could end near 40 ns and leave 30 ns to settle. That needs VB inside the sensor, or a dummy in the core, driven by a copy of the ramp, and was not tried.

## The fix: VB isolated from the replicas' node

VB's only job after DONE is to hold the pair's gate bias, and the sensor only reads the replicas. So we split the old VB net in two. Mb, R1 and R2 share VS, which the DAC's mirror feeds exactly as it fed VB. The input network's C_vb, both R_zl and the pair's gates stay on VB, which the DAC block ties to VS through Riso, an rppd of 100.1 kohm at tt (four segments of 49 um at w = 0.5 um). No DC current flows in Riso, so VB equals VS at DC, the codes do not move and there is no offset between the pair and the replicas.

The replicas' charge now lands on VS, which Mb holds with its own 0.7 ns, so VS jumps by 50 to 110 mV for about a nanosecond. VB sees only the area of that pulse through Riso, spread over Riso times VB's 1.8 pF (about 180 ns, and 1.2 us with the driver's 5 pF a side). The search still needs VB to follow every bit within 50 ns, so a bypass in the DAC block shorts Riso while DONE is low. The sensor's settling and the update's timing are unchanged, because the compares read VS, which settles as fast as before.

| Part | Block | Size | Why |
|---|---|---|---|
| Riso | bias DAC | rppd 4 x 49 um at 0.5 um, 100.1 kohm at tt | 0.15 mV of kick through it at tt, where 34 kohm gave 0.42 mV |
| Mbyp | bias DAC | PMOS 10/0.13 um, gate on DONE, well at VDD | carries VB the last part of the way to VS, near 0.8 kohm at tt |
| Mbyn | bias DAC | NMOS 9/0.13 um, gate on done_b | charges VB from VSS after EN, where Mbyp still sees its well's body effect, and balances Mbyp's channel charge at the DONE edge |
| done_b | bias DAC | inverter of 0.5 and 1 um | drives only Mbyn's gate |
| shield | core | R1 and Mb rows next to the pair with VSS rails facing it, a Metal1 VSS strip and grounded Metal3 verticals | cuts the replica drains' capacitance to each pair gate from 1.60 fF to 0.20 fF (design note "Core layout") |

The parts were sized in scratch decks outside the project, built from the sensor_kick bench's switching deck and the chain's deck at tt with the new parts as schematic devices. Four things turned up on the way.

- With Riso at 34 kohm and the old core, VB still moved by 1.40 mV at tt, and at 100 kohm by 1.14 mV. With the core's couplings from r1d, r2d and r2s to gp and gn deleted from the netlist it fell to 0.15 mV. Those 1.6 fF a side put about 1.6 fC of common-mode charge on the pair's gates at each switching, which reaches VB through R_zl. The core's shield removes it.
- A PMOS bypass of 40 um with its well at VDD left VB at 0.26 V 90 ns after EN, while VS was at 0.72 V, because the well's 0.48 V of body bias leaves it barely on at start-up. The chain at tt still found code 11, but VB lagged the whole search.
- The same PMOS with its well at VS followed VS within a cycle, but its junctions put VS's pulse straight onto VB, so the kick rose to 2.08 mV at tt. At 10 um with a 5 um dummy whose well was at VDD it was 0.25 mV.
- The pair of a 10 um PMOS and a 9 um NMOS needs no dummy. At the DONE edge a PMOS of 10 um against an NMOS of 8 um left VB 0.37 mV high and one of 10 um 0.45 mV low, so 9 um lies between them. A 20 um PMOS against a 4 um NMOS left 5.5 mV.

The chain at tt and at ss_hot_bcs with the bypass pair found codes 11 and 21 and gave 10.21 and 9.45 dB, as before, with VB within 0.5 mV of VS when the tone starts 39 ns after DONE.

The sensor_kick bench on the drawn blocks (the CI run of 34d0fcd, post-layout netlists):

| Corner | Code | VB (V) | Kick on (mV) | Kick off (mV) | VS on / off (mV) | Sensor settled at 50 ns (mV) |
|---|---|---|---|---|---|---|
| tt | 11 | 0.6951 | 0.252 | 0.288 | 83.0 / 54.3 | 0.002 |
| ss_hot | 13 | 0.7357 | 0.192 | 0.211 | 58.9 / 48.3 | 0.001 |
| ss_hot_bcs | 21 | 0.7877 | 0.208 | 0.225 | 52.4 / 46.0 | 0.001 |
| ss_cold_hv | 13 | 0.7823 | 0.280 | 0.318 | 85.2 / 52.7 | 0.002 |
| ff_cold_wcs | 6 | 0.6354 | 0.286 | 0.347 | 112.0 / 58.0 | 0.002 |

The largest movements come 5 to 11 ns after each edge, from the slow share through Riso, and VB is left within 0.22 mV of where it was 200 ns later.

### What it costs

After DONE, a code step reaches VB through Riso, so in tracking and after an override VB settles with about 180 ns, or 1.2 us with the driver's full 5 pF a side, where it settled in a few ns before. An update's trial of code + 1 therefore moves VB by about 2 mV of the code's 4.6 mV before it is taken back. The last bit of the search is decided at the very edge where DONE rises and the bypass opens. A search whose last decision clears the bit therefore steps the code after the bypass has opened, and VB stays up to one code (about 0.1 dB) high until Riso brings it down, for a few hundred ns or a few us with the driver's 5 pF. At tt and ss_hot_bcs the last decision kept the bit, so the chain does not show it.

## Tone across an update

`make record-track-tone` runs the whole circuit at tt with an 8 GHz tone at -30 dBm from 850 ns, the pair on the RF card and the logic built at an 8-cycle interval with TRACK high, so that the first update after the search powers the sensor from 911 to 1111 ns. It projects the output on the tone in windows of 1 ns (8 periods) and compares each with the mean of the 45 windows before the update, which agree within 0.001 dB. In its run from the working tree that was then committed as 9ed4ad1, with that commit's bench and post-layout netlists (4194 s of CPU on one thread, beside other records and, for its last 20 minutes, a CI run):

| Figure | Value |
|---|---|
| Code before and after the update | 11 and 11 |
| Gain before the update (dB) | 10.186 |
| Largest step of the output's amplitude (dB), against 0.15 | 0.026, at 1120.5 ns |
| VB's largest movement within 20 ns of the sensor's on and off edges (mV) | 0.42 and 0.013 |
| VB's largest movement over the update (mV) | 1.24 |

The amplitude does not step at the sensor's edges. It rises by about 0.025 dB over the update and stays there, because the trial of code + 1 moves VB by about 1.2 mV through Riso and VB then returns with Riso's time constant, well after the window ends. The movement within 20 ns of the on edge holds the trial's start as well as the replicas' kick, because the code steps at the same clock edge as SENSE_EN.

On the macro's route loads, `make record-track-tone` on the circuits of 3dd0f19 (4618 s of wall time beside other records) kept code 11 across the update, with a gain before it of 11.439 dB, a largest step of 0.029 dB at 1112.5 ns against 0.15, VB moving by 0.44 and 0.025 mV within 20 ns of the on and off edges and by 1.32 mV over the update.

On the sizes of the design note "Margins on the macro's routes", `make record-track-tone` on 3fd59f4 (6016 s of wall time beside other records) kept code 11 across the update, with a gain before it of 11.346 dB, a largest step of 0.028 dB at 1060.5 ns against 0.15, VB moving by 0.44 and 0.027 mV within 20 ns of the on and off edges and by 1.32 mV over the update.

With the cascodes in three instances (design note "Cascodes in three instances"), `make record-track-tone` on e84ba39 (3265 s of wall time beside the im3 record) kept code 11 across the update, with a gain before it of 11.055 dB, a largest step of 0.027 dB at 1112.5 ns against 0.15, VB moving by 0.44 and 0.027 mV within 20 ns of the on and off edges and by 1.31 mV over the update.

## The bench

`benches/sensor_kick.tcl` runs the analog top with the logic's outputs held by sources (`bench::held_circuit`) on the configuration's netlists, the RF card included. It first finds the code by a static search: five operating points with the sensor on, each keeping the bit under trial when cmp_p − cmp_n is negative, as the comparator reads it. A calibration transient would take most of the bench's time. The static search can end one code from the transient's search where a code sits within about a millivolt of the next (13 against 14 at ss_cold_hv), which moves VB by a few millivolts and changes nothing in the kick.

At that code it runs a 450 ns transient with sense_en_d stepped high at 20 ns and low at 220 ns with the logic's 1 ns edges, and the step bounded at 2 ns, because nothing else switches. `kick::movement` takes VB's largest distance from its value at each edge over the window up to the next edge (or the end), and `kick::worst` the larger of the two, which is vb_kick_mv. The bench also prints the shift that VB is left with at the end of each window, VB itself, the sensor's difference at the end of the on time, and how far that difference still was from it 50 ns and 70 ns after SENSE_EN rose (`kick::settle_error`). On the sensor as drawn both are 0.000 mV at the five corners, because the difference settles within a few nanoseconds of the header. It stops with no figure when the search ends at a range end or when sense_en_b did not actually switch. `tests/kick.test` holds the measurement to known steps in both directions, finds the worst edge in either order, and fails on a missing node or time, a sample that is not a number, unequal lengths and edges that do not rise or lie outside the record. It holds `kick::settle_error` to a known settling difference at two delays, between samples and with its inputs swapped, and fails on a missing node, a sample that is not a number, unequal lengths, no delay, a delay before the edge and times outside the record or past the reference.
