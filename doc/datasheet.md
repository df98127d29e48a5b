# inabsorb datasheet

inabsorb is an 8 GHz IF amplifier for IHP SG13G2 with a constant-resistance input. A passive mixer ahead of it sees close to 50 ohm on each side from 0.5 to 16 GHz, so the mixer's out-of-band products are absorbed in the amplifier's input resistors instead of being reflected back into the mixer. A start-up search sets the bias of the gain pair so that its transconductance matches an on-chip rppd resistor, which holds the gain and the real part of the input over process, supply and temperature. The search runs once after EN rises, takes under 1 µs and raises DONE when it has finished.

## Block diagram

```
  INP ─ ladder ─┬── L_zl ── R_zl ──┐                                VDD
                │                  ├── VB ◄── Riso ◄── VS ◄── Mb ◄── PMOS mirror ◄── 5-bit DAC ◄── IREF
  INN ─ ladder ─┼─┬─ L_zl ── R_zl ─┘                   │                               ▲ CODE
               L_g L_g                                 └── replicas R1, R2 ── gm sensor ── StrongARM ── SAR logic ◄── CLK, EN
               M1a M1b ── cascodes M2 ── transformer, both windings tuned ── OUTP, OUTN                            └──► DONE, CODE
                │ │
               Ls Ls
                │ │
               VSS VSS

  ladder: pin shunt ── L_in1 ── middle shunt ── L_in2, each shunt a MIM in series with rppd to VSS
```

Each input side has two branches. The resistive branch is L_zl in series with a 50 ohm rppd resistor R_zl to the gate bias VB. The gate branch is the degenerated gate of the pair, whose real part is ωT·Ls. With ωT·Ls = R_zl and L_zl = R_zl²·Cgs the two sum to R_zl at every frequency, so the match needs no resonance. Ahead of the node where the two branches meet, each side has a ladder: a lossy shunt at the pin (40 fF in series with 79 ohm of rppd to VSS), L_in1 (270 pH), a lossy shunt at the middle node (236 fF with 22.3 ohm) and L_in2 (623 pH), and the gate branch has its own coil L_g (620 pH), with L_zl at 1050 pH. Below the band the ladder is a low-pass near 50 ohm, and toward 30 GHz and above its shunts turn resistive and dissipate what a mixer ahead of the amplifier puts there, which would otherwise reach the gates and be mixed back into the band by the pair. The gain pair is a cascoded differential common-source pair of sg13_lv_nmos with 230 pH of inductive degeneration and a transformer load (4.5 nH primary, 1 nH secondary, coupling 0.7) whose primary resonates with the cascodes' drain capacitance alone, with its peak at 8.25 GHz at tt. Each cascode is three instances a side of 10 fingers of 7 um, so the RF card's gate contact resistance is divided among them. The bias diode Mb and the sensor's replicas share a node of their own, VS, and the pair's gate bias VB follows VS through a 100 kohm resistor Riso, which a switch shorts until DONE rises. The charge that the replicas move when the sensor switches therefore lands on VS and reaches VB only spread over Riso's time constant.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | 100 ohm differential IF input, DC-coupled and floating, with its common mode at VB (0.65 to 0.85 V) set inside through R_zl. The driver must have no DC path to either rail and may have at most 5 pF per side to VSS behind its own 50 ohm, where it loads only the common mode at VB. Capacitance at the pins themselves shunts the 8 GHz input, and 5 pF there (about 4 ohm at 8 GHz) fails the gain and the input match. |
| OUTP, OUTN | output | 100 ohm differential output from the transformer secondary, DC-isolated |
| VDD, VSS | supply | 1.2 V nominal |
| IREF | input | 50 uA reference current, within ±10%, driven into the pin, which sits at an NMOS diode voltage |
| CLK | input | 20 to 26.7 MHz clock, CMOS levels |
| EN | input | High enables the amplifier and starts calibration. Low powers it down and resets the logic at once. |
| DONE | output | High once calibration has ended and CODE is final |
| CODE[4:0] | output | Bias code: 10000 in reset, the trial code during the search, the result after DONE |
| TRACK | input | High once DONE is high enables tracking. Every 1024 CLK cycles the sensor is powered for four cycles and the code moves by at most one step toward the sensor's balance, while DONE stays high. Tied low (VSS) for search and hold. |
| OVR | input | High while EN is high loads CODE_IN into CODE two CLK edges later, within 8 codes either side of the last search's result, raises DONE and keeps the sensor off. OVR falling starts a search with TRACK low, or enters tracking at the loaded code with TRACK high. Tied low (VSS) for search and hold. |
| CODE_IN[4:0] | input | Code loaded while OVR is high, limited to the override window. Tied low (VSS) for search and hold. |

Each input pin drives one small inverter, so it sees a few fF. Every figure in this datasheet was taken with TRACK, OVR and CODE_IN[4:0] tied to VSS, that is in search and hold.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Reference current IREF | 45 | 50 | 55 | uA |
| Clock CLK | 20 | 20 | 26.7 | MHz |
| Source and load impedance, differential | | 100 | | ohm |
| Driver capacitance to VSS, per input side, behind the driver's 50 ohm | | | 5 | pF |

