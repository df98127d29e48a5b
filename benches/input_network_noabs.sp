* Input network without its resistive branch, for the noabs bench
* Each gate is biased from VB through 10 kohm of rppd (w=1u l=38.65u gives
* 10.00 kohm at tt) in place of R_zl, so the input sees the ladder and the
* gate alone; L_zl in series with 10 kohm carries no signal. The ladder's
* shunts are those of circuits/input_network.sp, device for device.
.subckt input_network_noabs inp inn mp mn xp xn vb vss
XCinp inp inp_bottom cap_cmim w=10.27u l=2.53u
XRinp inp_bottom vss vss rppd w=2.53u l=0.5u
XCinn inn inn_bottom cap_cmim w=10.27u l=2.53u
XRinn inn_bottom vss vss rppd w=2.53u l=0.5u
XCmp mp mp_bottom cap_cmim w=17.35u l=8.99u
XRmp mp_bottom vss vss rppd w=8.99u l=0.5u
XCmn mn mn_bottom cap_cmim w=17.35u l=8.99u
XRmn mn_bottom vss vss rppd w=8.99u l=0.5u
XRbiasp xp vb vss rppd w=1u l=38.65u
XRbiasn xn vb vss rppd w=1u l=38.65u
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network_noabs
