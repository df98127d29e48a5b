* Input network without its resistive branch, for the noabs bench
* Each gate is biased from VB through 10 kohm of rppd (w=1u l=38.65u gives
* 10.00 kohm at tt), so the input sees the gate branch alone.
.subckt input_network_noabs inp inn vb vss
XRbiasp inp vb vss rppd w=1u l=38.65u
XRbiasn inn vb vss rppd w=1u l=38.65u
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network_noabs
