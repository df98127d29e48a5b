* Cascode, degeneration and transformer load of the gain pair
* The kit has no inductor model, so the coil and transformer models come with the schematic.
.include coil.sp
.include transformer.sp
.subckt gain_stage dp dn sp sn outp outn vdd vss lsdeg=300p lp=3.2n lsec=1n ktr=0.7 ctw=3.6u csw=9u

* cascodes, gate at VDD
* 1.5 times M1's width, so VGS(M2) leaves M1 about 0.35 V of VDS at ss_cold
XM2a xdp vdd dp vss sg13_lv_nmos w=210u l=0.13u ng=70 rfmode=1
XM2b xdn vdd dn vss sg13_lv_nmos w=210u l=0.13u ng=70 rfmode=1

* source degeneration
* 300 pH holds the spread over the five corners and mismatch near 1.9 dB while
* the worst part keeps about 7 dB (design note "Calibration over the five corners")
Xlsp sp vss coil l={lsdeg}
Xlsn sn vss coil l={lsdeg}

* transformer load, primary centre tap at VDD, secondary centre tap at VSS
Xtr xdp xdn vdd outp outn vss transformer lp={lp} ls={lsec} k={ktr}
* primary and secondary both tuned, so the gain is flat near 8 GHz and
* a 10% MIM or device capacitance shift moves it little
* about 20 fF across the primary, where the cascodes' drain capacitance sets most
* of the tuning, and 3.2 nH puts the peak at 8 GHz
XCtune xdp xdn cap_cmim w={ctw} l={ctw}
* about 120 fF across the secondary
XCsec outp outn cap_cmim w={csw} l={csw}
.ends gain_stage