The electrical characteristics below are taken at five corners of process, supply, temperature and passives. The rppd resistor that sets the calibration's gm target varies apart from the MOS, so the passives' corner is chosen on its own:

| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors | Bounds |
|---|---|---|---|---|---|
| tt | typical | 1.2 | 27 | typical | the typical figures |
| ss_hot | slow | 1.08 | 105 | worst case | the lowest gain and highest noise figure of the five |
| ss_hot_bcs | slow | 1.08 | 105 | best case | the highest code and pair current, the least headroom |
| ss_cold_hv | slow | 1.32 | -40 | best case | the highest gain |
| ff_cold_wcs | fast | 1.32 | -40 | worst case | the lowest code and current |

A fast part at 105 C and 1.08 V with worst-case passives, which none of the five holds, calibrates to 10.30 dB (the drift bench's calibration at the far end of ff_cold_wcs, in the CI run named under "Electrical characteristics"), 0.24 dB above ss_hot, so ss_hot holds the lowest calibrated gain of the operating range.

## Calibration sequence

EN must stay low until VDD is within 1.08 to 1.32 V and CLK has run for two cycles, because the logic has no power-on reset of its own. With EN low the DAC is off, VS and VB are pulled to VSS, the sensor and comparator draw no current and the logic is held in reset with CODE at 10000.

A rising EN is synchronised to CLK by two flops. The search then decides one bit of CODE every two clock cycles, from the MSB down. In the first cycle of a bit VB and the sensor settle at the trial code, and in the second the StrongARM fires while CLK is low. A decision of 1 means that the replica's gm is above its target, and clears the bit under trial. DONE rises at the 12th rising CLK edge after EN, 11 to 12 periods after EN depending on where EN falls in the cycle. After DONE the code is held, the sensor is switched off and the comparator's clock is gated, so the search costs no power once it has finished. During the search a switch holds VB on VS, so VB follows every bit, and when DONE rises the switch opens and VB follows VS through Riso alone, with a time constant of about 180 ns, Riso times VB's 1.8 pF (1.2 µs with 5 pF of driver capacitance a side), estimated from the parts' values. The last bit is decided at the edge where DONE rises, so when that decision clears the bit VB stays up to one code (about 0.1 dB of gain) high for that long. With the cascodes in three instances the search at 26.7 MHz finds the code of 20 MHz at every corner (`make record-clock` on e84ba39), so the CLK range within which every corner finds the same code is 20 to 26.7 MHz. With one cascode instance a side on the macro's route loads, ss_cold_hv found one code lower at 26.7 MHz (13 against 14, on 3dd0f19 and again on e305f36), where its comparator input at code 14 lay 0.32 mV from the decision, so the range's upper end has little margin at that corner. Faster, VB and the sensor have not settled by the strobe that follows a step of the code: at 33.3 MHz ss_cold_hv calibrates one code low, and at 40 MHz ss_hot does too (design note "Time reversal in the calibration transient").

| Event | Time |
|---|---|
| EN to the first trial code | 2 CLK edges (synchroniser) |
| One bit | 2 CLK periods (100 ns at 20 MHz) |
| EN to DONE | 12 rising CLK edges, 561 ns at 20 MHz in the benches, whose EN comes 10 ns before an edge |
| EN low to reset | at once, with no clock edge |

A search that ends at 00000 or 11111 has reached the end of the DAC's range and has not calibrated. Every corner and mismatch seed, with IREF anywhere from 45 to 55 uA, lands within codes 3 to 28 (codes 5 to 22 over the 55 calibrations of the CI run named under "Electrical characteristics", and 4 to 25 over the 110 of `make record-range` on e84ba39), so this does not occur in the operating range. Without CLK the search never starts, DONE stays low and the amplifier runs at the reset code 10000, which gives the pair about 30% more current than the typical corner calibrates to (code 11), and more gain and power (the rows "at the reset code" below).

## Modes

| Mode | Entered by | Behaviour |
|---|---|---|
| Search and hold | EN rising with TRACK and OVR low | the search above, then the code held with the sensor off |
| Tracking | TRACK high once DONE is high | one update every 1024 CLK cycles, DONE held high |
| Override | OVR high while EN is high | CODE follows CODE_IN within the override window, DONE high, the sensor off |

In tracking, the last four cycles of every 1024 are an update. The sensor is powered for all four. CODE shows code + 1 for two cycles and the StrongARM judges it in the second, then CODE shows the code for two cycles and the StrongARM judges that. The code moves up by one only when code + 1 and the code both read below the target, and down by one only when both read above it. A search ends at the highest code that reads below the target, with the code above it reading above, so the search's result is the update's fixed point and a steady die never makes the code step back and forth. At codes 31 and 0 the code does not wrap. An update takes 200 ns at 20 MHz.

| Update cycle | SENSE_EN | CODE | Comparator |
|---|---|---|---|
| 1 | high | code + 1 | settles |
| 2 | high | code + 1 | judges code + 1 |
| 3 | high | code | settles |
| 4 | high | code | judges the code |
| next edge | low | new code | off |

OVR rising loads CODE_IN two CLK edges later, with DONE high and the sensor and comparator off, whatever the mode was. CODE_IN should be set before OVR rises, because each bit is synchronised on its own. The code loaded is CODE_IN limited to the window from 8 below to 8 above the code that the last search found, within 0 to 31, and to 8 to 24 when no search has ended since EN rose. For example CODE_IN 31 after a search to 12 loads 20, and CODE_IN 13 loads 13. The window keeps the pair's current within the rating of the gain stage's strips at the temperature and supply of the search (design note "Current at code 31"). Override therefore follows the rule of search and hold: EN is toggled once the die has moved more than 40 C or 0.06 V from where it searched. A slow part with best-case passives that searched at 1.08 V and 105 C and then holds the window's top at 1.32 V would carry 12.52 mA a side, 0.2 mA over the rating. It stays around the search's result while tracking moves the code, and moves only with a new search. OVR falling with TRACK high enters tracking at the loaded code, whose first update decides 1027 CLK edges later. OVR falling with TRACK low starts a search from 10000, with DONE 13 edges later. TRACK falling returns to hold at the current code. EN low resets every mode at once.

| Event | Time |
|---|---|
| TRACK rising to the first update's decision | 1026 CLK edges |
| OVR rising to CODE = CODE_IN, within the window | 2 CLK edges |
| OVR falling, TRACK high, to the first update's decision | 1027 CLK edges |
| OVR falling, TRACK low, to DONE | 13 CLK edges |

The track bench (in the CI run named under "Electrical characteristics") checks the modes on the transistors at every corner, with the logic built to update every 8 cycles, because a transient over 1024-cycle intervals is far too long. The logic's testbench proves the same sequences at 1024 in Icarus (2882 checks). After the search, one update from the calibrated code leaves it in place, and codes loaded through OVR two steps below and two steps above move one step toward it in one update each, with DONE high throughout.

| Corner | Calibrated code | After one update | Loaded, after one update | Sensor's extra supply during an update (mW) | Average in tracking (µW) |
|---|---|---|---|---|---|
| tt | 11 | 11 | 9 to 10, 13 to 12 | 6.05 | 23.6 |
| ss_hot | 13 | 13 | 11 to 12, 15 to 14 | 5.35 | 20.9 |
| ss_hot_bcs | 21 | 21 | 19 to 20, 23 to 22 | 7.01 | 27.4 |
| ss_cold_hv | 14 | 14 | 12 to 13, 16 to 15 | 7.00 | 27.3 |
| ff_cold_wcs | 6 | 6 | 4 to 5, 8 to 7 | 5.35 | 20.9 |

The average is the extra supply of an update over 4 of every 1024 cycles. Powering the sensor for an update moves VS by 46 to 112 mV for about a nanosecond, and VB by 0.17 to 0.28 mV (sensor_kick bench in the CI run named under "Electrical characteristics", row vb_kick_mv, at most 1 mV), because VB follows VS only through Riso (design note "VB kick from the gm sensor"). The trial of code + 1 reaches VB through Riso as well, so VB moves by 1.31 mV of the code's 4.6 mV over an update at tt, and a step of the code reaches VB with Riso's time constant. From the code that a part calibrates to at the far end of temperature, tracking at the corner's own point reaches the corner's own code in 1 to 3 updates at every corner and then holds it, with the gain at its calibrated value (`make record-track` on e84ba39: far codes 13, 10, 17, 18 and 8, one, two, three, three and one updates, in the order of the corners above; design note "Tracking and override in the calibration logic"). An 8 GHz tone at -30 dBm across an update at tt steps by at most 0.027 dB, against 0.15 dB, and shows no step at the sensor's edges (`make record-track-tone` on e84ba39, design note "VB kick from the gm sensor", section "Tone across an update").

## Recalibration window

In search and hold, the code and IREF are held after DONE, so the pair's current no longer follows the die. The gain then falls by 1.07 to 1.21 dB from -40 C to 105 C and by 0.24 to 0.30 dB for each 0.1 V less supply (`make record-drift` on e84ba39, from the ends of each sweep). As long as the die stays within 40 C and 0.06 V of the point where it was calibrated, the held gain stays within the range that calibration gives over the five corners. Beyond that, EN must be toggled to recalibrate, which takes under 1 µs, or TRACK held high, so that the code follows the die without a recalibration window.

| Corner | Calibrated gain (dB) | Codes held | Held gain at the window's edges (dB) | Held gain at the far ends (dB) |
|---|---|---|---|---|
| tt | 11.08 | 11, 14 | 10.59 to 11.47 | 10.04 to 12.12 |
| ss_hot | 10.06 | 13, 8 | 10.27 to 10.92 | 9.16 to 11.85 |
| ss_hot_bcs | 10.45 | 21, 14 | 10.70 to 11.50 | 9.89 to 12.22 |
| ss_cold_hv | 11.62 | 14, 21 | 10.70 to 11.50 | 9.89 to 12.22 |
| ff_cold_wcs | 11.31 | 6, 9 | 10.47 to 11.18 | 9.59 to 11.95 |

Each corner is calibrated twice, at its own point and at the opposite ends of both ranges, and each code is then held at the edges and corners of the window and at the far ends (the drift bench in the CI run named under "Electrical characteristics"). ss_hot_bcs and ss_cold_hv are the same part calibrated at opposite ends, so their rows agree. Over the five corners the held gain at the window's edges stays between 10.27 and 11.50 dB, inside the calibrated range of 10.06 to 11.62 dB, with 0.119 dB to spare at the top and 0.213 dB at the bottom. At the far ends of both ranges a held code still gives more than 6 dB (9.16 dB at the least), but the gain then leaves the calibrated range.

## Electrical characteristics

Every figure below comes from `.ci/run` on a clean clone of 8bb8330 (`signoff run signoff/inabsorb.toml`), on the five corners above. `signoff run --release` in the same clone passes on the mixer, the macro, the core and the six blocks, and fails on the whole circuit on the transformer_coupling fault alone, whose halved coupling gain_band catches and gain_8g does not (`signoff/pending`), with all 44 spec items and 12 goals passed. The transistor figures (source "extracted") are simulated with every block from its post-layout netlist, one device per drawn instance, and the coils and transformer as lumped models, and every row is taken after calibration. The typical value is the tt corner's. Where a row is also run over mismatch (10 fixed seeds at every corner), the minimum and maximum include the seeds. The noise figure is an estimate from `.noise` at the held operating point, because ngspice has no periodic noise analysis.

| Parameter | Limit | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| Transducer gain at 8 GHz | at least 6 | 10.06 | 11.08 | 11.62 | dB | extracted |
| Transducer gain at 8 GHz, over mismatch | at least 6 (9.5, own goal) | 9.92 | | 11.62 | dB | extracted, 10 seeds a corner |
| Gain at 7 GHz | none | 8.41 | 9.32 | 9.72 | dB | extracted |
| Gain at 9 GHz | none | 9.49 | 10.61 | 11.53 | dB | extracted |
| Least gain from 7 to 9 GHz | at least 6 (own row) | 8.41 | 9.32 | | dB | extracted |
| 1-dB bandwidth about the gain's peak | none | 1.73 | 1.87 | 2.00 | GHz | extracted, peak at 8.25 to 8.5 GHz |
| Gain spread at 8 GHz over corners and mismatch | at most 2.5 (2.2, own goal) | | | 1.71 | dB | extracted |
| Gain spread at any frequency from 7 to 9 GHz over corners and mismatch | at most 2.5 (own goal) | | | 2.18 | dB | extracted, worst at 9 GHz |
| Gain spread at 8 GHz over the corners with the cascodes' gate resistance doubled | at most 2.2 (own goal) | | | 1.86 | dB | extracted, each corner 0.80 to 1.10 dB higher |
| Gain of an 8 GHz tone at -30 dBm, whole circuit after DONE | at least 6 | 10.05 | 11.05 | 11.72 | dB | extracted, transient with the logic, within 0.19 dB of the two-port's gain at the same code |
| Input reflection, worst from 7 to 9 GHz | at most -10 (-14, own goal) | -17.3 | -16.6 | -15.1 | dB | extracted |
| Input reflection, worst from 0.5 to 16 GHz | at most -8 | -14.7 | -12.9 | -11.0 | dB | extracted |
| Input reflection, worst from 0.5 to 20 GHz | at most -10 (stretch) | -14.6 | -12.9 | -11.0 | dB | extracted |
| Input reflection, worst from 0.5 to 40 GHz | at most -10 (own row) | -12.3 | -11.6 | -10.8 | dB | extracted |
| Input reflection, 0.5 to 16 GHz, resistive branch removed | none | | -0.12 | | dB | extracted |
| Voltage at the gates at 24 GHz against the source's EMF | none | -17.0 | -16.2 | -15.3 | dB | extracted, noise bench (-4.6 dB with the single series section) |
| Noise figure at 8 GHz | at most 7 (6.7, own goal) | 4.06 | 5.02 | 6.16 | dB | extracted, estimate from .noise |
| Supply power after DONE, no signal | at most 25 | | 15.2 | | mW | extracted |
| Least stability factor mu, 0.1 to 50 GHz | at least 1 (1.005, own goal) | 1.0124 | 1.0145 | 1.0172 | | extracted |
| Least mu, 0.1 to 50 GHz, with code 0, 16 or 31 held | at least 1 (own rows) | 1.0119 | 1.0141 | | | extracted |
| Least mu, 6 to 12 GHz, with the cascodes' gate resistance added again (20 ohm a side), calibrated code and codes 0, 16 and 31 | at least 1 (own rows) | 1.218 | 1.254 | | | extracted |
| Bias code found | none (3 to 28 planned) | 5 | 11 | 22 | | extracted, over mismatch |
| Bias code found with IREF at 45 or 55 uA | none (3 to 28 planned) | 4 | | 25 | | extracted, `make record-range` on e84ba39 |
| Gain at 8 GHz with IREF at 45 or 55 uA | none | 9.92 | | 11.62 | dB | extracted, over corners and mismatch, same record; least headroom 52.0 mV on the DAC's cascode bias at ss_hot with 55 uA (seed 4), 0.85 mV under the headroom row, which CI holds at 50 uA |
| Least VDS - VDSAT of the pair and current sources | at least 52.85 (own row, 50 mV with the trunks' drop) | 77.4 | 186.9 | | mV | extracted, least over corners and mismatch, on a DAC unit |
| Least VDS - VDSAT of the pair alone | at least 55.30 (own row, 50 mV with the source path's whole drop) | 78.5 | 299.6 | | mV | extracted, least over corners and mismatch |
| Input 1 dB compression point | above -20 (stretch) | -9.62 | -9.59 | -8.63 | dBm | model |
| Input 1 dB compression point of the transistors | none | | -9.25 | | dBm | extracted, tone sweep at tt and ss_hot (-8.59 dBm), `make record-p1db` on e84ba39 (design note "Verilog-A model") |
| Model gain at 8 GHz against the transistors | at most 0.5 | 0.163 | 0.190 | 0.242 | dB | model and extracted |
| Model S11 against the transistors, worst complex difference, 0.5 to 50 GHz | at most 0.035 | 0.0241 | 0.0256 | 0.0266 | | model and extracted |

At the reset code 10000, with no calibration, the gain is 10.10 to 12.83 dB over the corners, a spread of 2.73 dB against 1.56 dB after calibration. The rppd corner of Rs still moves the calibrated gm by about ±10%, and temperature moves the gain with it, which sets most of the calibrated spread (design note "Cascodes in three instances", section "Terms at 7, 8 and 9 GHz"). The damping resistor is an rppd too, so a best-case rppd that raises the calibrated gm also lowers the load. Mismatch moves the gain by 0.06 to 0.29 dB over the seeds of a corner, because a seed's code lands up to one step below the sensor's balance. The least headroom is at ss_hot_bcs over its seeds, on a DAC unit. Each cascode is three instances a side, so the RF card's gate contact resistance is divided among them, and the 4.5 nH primary resonates with the cascodes' drain capacitance alone. The gain peaks at 8.25 GHz at four corners and 8.5 GHz at ss_cold_hv on the sparam bench's 0.25 GHz grid, and each corner's gain varies by 1.71 to 2.13 dB from 7 to 9 GHz, against 2.2 to 3.3 dB with the single cascode instance. The model's IIP3 at 8 GHz, from two tones of -40 dBm each at 7.95 and 8.05 GHz, is 0.7 to 5.5 dBm over the five corners (`make record-model` on e84ba39), 10.3 to 14.6 dB above its compression point, because the cascode's cut-off compresses sharply.

The calibration logic is signed off on its own:

| Parameter | Limit | Value | Source |
|---|---|---|---|
| Failed checks of the self-checking testbench (2882 checks) | at most 0 | 0 | Icarus |
| Unknown output bits after EN falls, from an unknown power-up state | at most 0 | 0 | Icarus |
| Routing, antenna and electrical violations | at most 0 | 0 | stock OpenROAD flow |
| Worst setup or hold slack at the slow Liberty corner (1.08 V, 125 C), 5% derate | at least 0 | 0.409 ns | stock OpenROAD flow |
| Worst setup or hold slack at the fast Liberty corner (1.32 V, -40 C), 5% derate | at least 0 | 0.141 ns | stock OpenROAD flow |

## Curves

Every curve is drawn by `doc/plot_datasheet.py` (`make datasheet-plots`) from the run folders of `signoff run signoff/inabsorb.toml` in that `.ci/run` on 8bb8330, whose figures are those above.

Gain and input reflection at the calibrated code at the five corners. The dashed and dotted lines are the limits of -10 dB (7 to 9 GHz) and -8 dB (0.5 to 16 GHz).

![Gain and input reflection](datasheet/gain-s11.png)

Gain from 6 to 10 GHz at the five corners (thick) and their ten seeds each (thin), with the band from 7 to 9 GHz shaded and the 6 dB floor dashed. The spread over corners and seeds grows from 1.47 dB at 7 GHz to 1.71 dB at 8 GHz and 2.18 dB at 9 GHz.

![Gain across the band](datasheet/gain-band.png)

Input reflection at tt from 0.5 to 50 GHz with the full input, with the resistive branch removed and the gates biased through 10 kohm (to 20 GHz), and with the conventional input of the mixer cases, matched at 8 GHz alone. Without the branch almost all of the signal is reflected below 7 GHz, and from 9 to 20 GHz the ladder's lossy shunts take what the branch would. With the input ladder the full input stays at or below -11.6 dB from 7 to 40 GHz, its worst being at 40 GHz, and reflects -8.0 dB at 50 GHz, where the single series section of earlier sizes reflected -5.8 and -2.2 dB. The conventional input is matched to -18.2 dB at 8 GHz and reflects almost all out of band.

![Input reflection with and without the resistive branch](datasheet/s11-absorption.png)

Noise figure against frequency at the five corners. Below about 2 GHz the resistive branch carries most of the signal current and the noise figure rises steeply.

![Noise figure](datasheet/nf.png)

Gain at 8 GHz against the bias code from the model, with the transistors' gain at the code that the search finds at each corner as dots.

![Gain against code](datasheet/gain-code.png)

Gain with the code held after calibration, against the die temperature and the supply. Solid lines hold the code found at the corner's own point, and dotted lines the code found at the opposite ends of both ranges. Only the points that the drift bench simulates are drawn: the calibration point, the window's edges at ±40 C and ±0.06 V, and the far ends.

![Held-code drift](datasheet/drift.png)

The search at tt in the whole-circuit run: EN rises at 150 ns, CODE steps through its trial codes one bit every 100 ns, VB follows the code, and DONE rises at 711.5 ns with the code 01011 (11).

![Calibration search](datasheet/search.png)

## Use behind a passive mixer

The project holds a double-balanced passive mixer for use ahead of the amplifier, `circuits/mixer_top.sp` around the drawn cell of `circuits/mixer.sp`, with which the benches measure what the absorptive input does for the mixer's products. It is a ring of four PMOS switches (96 um each at L = 0.13 um, on the kit's RF card) between a lumped RF transformer and the IF side. A lumped LO balun drives the gates. The IF side connects straight to INP and INN through a 350 pH coil a side, with no coupling capacitor, so the switch channels take VB from the amplifier's input network and the mixer draws no DC from INP or INN. The wells sit at VB, sensed through 6 kohm a side, and the gates idle a follower's VGS below it, so every terminal pair stays below the 1.65 V rating of the lv devices with EN high and with EN low, when VB falls to VSS while the LO runs.

| Mixer pin | Function |
|---|---|
| rfp, rfn | RF input, 100 ohm differential at the RF transformer's primary |
| lop, lon | LO input, 100 ohm differential at the LO balun's primary, 3 dBm available |
| ifp, ifn | IF output, to INP and INN directly |
| vdd, vss | supply of the gate bias follower, about 40 uA |

| Figure | Row | tt | ss_hot | ss_hot_bcs | ss_cold_hv | ff_cold_wcs |
|---|---|---|---|---|---|---|
| Conversion gain of mixer and amplifier, RF 28 GHz to IF 8 GHz (dB) | at least -4 | 1.54 | 0.07 | 0.33 | 2.35 | 2.24 |
| Conversion gain of the mixer alone into 100 ohm, worse of VB at 0.65 and 0.85 V (dB) | at least -12 | -9.55 | -9.96 | -10.20 | -9.13 | -9.00 |
| LO at 20 GHz at the amplifier's output (dBm) | at most -60 | -117.5 | -112.6 | -120.5 | -121.6 | -115.1 |
| Worst IF-port reflection with the LO running, 0.5 to 16 GHz (dB) | at most -8 | -11.70 | -11.48 | -10.87 | -11.78 | -11.96 |
| Worst IF-port reflection with the LO running, 0.5 to 50 GHz (dB) | none | -0.80 | -0.79 | -0.86 | -0.81 | -0.76 |
| Rating of 1.65 V less the largest terminal-pair voltage of any mixer device, EN high and low (mV) | at least 0 | 450 | 570 | 569 | 330 | 330 |

The conversion gain is available power from the RF source to the IF in the amplifier's 100 ohm load, with the code calibrated at the corner. The LO leakage stands at the simulation's floor, because the balanced ring and balun cancel it. Above about 20 GHz the mixer's IF port turns inductive and reflects, so the mixer does not absorb the products that reach it there. The largest terminal-pair voltage is the follower's drain to body, the supply itself; the switches see at most 1.05 V with EN high and 0.65 V with EN low. These rows are the project's own and are not locked.

The three cases of the reference's Section III.D (Fig. 13) put the IF at 8 GHz and a third-order mixing product 50 MHz from it. The im3 bench runs them at tt with the mixer's transistors into the amplifier's Verilog-A model, once with the absorptive input and once with a conventional input matched at 8 GHz alone (the gates biased through 10 kohm, a 1.8 nH series coil and 380 fF at each pin), RF tones at -30 dBm. `make record-im3` runs them with the transistor amplifier. Every product is even in the LO, so a perfectly symmetric ring would cancel it at the differential IF. The bench therefore loads one LO phase with 20 fF, which leaves 0.2 to 0.3 dB and 0.4 to 1.0 degrees of imbalance at the gates. Each case runs twice with one RF tone turned in phase, which separates the product from the skirt that the start-up's drifting bias puts around the IF.

| Case | RF (GHz) | LO (GHz) | Product | Model, absorptive (dBc) | Model, conventional (dBc) | Model, improvement (dB) | Transistors, absorptive (dBc) | Transistors, conventional (dBc) | Transistors, improvement (dB) | Reference improvement (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 24.05 | 16.05 | 2·LO − RF at 8.05 GHz | −48.8 | −54.5 | −5.8 | −57.7 | −53.5 | 4.2 | 6.3 |
| 2 | 28 and 31.95 | 20 | 2·LO − RF2 at 8.05 GHz | −55.4 | −54.2 | 1.1 | −53.9 | −53.0 | 0.9 | 10.7 |
| 3 | 23.3 and 38.55 | 15.3 | RF2 − 2·LO at 7.95 GHz | −56.0 | −48.9 | 7.1 | −59.5 | −50.1 | 9.4 | 7.1 |

The products are in dBc against the IF at the amplifier's output, at tt with LO phase n loaded, from the im3 bench on the model in the CI run named above and from `make record-im3` on the transistors, on e84ba39 (design note "Mixing-product cases behind the mixer", section "With the cascodes in three instances"). With phase p loaded the improvements move by at most 0.04 dB, and at ss_hot the three cases give 4.6, 1.9 and 8.3 dB (absorptive −59.7, −54.5 and −59.9 dBc, conventional −55.1, −52.6 and −51.6 dBc). Every product lies at least 14 dB above the floor that the separation leaves (case 3 with the absorptive input at tt). With the absorptive input the mixer and the amplifier give 1.2 to 1.5 dB of conversion gain on the transistors at tt, and with the conventional input 3.1 to 3.3 dB more.

The input ladder keeps the tones above the band off the gates, and with the cascodes in three instances the pair adds no product of its own in any case. What is left is set at the mixer's IF port. In case 2 the ladder reflects the mixer's RF2 − LO at 11.95 GHz, and the mixer mixes it onto the product's line, so case 2 gains only 0.9 dB. The improvement also depends on the LO's balance, because part of the conventional input's product does not scale with the imbalance (design notes "Input ladder", "Mixing-product cases behind the mixer" and "A symmetric ring puts no even-LO product at its IF").

Against the zero-reflection termination, 50 ohm a side to VB behind the same mixer, each case splits into three terms: the ceiling that absorption can win (the twin's output figure less the termination's port figure), the absorptive input's port figure over the termination's, and the pair's own mixing (its output figure less its port figure). The improvement is the ceiling less the other two. At tt with LO phase n, on the transistors (`make record-im3` on e84ba39) and on the model (the CI run named above), they are:

| Case | Termination at the port (dBc) | Ceiling, transistors / model (dB) | Port over the termination (dB) | Pair's own mixing (dB) | Improvement (dB) |
|---|---|---|---|---|---|
| 1 | −57.70 | 4.18 / 3.19 | 1.35 / −0.95 | −1.34 / 9.90 | 4.17 / −5.75 |
| 2 | −56.09 | 3.09 / 1.87 | 2.53 / 2.71 | −0.30 / −1.98 | 0.86 / 1.13 |
| 3 | −61.42 | 11.31 / 12.50 | 2.60 / 1.72 | −0.68 / 3.69 | 9.39 / 7.08 |

The ceilings of cases 1 and 2 lie below the reference's 6.3 and 10.7 dB, so behind this mixer at the bench's imbalance no input reaches them. The model's pair has no common-mode input yet, and its own mixing in case 1 lies far above the transistors' (`signoff/pending`, row model:common_mode).

The mixer's devices are drawn as the cell `mixer` (34.0 by 87.6 um, design note "Mixer layout"), with its four switches in common centroid and the transformer, balun and IF coils lumped around its pins, and `signoff/mixer.toml` passes DRC, LVS and extraction with its conversion gain alone into 100 ohm at −8.38, −8.81, −9.01, −8.07 and −7.82 dB at the five corners on its post-layout netlist (at least −12 dB). The rows and cases above still run the mixer's schematic (`signoff/pending`, row im3:mixer_post_layout).

The output spectrum of case 2 near the IF, the product's line at 8.05 GHz and the lines around it after the separation, with the absorptive input and with the conventional one:

![Output spectrum of case 2 behind the mixer](datasheet/mixer-spectrum.png)

## Layout

Every analog block is drawn in Magic from the kit's device generators by its own script in `layout/`, and each is signed off on its own configuration with DRC, LVS, extraction, a LEF abstract and one row on the block alone, at the five corners. The coils and the transformer are not drawn, because the kit has no inductor model, and they connect at the blocks' ports.

| Block | Size (um) | Area (um²) | Extracted wiring (fF) | Its own row, worst over the five corners |
|---|---|---|---|---|
| Core: pair, Mb, replicas, DAC units | 51.06 x 91.45 | 4671 | 905.8 | pair-to-replica gm ratio error 2.86% at 3σ (within ±4%) |
| Input network: R_zl, C_VB, the ladder's lossy shunts | 115.96 x 36.39 | 4229 | 67.4 | 7.15 fF at each coil port (at most 11.2), equal within 0 fF (2), 1141 fF at VB (1200); shunts within 15% of 40 fF with 79 ohm and 236 fF with 22.3 ohm at 8 and 40 GHz, least margin 0.5 ohm on a pin shunt's 40 GHz resistance at ss_hot_bcs |
| Gain stage: cascodes (three instances a side), Csec, Rdamp | 29.92 x 50.28 | 1509 | 242.3 | 56.6 fF across the primary at 8 GHz (52.0 to 63.5) |
| Bias DAC, with Riso and its bypass | 82.06 x 89.39 | 7343 | 446.7 | least step of Mb's current 68.3% of the mean step (above 0) |
| gm sensor | 59.28 x 115.48 | 6856 | 529.5 | mirror ratio error 2.80% at 3σ (within ±3%) |
| Comparator | 19.70 x 24.90 | 493 | 112.8 | input offset -2.70 mV at 3σ (within ±6 mV) |
| Logic interface | 70.54 x 10.64 | 753 | 147.2 | every output within 10% of its rail 1.14 ns after its input edge (2 ns) |

The figures come from each block's own `signoff run` in the run above, on its post-layout netlist, with 10 mismatch seeds at every corner where the row has them. The logic interface's row comes from its own `signoff run signoff/logic_io.toml` after the mode pins' buffers were added.

The drawn core (the pair, Mb, both replicas and the DAC units), from `layout/core.tcl`:

![Core layout](core-layout.png)

The six blocks around it, from left to right the input network, the gain stage, the bias DAC, the gm sensor, the comparator and the logic interface, drawn to one scale by `make layout-png`:

![Block layouts](blocks-layout.png)

## Macro

The IP's layout view is one macro, `build/layout/macro.gds` with its abstract `build/layout/macro.lef` (`make macro`), drawn by `layout/macro.tcl` from the seven blocks above and the calibration logic as routed by the OpenROAD flow. It is 204.0 by 549.0 um (0.112 mm²). The transformer and the coils are left to the integrator, and each of their terminals is a TopMetal2 pin at the macro's edge. The gain path runs up the middle from the transformer's pins on the south edge, with side p's coil pins on the west edge and side n's on the east, and the logic and its pins sit at the north end behind a substrate ring. `signoff run signoff/macro.toml` passes DRC, LVS with every net between the blocks and the logic, extraction and the LEF check.

Pins, in um from the macro's lower-left corner (the LEF's origin). Side n's pins mirror side p's about x = 102.

| Pin | Layer | Edge | x | y | Connects |
|---|---|---|---|---|---|
| INP, INN | TopMetal2 | west, east | 0 to 6 | 172.0 to 175.0 | the input, L_in1 and the pad route |
| MP, MN | TopMetal2 | west, east | 0 to 6 | 167.0 to 170.0 | L_in1 and L_in2 |
| XP, XN | TopMetal2 | west, east | 0 to 6 | 162.0 to 165.0 | L_zl |
| ZP, ZN | TopMetal2 | west, east | 0 to 6 | 124.0 to 128.0 | L_in2, L_g and L_zl meet here (no device inside) |
| GP, GN | TopMetal2 | west, east | 0 to 6 | 89.0 to 91.0 | L_g |
| SP, SN | TopMetal2 | west, east | 0 to 6 | 63.8 to 77.8 | Ls |
| VSS beside SP, SN | TopMetal2 | west, east | 0 to 6 | 55.8 to 61.8 | Ls's other end |
| XDP, XDN | TopMetal2 | south | 79.0 to 85.5, 118.5 to 125.0 | 0 to 6 | transformer primary |
| OUTP, OUTN | TopMetal2 | south | 96.5 to 100.5, 103.5 to 107.5 | 0 to 3 | transformer secondary |
| VSS, VDD | TopMetal2 on the TopMetal1 bars | south | 1 to 5 and 7 to 11, mirrored | 0 to 6 | supply, and the transformer's centre taps |
| IREF | Metal4 | west | 0 to 1 | 217.5 to 217.9 | reference current |
| CLK, EN, DONE, CODE0 to CODE4, TRACK, OVR, CODE_IN0 to CODE_IN4 | Metal3 | east | 203 to 204 | 395.97 to 404.67, 0.6 apart in this order | logic pins |

The VDD and VSS bars run the macro's full height on TopMetal1 along both sides, 4 um wide, and can be joined anywhere along the edge.

Supply currents with code 31 held on the logic's outputs at 105 C and 1.32 V, whatever the corner's own point, with the sensor off (the power bench's code-31 runs, `signoff sim signoff/inabsorb.toml power` at the five corners on e84ba39, whose circuits are those of the run above). The pair's current a side is read in its Ls branch. ss_hot_bcs and ss_cold_hv differ only in temperature and supply, which these runs set, so they agree.

| Corner | VDD, IREF 50 uA (mA) | Pair, a side (mA) | VDD, IREF 55 uA (mA) | Pair, a side (mA) |
|---|---|---|---|---|
| tt | 27.45 | 13.21 | 29.84 | 14.36 |
| ss_hot | 26.37 | 12.71 | 28.73 | 13.85 |
| ss_hot_bcs | 25.98 | 12.52 | 28.31 | 13.64 |
| ss_cold_hv | 25.98 | 12.52 | 28.31 | 13.64 |
| ff_cold_wcs | 29.13 | 14.01 | 31.61 | 15.20 |

The pair's current flows in at the transformer's centre tap and out through Ls, so the macro's own VDD pin carries only the bias, the interface and the logic, about 1 mA. VSS returns the same current plus whatever the integrator brings back from Ls through the macro's VSS pins. The drain and source paths are rated for 12.3 mA a side at 105 C (design notes "Gain stage layout" and "Core layout"), which code 31 exceeds, so override is limited to eight codes either side of the search's result (section "Modes"). Within that window no code carries more than 12.3 mA a side at the temperature and supply of the search (design note "Current at code 31").

![Macro layout](macro-layout.png)
