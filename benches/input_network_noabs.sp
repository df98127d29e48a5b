* Input network without its resistive branch, for the noabs bench
* Each gate is biased from VB through 10 kohm of rppd (w=1u l=38.65u gives
* 10.00 kohm at tt) in place of R_zl, so the input sees the series gate section
* and the gate alone; L_zl in series with 10 kohm carries no signal.
.subckt input_network_noabs xp xn vb vss
XRbiasp xp vb vss rppd w=1u l=38.65u
XRbiasn xn vb vss rppd w=1u l=38.65u
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network_noabs
