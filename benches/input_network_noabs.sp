* Input network without its resistive branch, for the noabs bench
* Each gate is biased from VB through 10 kohm of rppd (w=1u l=38.65u gives
* 10.00 kohm at tt), so the input sees the series gate section and the gate alone.
.subckt input_network_noabs inp inn gp gn vb vss lin=250p
Xlinp inp gp coil l={lin}
Xlinn inn gn coil l={lin}
XRbiasp gp vb vss rppd w=1u l=38.65u
XRbiasn gn vb vss rppd w=1u l=38.65u
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network_noabs
