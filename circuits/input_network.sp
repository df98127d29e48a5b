* Constant-resistance input network: the drawn resistive branches, VB's capacitor and the ladder's lossy shunts
* Every coil sits outside the drawn block, in the analog top, because the kit
* has no inductor model. inp and inn are the pins, mp and mn the ladder's
* middle nodes, and xp and xn the ports where L_zl meets R_zl.
.subckt input_network inp inn mp mn xp xn vb vss

* Lossy shunts, a MIM in series with rppd to vss at each pin and middle node.
* Their Q is about 6 (pin) and 4 (middle) at 8 GHz and 1.3 and 0.8 at 40 GHz,
* so they take the tones above the band and load the band far less. The sizes
* were searched with the coils of the analog top on the post-layout netlists at
* the five corners, for S11 at most -10 dB to 40 GHz and the gates' voltage
* from 24 to 54 GHz at least 10 dB under the single series section's, at the
* least noise figure that the search reached (design note "Input ladder"). Each resistance is the whole shunt's at
* 8 GHz at tt: the rppd, its two heads at 35 ohm.um each, and the MIM card's
* 55 mohm. The rppd is at its least length (0.5 um), which reaches each
* resistance in the least width and so with the least body capacitance.
* The MIM's top plate takes the node and its bottom plate the resistor. The
* bottom plate's capacitance to the substrate then sits on the node between
* them, which swings a sixth as much as the node at a pin shunt and a quarter
* at a middle shunt at 8 GHz, and the top plate is the TopMetal1 of the port
* itself.

* pin shunts, 40 fF with 79 ohm: a small, lossy first section that holds the
* match from 20 to 40 GHz; MIM of 40.0 fF, and rppd whose w makes 78.9 ohm
* with the MIM card's 55 mohm
XCinp inp inp_bottom cap_cmim w=10.27u l=2.53u
XRinp inp_bottom vss vss rppd w=2.53u l=0.5u
XCinn inn inn_bottom cap_cmim w=10.27u l=2.53u
XRinn inn_bottom vss vss rppd w=2.53u l=0.5u

* middle shunts, 236 fF with 22.3 ohm: the ladder's main shunt, whose
* resistance near the coils' impedance at 30 GHz dissipates the tones there;
* more resistance costs noise in band, less leaves the section resonant; MIM
* of 236.0 fF, and rppd whose w makes 22.3 ohm with the MIM card's 55 mohm
XCmp mp mp_bottom cap_cmim w=17.35u l=8.99u
XRmp mp_bottom vss vss rppd w=8.99u l=0.5u
XCmn mn mn_bottom cap_cmim w=17.35u l=8.99u
XRmn mn_bottom vss vss rppd w=8.99u l=0.5u

* resistive branches, R_zl per side, each with L_zl in series in the top
* 48.4 ohm of rppd plus the coil loss make the 50 ohm of each side
XRzlp xp vb vss rppd w=10u l=1.6u
XRzln xn vb vss rppd w=10u l=1.6u

* VB holds the common mode only, since the sides cancel at VB
* 1 pF of MIM keeps VB's time constant well under a bit period with Mb's gm
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network
