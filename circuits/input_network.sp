* Constant-resistance input network: the drawn resistive branches and VB's capacitor
* The coils L_in and L_zl sit outside the drawn block, in the analog top, because
* the kit has no inductor model; xp and xn are the ports where L_zl meets R_zl.
.subckt input_network xp xn vb vss

* resistive branches, R_zl per side, each with L_zl in series in the top
* 48.4 ohm of rppd plus the coil loss make the 50 ohm of each side
XRzlp xp vb vss rppd w=10u l=1.6u
XRzln xn vb vss rppd w=10u l=1.6u

* VB holds the common mode only, since the sides cancel at VB
* 1 pF of MIM keeps VB's time constant well under a bit period with Mb's gm
XCvb vb vss cap_cmim w=26u l=26u
.ends input_network
