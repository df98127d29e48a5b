* Constant-resistance input network
* The kit has no inductor model, so the coil model comes with the schematic.
.include coil.sp
.subckt input_network inp inn gp gn vb vss lzl=700p lin=250p

* series gate section
* 250 pH per side with the pad wiring and the pair's Miller and gate wiring
* shunt forms a low-pass section near 50 ohm, which holds the match above 10 GHz
Xlinp inp gp coil l={lin}
Xlinn inn gn coil l={lin}

* resistive branches, L_zl + R_zl per side
* R^2*Cgs is about 850 pH for the extracted RF pair (gm/wT near 340 fF); 700 pH
* trades 0.4 dB of gain for 0.3 dB less spread over the corners
Xlzlp gp xp coil l={lzl}
Xlzln gn xn coil l={lzl}
* 48.4 ohm of rppd plus the coil loss make the 50 ohm of each side
XRzlp xp vb vss rppd w=10u l=1.6u
XRzln xn vb vss rppd w=10u l=1.6u

* VB holds the common mode only, since the sides cancel at VB
* 1 pF of MIM keeps VB's time constant well under a bit period with Mb's gm
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network
