* Cascodes and tuning capacitors of the gain pair, the drawn part of the gain stage
* The degeneration coils and the transformer sit outside the drawn block, in the
* analog top, because the kit has no inductor model. xdp and xdn are the
* primary's ports, outp and outn the secondary's.
.subckt gain_stage dp dn xdp xdn outp outn vdd vss

* cascodes, gate at VDD
* 1.5 times M1's width, so VGS(M2) leaves M1 about 70 mV over its VDSAT at
* ss_hot_bcs, where the pair carries 8 mA a side. Wider cascodes detune the tank
* (design note "Calibration over the five corners").
* 10 fingers of 21 um as drawn, with the source strips taken out at both ends
* to meet electromigration at 12.3 mA a side. The post-layout netlist writes
* each cascode as one 10-finger device, so the RF card gives it one gate contact
* and the substrate network of the device as drawn (design note "Post-layout
* netlists"). The gate is an AC ground, so its 11 ohm a device (both ends
* contacted) is accepted.
XM2a xdp vdd dp vss sg13_lv_nmos w=210u l=0.13u ng=10 rfmode=1
XM2b xdn vdd dn vss sg13_lv_nmos w=210u l=0.13u ng=10 rfmode=1

* primary and secondary both tuned, so the gain is flat near 8 GHz and
* a 10% MIM or device capacitance shift moves it little
* about 20 fF across the primary, where the cascodes' drain capacitance sets most
* of the tuning. 3.56 um gives the extracted block the 77.7 fF across the primary
* at tt that the tank was centred on with 70 fingers and 3.6 um (design note
* "Gain stage layout"); the primary's inductance in the analog top sets the peak
XCtune xdp xdn cap_cmim w=3.56u l=3.56u

* Damping across the primary, so that the tank's swing fed back through the
* cascodes' gate resistance cannot become negative resistance near resonance
* (design note "Stability on the post-layout netlist"). About 1.33 kohm holds mu
* above 1 at every code that override can set, and at 1.06 or more at the
* calibrated code with twice the card's gate resistance, for about 1 dB more of
* the excess gain than the 2.5 kohm before it (design note "Margins on the
* macro's routes"). It is 2 um wide for the RF current at the compression point.
XRdamp xdp xdn vss rppd w=2u l=10u

* about 120 fF across the secondary
XCsec outp outn cap_cmim w=9u l=9u
.ends gain_stage
