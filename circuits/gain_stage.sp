* Cascodes and tuning capacitors of the gain pair, the drawn part of the gain stage
* The degeneration coils and the transformer sit outside the drawn block, in the
* analog top, because the kit has no inductor model. xdp and xdn are the
* primary's ports, outp and outn the secondary's.
.subckt gain_stage dp dn xdp xdn outp outn vdd vss

* cascodes, gate at VDD
* 1.5 times M1's width, so VGS(M2) leaves M1 about 70 mV over its VDSAT at
* ss_hot_bcs, where the pair carries 8 mA a side. Wider cascodes detune the tank
* (design note "Calibration over the five corners").
* 20 fingers of 10.5 um as drawn. The gate is an AC ground, and every extracted
* RF finger is simulated as a device of its own, so the fingers are as few as a
* gate resistance of about 2.7 ohm a device allows (both ends contacted).
XM2a xdp vdd dp vss sg13_lv_nmos w=210u l=0.13u ng=20 rfmode=1
XM2b xdn vdd dn vss sg13_lv_nmos w=210u l=0.13u ng=20 rfmode=1

* primary and secondary both tuned, so the gain is flat near 8 GHz and
* a 10% MIM or device capacitance shift moves it little
* about 20 fF across the primary, where the cascodes' drain capacitance sets most
* of the tuning. 3.48 um gives the extracted block the 77.7 fF across the primary
* at tt that the tank was centred on with 70 fingers and 3.6 um (design note
* "Gain stage layout"); the primary's inductance in the analog top sets the peak
XCtune xdp xdn cap_cmim w=3.48u l=3.48u
* about 120 fF across the secondary
XCsec outp outn cap_cmim w=9u l=9u
.ends gain_stage
