# VB kick from the gm sensor

Tracking powers the gm sensor for four cycles of every update while the amplifier carries a signal. On the sensor as drawn, switching it moves VB by 20 to 37 mV, five to eight codes' worth, against the 1 mV of the row vb_kick_mv. The row is not met and stands in `signoff/pending`. The three attempts below did not give a sensor that is quiet, settles within the first cycle of an update and stays off in hold.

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

## Next

A ramp generator close to the ideal ramp: the header's gate discharged by a constant current with a Miller capacitor from the gate to vs, and vs brought to the mirror's threshold ahead of the ramp, so that the drains begin to move when SENSE_EN rises. Even the ideal ramp leaves little margin, so a longer settle before the first compare of an update (one more cycle of the sensor on) may be needed with it.

## The bench

`benches/sensor_kick.tcl` runs the analog top with the logic's outputs held by sources (`bench::held_circuit`) on the configuration's netlists, the RF card included. It first finds the code by a static search: five operating points with the sensor on, each keeping the bit under trial when cmp_p − cmp_n is negative, as the comparator reads it. A calibration transient would take most of the bench's time. The static search can end one code from the transient's search where a code sits within about a millivolt of the next (13 against 14 at ss_cold_hv), which moves VB by a few millivolts and changes nothing in the kick.

At that code it runs a 450 ns transient with sense_en_d stepped high at 20 ns and low at 220 ns with the logic's 1 ns edges, and the step bounded at 2 ns, because nothing else switches. `kick::movement` takes VB's largest distance from its value at each edge over the window up to the next edge (or the end), and `kick::worst` the larger of the two, which is vb_kick_mv. The bench also prints the shift that VB is left with at the end of each window, VB itself, the sensor's difference at the end of the on time, and how far that difference still was from it 50 ns after SENSE_EN rose. It stops with no figure when the search ends at a range end or when sense_en_b did not actually switch. `tests/kick.test` holds the measurement to known steps in both directions, finds the worst edge in either order, and fails on a missing node or time, a sample that is not a number, unequal lengths and edges that do not rise or lie outside the record.
