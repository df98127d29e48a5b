* Cascodes and damping of the gain pair, the drawn part of the gain stage
* The degeneration coils and the transformer sit outside the drawn block, in the
* analog top, because the kit has no inductor model. xdp and xdn are the
* primary's ports, outp and outn the secondary's.
.subckt gain_stage dp dn xdp xdn outp outn vdd vss

* cascodes, gate at VDD
* 1.5 times M1's width, so VGS(M2) leaves M1 about 70 mV over its VDSAT at
* ss_hot_bcs, where the pair carries 8 mA a side. Wider cascodes detune the tank
* (design note "Calibration over the five corners").
* Three instances of 10 fingers of 7 um a side, each drawn on its own with its
* gate contacted at both ends. The RF card puts its 40 ohm gate contact (RGO) on
* every instance, about 42.9 ohm with the poly, so three in parallel give the
* side 14.3 ohm where one instance of 21 um fingers gave 44.6 ohm, so neither
* the gain nor the stability rests on that parasitic (design note "Cascodes in
* three instances").
XM2a_0 xdp vdd dp vss sg13_lv_nmos w=70u l=0.13u ng=10 rfmode=1
XM2a_1 xdp vdd dp vss sg13_lv_nmos w=70u l=0.13u ng=10 rfmode=1
XM2a_2 xdp vdd dp vss sg13_lv_nmos w=70u l=0.13u ng=10 rfmode=1
XM2b_0 xdn vdd dn vss sg13_lv_nmos w=70u l=0.13u ng=10 rfmode=1
XM2b_1 xdn vdd dn vss sg13_lv_nmos w=70u l=0.13u ng=10 rfmode=1
XM2b_2 xdn vdd dn vss sg13_lv_nmos w=70u l=0.13u ng=10 rfmode=1

* No MIM across the primary. The cascodes' drain capacitance and the primary's
* inductance in the analog top tune the tank, so the MIM's +/-10% corner no
* longer moves it.

* Damping across the primary, so that the tank's swing fed back through the
* cascodes' gate resistance cannot become negative resistance near resonance
* (design note "Stability on the post-layout netlist"). About 1.33 kohm holds mu
* above 1 at every code that override can set, and at 1.06 or more at the
* calibrated code with twice the card's gate resistance, for about 1 dB more of
* the excess gain than the 2.5 kohm before it (design note "Margins on the
* macro's routes"). It is 2 um wide for the RF current at the compression point.
XRdamp xdp xdn vss rppd w=2u l=10u

* about 75 fF across the secondary. With the 1 nH secondary a smaller MIM
* share tunes it, so the MIM's corner moves the band's upper end less (design
* note "Cascodes in three instances").
XCsec outp outn cap_cmim w=7u l=7u
.ends gain_stage
