* Cells for the model extraction tests
.subckt coil a b l=300p q=10 f0=8e9
Lwind a mid {l}
Rloss mid b {6.2831853*f0*l/q}
.ends coil

.subckt stage dp dn sp sn outp outn vdd vss lsdeg=325p
+ lp=3.2n lsec=1n ktr=0.7 ctw=3.6u
* transformer load
Xtr xdp xdn vdd outp outn vss transformer lp={lp} ls={lsec} k={ktr}
XCtune xdp xdn cap_cmim w={ctw} l={ctw} ; tuning
Xbad xdp xdn coil l={lnone}
.ends stage

Xoutside a b coil l=1n
Cwire_inp inp vss 30f
Cwire_twice a 0 1f
Cwire_twice b 0 2f
