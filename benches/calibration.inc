* Start-up and calibration stimulus of the whole circuit
* VDD ramps in 100 ns with EN low, CLK runs from 10 ns, and EN rises at 150 ns,
* after VDD is in range and CLK has run two cycles.  DONE rises near 711 ns
* at 20 MHz.
* EN comes 10 ns before a CLK edge, so the search starts on that edge. A record
* sets another CLK period tclk, which must divide ten for that to hold.
.param ten=150n ttone=750n cdriver=5p iref=50u tclk=50n

* supply through its source resistance
Vsupply vsupply 0 PWL(0 0 100n {vdd})
Rsupply vsupply vdd 0.2

* CLK of period tclk, 20 MHz unless a record sets it, 1 ns edges, 50 ohm driver
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
Rclock clock clk 50

* enable, 50 ohm driver
Venable enable 0 PWL(0 0 {ten} 0 {ten+1n} {vdd})
Renable enable en 50

* 50 uA reference into the pin, 1 Mohm output resistance
Ireference 0 iref {iref}
Rreference iref 0 1meg

* floating 100 ohm differential source with 5 pF per side to VSS
* The 5 pF sits at the driver's terminals, behind its 50 ohm, so it loads VB
* through R_zl as a driver's capacitance does while the 8 GHz tone still sees
* a 100 ohm source.  At the pins it would short the tone (4 ohm at 8 GHz).
Vsignal sigp sign SIN(0 {vtone} 8e9 {ttone})
* The corner at ttone is a breakpoint, so the time step starts small where the
* tone does. Without it one run at ss_hot stepped from 749.5 to 754.5 ns and left
* the tone window without a point.
Vtone_start tone_start 0 PWL(0 0 {ttone} 0 {ttone+10p} 1)
Rtone_start tone_start 0 1k
Cdriverp sigp 0 {cdriver}
Cdrivern sign 0 {cdriver}
Rsourcep sigp inp 50
Rsourcen sign inn 50

* 100 ohm differential load and 1 pF on each digital output
Rload outp outn 100
Cdone done 0 1p
Ccode0 code0 0 1p
Ccode1 code1 0 1p
Ccode2 code2 0 1p
Ccode3 code3 0 1p
Ccode4 code4 0 1p

* TRACK, OVR and CODE_IN[4:0] tied to VSS: search and hold
Xdut inp inn outp outn vdd 0 iref clk en done code0 code1 code2 code3 code4
+ 0 0 0 0 0 0 0 inabsorb
