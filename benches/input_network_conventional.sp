* Conventional input network, matched at 8 GHz alone, for the noabs and im3 benches
* The resistive branch and the ladder's shunts are gone, and each gate is
* biased from VB through 10 kohm of rppd (w=1u l=38.65u gives 10.00 kohm at
* tt), as in the noabs network. L_zl in series with 10 kohm carries no signal.
* The shunt ports inp to mn keep the drawn block's port list and connect to
* nothing inside.
.subckt input_network_conventional inp inn mp mn xp xn vb vss
XRbiasp xp vb vss rppd w=1u l=38.65u
XRbiasn xn vb vss rppd w=1u l=38.65u
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network_conventional

* Series gate coil, set on the analog top as lin1={lin_conventional} with the
* ladder's other coils at zero, and a capacitor at each pin, the two forming an
* L-match
* At the calibrated code at tt the pair gives Cgs = 138 fF and Ls = 270 pH, for
* which 1/(w^2 Cgs) - Ls would be 2.6 nH and the real part wT*Ls = 60 ohm. The
* Miller part of Cgd (55 fF into the cascode's low input), Cgx and the gate
* wiring put about 150 fF across the gate, so the branch resonates with 1.3 nH
* at only 22 ohm a side and a series coil alone reaches -8.3 dB at 8 GHz.
* 1.8 nH with 380 fF at each pin brings the 22 ohm up to 50 ohm (-36 dB at tt).
.param lin_conventional=1.8n c_conventional=380f
.subckt input_match_conventional inp inn vss
Cmatchp inp vss {c_conventional}
Cmatchn inn vss {c_conventional}
.ends input_match_conventional
