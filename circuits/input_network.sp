* Constant-resistance input network
* The kit has no inductor model, so the coil model comes with the schematic.
.include coil.sp
.subckt input_network inp inn gp gn vb vss lzl=750p lin=250p

* series gate section
Xlinp inp gp coil l={lin}
Xlinn inn gn coil l={lin}

* resistive branches, L_zl + R_zl per side
Xlzlp gp xp coil l={lzl}
Xlzln gn xn coil l={lzl}
XRzlp xp vb vss rppd w=10u l=1.6u
XRzln xn vb vss rppd w=10u l=1.6u

XCvb vb vss cap_cmim w=26u l=26u
.ends input_network
