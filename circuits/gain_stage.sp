* Cascode, degeneration and transformer load of the gain pair
* The kit has no inductor model, so the coil and transformer models come with the schematic.
.include coil.sp
.include transformer.sp
.subckt gain_stage dp dn sp sn outp outn vdd vss lsdeg=270p lp=3.0n lsec=1n ktr=0.7 ctw=3.6u csw=9u

* cascodes, gate at VDD
* 1.5 times M1's width, so VGS(M2) leaves M1 about 70 mV over its VDSAT at
* ss_hot_bcs, where the pair carries 8 mA a side. Wider cascodes detune the tank
* (design note "Calibration over the five corners").
XM2a xdp vdd dp vss sg13_lv_nmos w=210u l=0.13u ng=70 rfmode=1
XM2b xdn vdd dn vss sg13_lv_nmos w=210u l=0.13u ng=70 rfmode=1

* source degeneration
* 270 pH sets the trade between the least gain and the spread over the corners,
* about 0.4 dB of spread for each dB of gain
Xlsp sp vss coil l={lsdeg}
Xlsn sn vss coil l={lsdeg}

* transformer load, primary centre tap at VDD, secondary centre tap at VSS
Xtr xdp xdn vdd outp outn vss transformer lp={lp} ls={lsec} k={ktr}
* primary and secondary both tuned, so the gain is flat near 8 GHz and
* a 10% MIM or device capacitance shift moves it little
* about 20 fF across the primary, where the cascodes' drain capacitance sets most
* of the tuning. 3.0 nH puts the peak at 8.1 to 8.2 GHz, where the gain moves
* less with the corner than at the 8 GHz peak of 3.2 nH (0.05 dB less spread) and
* a fast part at 105 C and 1.08 V no longer falls below ss_hot
XCtune xdp xdn cap_cmim w={ctw} l={ctw}
* about 120 fF across the secondary
XCsec outp outn cap_cmim w={csw} l={csw}
.ends gain_stage
